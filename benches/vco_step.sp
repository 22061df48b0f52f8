vco_step: master VCO and Q supply through code steps of a search
* ----------------------------------------------------------------------------
* vco_step.sp : master VCO and Q supply through code steps of a search
* ----------------------------------------------------------------------------
* The code moves 47, 63, 47, 55, 47 every 480 ns, the largest steps of VF of
* sizes 16 and 8. Each trial starts with a one-cycle kick and its counting
* window opens 120 ns after the step, as in the search.

.include $ROOT/circuits/frost_ladder.spice
.include $ROOT/circuits/frost_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include $ROOT/benches/hookup.sp

* supplies and reference
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}
VB   vbsrc 0 1.2
RB   vbsrc vb 1k

* code from the logic, 100 ohm and 0.5 ns edges; bits 3 and 4 move
VC0 src0 0 {vdd_logic}
VC1 src1 0 {vdd_logic}
VC2 src2 0 {vdd_logic}
VC3 src3 0 pwl(0 {vdd_logic} 1460n {vdd_logic} 1460.5n 0 1940n 0 1940.5n {vdd_logic})
VC4 src4 0 pwl(0 0 500n 0 500.5n {vdd_logic} 980n {vdd_logic} 980.5n 0
+                1460n 0 1460.5n {vdd_logic} 1940n {vdd_logic} 1940.5n 0)
VC5 src5 0 {vdd_logic}
RC0 src0 lcode0 100
RC1 src1 lcode1 100
RC2 src2 lcode2 100
RC3 src3 lcode3 100
RC4 src4 lcode4 100
RC5 src5 lcode5 100

* start kick for two clocks, then one clock at the start of each trial
VKS kicksrc 0 pwl(0 0 10n 0 10.5n {vdd_logic} 90n {vdd_logic} 90.5n 0
+  500n 0 500.5n {vdd_logic} 540n {vdd_logic} 540.5n 0
+  980n 0 980.5n {vdd_logic} 1020n {vdd_logic} 1020.5n 0
+  1460n 0 1460.5n {vdd_logic} 1500n {vdd_logic} 1500.5n 0
+  1940n 0 1940.5n {vdd_logic} 1980n {vdd_logic} 1980.5n 0)
RKS kicksrc lkick 100

* other logic outputs at rest
VCO lcoarse 0 0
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
tran 50p 2420n 0 100p
wrdata vco_step.dat v(xtop.xcore.xvco_xp) v(xtop.xcore.xvco_xn) v(xtop.vqm) v(vf)
* CPU time of this run
set cpu = `python3 $ROOT/benches/cpu_time.py`
echo "cpu_s = $cpu"
.endc
.end
