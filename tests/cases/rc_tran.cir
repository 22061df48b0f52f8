RC low-pass transient written with wrdata
* -----------------------------------------------------------------------------
* rc_tran.cir  RC transient for the wrdata reader tests
* -----------------------------------------------------------------------------
* Run with "ngspice -b rc_tran.cir" and copy rc_tran.dat to tests/fixtures.

V1   in   0    SIN(0 1 10meg)
R1   in   out  1k
C1   out  0    10p

.tran 1n 200n

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata rc_tran.dat v(in) v(out) i(v1)
.endc
.end
