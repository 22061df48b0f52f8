RC low-pass AC sweep written with wrdata
* -----------------------------------------------------------------------------
* rc_ac.cir  RC AC sweep for the wrdata reader tests
* -----------------------------------------------------------------------------
* Run with "ngspice -b rc_ac.cir" and copy rc_ac.dat to tests/fixtures.

V1   in   0    DC 0 AC 1
R1   in   out  1k
C1   out  0    10p

.ac dec 10 1meg 1g

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata rc_ac.dat v(out) v(in)
.endc
.end
