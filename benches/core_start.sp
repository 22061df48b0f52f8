core_start: drawn core alone, master start from a dead Q supply
* ----------------------------------------------------------------------------
* core_start.sp : drawn core alone, master start from a dead Q supply
* ----------------------------------------------------------------------------
* The core sits between its real neighbours: the Q buffer on vqm, a kit
* buffer on vco_clk, and a ladder node on the slave cell's outputs. The
* supplies rise from 0 V in 20 ns with VQM held at 0 V at the start, and one
* kick of two 40 ns clock cycles follows, as after enable. The run is made at
* both ends of the VF range.

.include $ROOT/circuits/frost_qbuf.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vfset=1.86

* supplies, VF as the F buffer gives it, reference
VDDA vdda 0 pwl(0 0 20n {vdd})
VDDL vddl 0 pwl(0 0 20n {vdd_logic})
VF   vfsrc 0 pwl(0 0 20n {vfset})
RF   vfsrc vf 5
VB   vbsrc 0 pwl(0 0 20n 1.2)
RB   vbsrc vb 1k
RSEG seg 0 1k

* core, slave cell as the ladder's load termination
XCORE vf vqm vq kick vco_clk rsup rsup gate gate outn outp outp outn seg vb vdda vddl 0 frost_core

* Q buffer
XQB vqm vq vq vdda 0 frost_qbuf

* kick from the logic through a kit buffer, 100 ohm and 0.5 ns edges
VKS kicksrc 0 pulse(0 {vdd_logic} 100n 0.5n 0.5n 80n 1)
RKS kicksrc lkick 100
XBK kick lkick vddl 0 sg13g2_buf_1

* vco_clk into the logic's input buffer
XBV lvco_clk vco_clk vddl 0 sg13g2_buf_1
CLV lvco_clk 0 2f

* ladder output node: C3, the ADC load and the next cell's inputs
XC3P outp 0 cap_cmim w=21.02u l=21.02u
XC3N outn 0 cap_cmim w=21.02u l=21.02u
XADP outp 0 cap_cmim w=12.9u l=12.9u
XADN outn 0 cap_cmim w=12.9u l=12.9u
XGD  outp outn v2p v2n vf vq 0 frost_gm
XC2P v2p 0 cap_cmim w=23.34u l=23.34u
XC2N v2n 0 cap_cmim w=23.34u l=23.34u

* The start is solved with every supply at 0 V, which always converges. A
* start with the supplies up and VQM forced lost its operating point at slow.
.ic v(vqm)=0

* Trapezoidal steps of at most 100 ps at reltol 1e-3 keep the master's
* frequency within 0.01% of gear at 50 ps and reltol 1e-4, in less than half
* the time (design notes, section 2).
.options method=trap reltol=1e-3 klu
.control
set wr_singlescale
set wr_vecnames
save v(xcore.xvco.xp) v(xcore.xvco.xn) v(vqm)
alterparam vfset = 1.86
reset
tran 50p 1200n 0 100p
wrdata core_start_low.dat v(xcore.xvco.xp) v(xcore.xvco.xn) v(vqm)
alterparam vfset = 2.70
reset
tran 50p 1200n 0 100p
wrdata core_start_high.dat v(xcore.xvco.xp) v(xcore.xvco.xn) v(vqm)
* CPU time of this run
set cpu = `python3 $ROOT/benches/cpu_time.py`
echo "cpu_s = $cpu"
.endc
.end
