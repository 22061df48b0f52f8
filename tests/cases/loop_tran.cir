first-order loop broken by series and shunt injection
* -----------------------------------------------------------------------------
* loop_tran.cir  first-order loop read by multi-tone injection
* -----------------------------------------------------------------------------
* A transconductor of 10 mS drives 1 kohm and 159.15 pF, so the loop gain is
* 10 / (1 + jf / 1 MHz): crossover 9.95 MHz, phase margin 95.74 deg. Both
* sides of the break are resistive, so neither injection alone reads it.
* Tones at 5 to 20 MHz, whole periods of a 400 ns window: voltage in the
* window from 100 ns, current in the window from 600 ns. Each ramps up over
* 50 ns, runs whole for 50 ns before its window and 5 ns after it, for the
* drift line of 10 ns ends, and ramps down over the next 5 ns.

* loop
G1   y 0 x 0 10m
RO   y 0 2k
CO   y 0 159.15p
RL   x 0 2k

* series source at the break, sense side x on its plus node
BV   x xb v = 10m*max(0, min(1, (time-0.000e+00)/50n))*max(0, min(1, (510n-time)/5n))*(
+ sin(3.141592654e+07*(time-1.000e-07)) + sin(4.712388980e+07*(time-1.000e-07)) + sin(6.283185307e+07*(time-1.000e-07)) + sin(7.853981634e+07*(time-1.000e-07)) + sin(9.424777961e+07*(time-1.000e-07)) + sin(1.256637061e+08*(time-1.000e-07)))
VB   xb y 0

* shunt current into the driven side y
BI   0 yi i = 10u*max(0, min(1, (time-5.000e-07)/50n))*max(0, min(1, (1010n-time)/5n))*(
+ sin(3.141592654e+07*(time-6.000e-07)) + sin(4.712388980e+07*(time-6.000e-07)) + sin(6.283185307e+07*(time-6.000e-07)) + sin(7.853981634e+07*(time-6.000e-07)) + sin(9.424777961e+07*(time-6.000e-07)) + sin(1.256637061e+08*(time-6.000e-07)))
VI   yi y 0

.tran 0.1n 1020n 0 0.1n

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata loop_tran.dat v(x) v(xb) v(y) i(vb) i(vi)
.endc
.end
