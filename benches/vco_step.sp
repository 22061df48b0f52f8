vco_step: master VCO and Q supply through code steps of a search
* ----------------------------------------------------------------------------
* vco_step.sp : master VCO and Q supply through code steps of a search
* ----------------------------------------------------------------------------
* The search starts at code 63 with the segments in, as the search does, and
* the code then moves 47, 55, 47, 63 every 480 ns, the largest steps of VF of
* sizes 16 and 8. Then come the first bit trial's steps from 63 down to 32,
* once with the segments left in (2420 ns) and once with them taken out at
* the same edge (3380 ns). Between the two, a 31-code step back up to 63 with
* the start's two-clock kick (2900 ns) only returns the master to the coarse
* trial's state; the search never takes it, and no row reads it. Each trial
* starts with a one-cycle kick, as in the search, and the rows ask the Q
* supply and the frequency to settle within 120 ns of the step.

.include $ROOT/circuits/frost_ladder.spice
.include $ROOT/circuits/frost_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include $ROOT/benches/hookup.sp

* supplies and reference
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}
VB   vbsrc 0 1.2
RB   vbsrc vb 1k

* code from the logic, 100 ohm and 0.5 ns edges; code 63, 47, 55, 47, 63, 32,
* 63, 32 at 1, 500, 980, 1460, 1940, 2420, 2900 and 3380 ns. The operating
* point is taken at code 47, because at slow it does not converge at 63.
VC0 src0 0 pwl(0 {vdd_logic} 2420n {vdd_logic} 2420.5n 0 2900n 0 2900.5n {vdd_logic} 3380n {vdd_logic} 3380.5n 0)
VC1 src1 0 pwl(0 {vdd_logic} 2420n {vdd_logic} 2420.5n 0 2900n 0 2900.5n {vdd_logic} 3380n {vdd_logic} 3380.5n 0)
VC2 src2 0 pwl(0 {vdd_logic} 2420n {vdd_logic} 2420.5n 0 2900n 0 2900.5n {vdd_logic} 3380n {vdd_logic} 3380.5n 0)
VC3 src3 0 pwl(0 {vdd_logic} 980n {vdd_logic} 980.5n 0 1460n 0 1460.5n {vdd_logic}
+                2420n {vdd_logic} 2420.5n 0 2900n 0 2900.5n {vdd_logic} 3380n {vdd_logic} 3380.5n 0)
VC4 src4 0 pwl(0 0 1n 0 1.5n {vdd_logic} 500n {vdd_logic} 500.5n 0 980n 0 980.5n {vdd_logic}
+                1460n {vdd_logic} 1460.5n 0 1940n 0 1940.5n {vdd_logic}
+                2420n {vdd_logic} 2420.5n 0 2900n 0 2900.5n {vdd_logic} 3380n {vdd_logic} 3380.5n 0)
VC5 src5 0 {vdd_logic}
RC0 src0 lcode0 100
RC1 src1 lcode1 100
RC2 src2 lcode2 100
RC3 src3 lcode3 100
RC4 src4 lcode4 100
RC5 src5 lcode5 100

* start kick for two clocks, then one clock at the start of each trial; two
* clocks again at the step back up to 63
VKS kicksrc 0 pwl(0 0 10n 0 10.5n {vdd_logic} 90n {vdd_logic} 90.5n 0
+  500n 0 500.5n {vdd_logic} 540n {vdd_logic} 540.5n 0
+  980n 0 980.5n {vdd_logic} 1020n {vdd_logic} 1020.5n 0
+  1460n 0 1460.5n {vdd_logic} 1500n {vdd_logic} 1500.5n 0
+  1940n 0 1940.5n {vdd_logic} 1980n {vdd_logic} 1980.5n 0
+  2420n 0 2420.5n {vdd_logic} 2460n {vdd_logic} 2460.5n 0
+  2900n 0 2900.5n {vdd_logic} 2980n {vdd_logic} 2980.5n 0
+  3380n 0 3380.5n {vdd_logic} 3420n {vdd_logic} 3420.5n 0)
RKS kicksrc lkick 100

* range bit: segments in until the last step, out with it
VCS coarsesrc 0 pwl(0 0 3380n 0 3380.5n {vdd_logic})
RCS coarsesrc lcoarse 100

* other logic outputs at rest
VDN ldone  0 0
VER lerror 0 0
VCK clk    0 0
VRS rst_n  0 0
VEN enable 0 0

* input at rest on the common-mode reference, ADC load
RINP inp vcm 50
RINN inn vcm 50
XADP outp 0 cap_cmim w=12.9u l=12.9u
XADN outn 0 cap_cmim w=12.9u l=12.9u

* Trapezoidal steps of at most 100 ps at reltol 1e-3 keep the master's
* frequency within 0.01% of gear at 50 ps and reltol 1e-4, in less than half
* the time (design notes, section 2).
.options method=trap reltol=1e-3 klu
.control
set wr_singlescale
set wr_vecnames
save v(xtop.xcore.xvco_xp) v(xtop.xcore.xvco_xn) v(xtop.vqm) v(vf)
tran 50p 3860n 0 100p
wrdata vco_step.dat v(xtop.xcore.xvco_xp) v(xtop.xcore.xvco_xn) v(xtop.vqm) v(vf)
* CPU time of this run
set cpu = `python3 $ROOT/benches/cpu_time.py`
echo "cpu_s = $cpu"
.endc
.end
