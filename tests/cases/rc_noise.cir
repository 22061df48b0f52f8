RC low-pass noise written with wrdata
* -----------------------------------------------------------------------------
* rc_noise.cir  RC output noise for the wrdata reader tests
* -----------------------------------------------------------------------------
* Run with "ngspice -b rc_noise.cir" and copy rc_noise.dat and
* rc_noise_total.dat to tests/fixtures. KLU breaks .noise, so Sparse is set.

.options sparse
V1   in   0    DC 0 AC 1
R1   in   out  1k
C1   out  0    10p

.noise v(out) V1 dec 20 1meg 1g

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
setplot noise1
wrdata rc_noise.dat onoise_spectrum inoise_spectrum
setplot noise2
wrdata rc_noise_total.dat onoise_total inoise_total
.endc
.end
