vco_start: master VCO start-up at both ends of the code range
* ----------------------------------------------------------------------------
* vco_start.sp : master VCO start-up at both ends of the code range
* ----------------------------------------------------------------------------
* The code is held at the DAC inputs through the top-level kit buffers and the
* bench gives one kick, as the search does after enable. VDDA ramps up from
* 0 V first, so vqm and vq start where power-up leaves them (near 0 V, with
* the replica and the mirror off) and only the trickle and the kick lift them.

.include $ROOT/circuits/frost_ladder.spice
.include $ROOT/circuits/frost_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param high=0

.include $ROOT/benches/hookup.sp

* supplies and reference
VDDA vdda 0 pwl(0 0 20n {vdd})
VDDL vddl 0 {vdd_logic}
VB   vbsrc 0 1.2
RB   vbsrc vb 1k

* code held by the bench, logic outputs at rest
VC0 lcode0 0 {high*vdd_logic}
VC1 lcode1 0 {high*vdd_logic}
VC2 lcode2 0 {high*vdd_logic}
VC3 lcode3 0 {high*vdd_logic}
VC4 lcode4 0 {high*vdd_logic}
VC5 lcode5 0 {high*vdd_logic}
VCO lcoarse 0 0
VDN ldone  0 0
VER lerror 0 0
VCK clk    0 0
VRS rst_n  0 0
VEN enable 0 0

* kick for two clocks, 100 ohm and 0.5 ns edges
VKS kicksrc 0 pulse(0 {vdd_logic} 100n 0.5n 0.5n 80n 1)
RKS kicksrc lkick 100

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
save v(xtop.xcore.xvco_xp) v(xtop.xcore.xvco_xn) v(xtop.vqm) v(vq) v(vf) v(outp) v(outn)
alterparam high = 0
reset
tran 50p 700n 0 100p
wrdata vco_start_low.dat v(xtop.xcore.xvco_xp) v(xtop.xcore.xvco_xn) v(xtop.vqm) v(vq) v(vf) v(outp) v(outn)
alterparam high = 1
reset
tran 50p 700n 0 100p
wrdata vco_start_high.dat v(xtop.xcore.xvco_xp) v(xtop.xcore.xvco_xn) v(xtop.vqm) v(vq) v(vf) v(outp) v(outn)
* CPU time of this run
set cpu = `python3 $ROOT/benches/cpu_time.py`
echo "cpu_s = $cpu"
.endc
.end
