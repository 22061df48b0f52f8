dac_transfer: VF and unit-cell gm against code through the graded string
* ----------------------------------------------------------------------------
* dac_transfer.sp : VF and unit gm against code
* ----------------------------------------------------------------------------
* The code reaches the DAC through kit buffers from 1 kohm sources. VF carries
* nine unit cells as its load and a tenth whose outputs are held at vcm, so
* the current into those holds gives the transconductance at each code.
* One .dc steps through the 64 codes, each point starting from the one
* before, and the probe input from -1 mV to +1 mV at each code; the
* transconductance is the change of the held current over those 2 mV.
* The codes are visited in Gray order, so one bit and one level shifter
* change from point to point. In counting order the step from code 47 to
* 48 flips five latches at once, and Newton, gmin and source stepping all
* failed there until ngspice fell back to a transient operating point.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and reference
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}
VB   vbsrc 0 1.2
RB   vbsrc vb 1k

* code bits, the Gray code of the swept index, through 1 kohm sources
.func bitof(n, w) = floor(floor(n + 0.5) / w) - 2 * floor(floor(n + 0.5) / (2 * w))
VCODE ncode 0 0
BC0 c0s 0 V = {vdd_logic} * abs(bitof(v(ncode), 1) - bitof(v(ncode), 2))
BC1 c1s 0 V = {vdd_logic} * abs(bitof(v(ncode), 2) - bitof(v(ncode), 4))
BC2 c2s 0 V = {vdd_logic} * abs(bitof(v(ncode), 4) - bitof(v(ncode), 8))
BC3 c3s 0 V = {vdd_logic} * abs(bitof(v(ncode), 8) - bitof(v(ncode), 16))
BC4 c4s 0 V = {vdd_logic} * abs(bitof(v(ncode), 16) - bitof(v(ncode), 32))
BC5 c5s 0 V = {vdd_logic} * bitof(v(ncode), 32)
VCC ccs 0 0
RC0 c0s c0r 1k
RC1 c1s c1r 1k
RC2 c2s c2r 1k
RC3 c3s c3r 1k
RC4 c4s c4r 1k
RC5 c5s c5r 1k
RCC ccs ccr 1k
XB0 code0 c0r vddl 0 sg13g2_buf_1
XB1 code1 c1r vddl 0 sg13g2_buf_1
XB2 code2 c2r vddl 0 sg13g2_buf_1
XB3 code3 c3r vddl 0 sg13g2_buf_1
XB4 code4 c4r vddl 0 sg13g2_buf_1
XB5 code5 c5r vddl 0 sg13g2_buf_1
XBC coarse ccr vddl 0 sg13g2_buf_1

* DAC, F buffer closed through its sense pin
XDAC vb code0 code1 code2 code3 code4 code5 coarse vf fsense seg vdda vddl 0 frost_dac
VFSENSE fsense vf 0
XWSEG seg 0 cparasitic c=400f

* Q supply 50 mV under VF, near the lossless point
EVQ vq vqo vf 0 1
VVQ vqo 0 -0.05

* common-mode reference as in frost_top
XMV1 vcm vcm vf 0 frost_inv
XMV2 vcm vcm vf 0 frost_inv

* nine unit cells as the rest of the VF load
XL1 vcm vcm l1p l1n vf vq 0 frost_gm
XL2 vcm vcm l2p l2n vf vq 0 frost_gm
XL3 vcm vcm l3p l3n vf vq 0 frost_gm
XL4 vcm vcm l4p l4n vf vq 0 frost_gm
XL5 vcm vcm l5p l5n vf vq 0 frost_gm
XL6 vcm vcm l6p l6n vf vq 0 frost_gm
XL7 vcm vcm l7p l7n vf vq 0 frost_gm
XL8 vcm vcm l8p l8n vf vq 0 frost_gm
XL9 vcm vcm l9p l9n vf vq 0 frost_gm

* probe cell, driven differentially, outputs held at vcm
VSIG sig 0 0
EINP pin vcm sig 0  0.5
EINN nin vcm sig 0 -0.5
XP pin nin pout nout vf vq 0 frost_gm
VOP pout vcm 0
VON nout vcm 0

.control
set noaskquit
* inner sweep: probe input at -1 mV and +1 mV; outer sweep: the Gray index
dc VSIG -1m 1m 2m VCODE 0 63 1
let held = (i(vop) - i(von)) / 2
let half = v(vddl) / 2
let seen = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half)
let seen = seen + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half)

* each point filed under the code that the DAC's buffers gave it
let vfs = vector(64)
let gms = vector(64)
let hits = vector(64) * 0
let split = 0
let k = 0
while k < 64
  let lo = 2 * k
  let hi = 2 * k + 1
  let code = seen[$&lo]
  let split = split + abs(seen[$&hi] - code)
  let vfs[$&code] = (v(vf)[$&lo] + v(vf)[$&hi]) / 2
  let gms[$&code] = abs(held[$&hi] - held[$&lo]) / 2e-3
  let hits[$&code] = hits[$&code] + 1
  let k = k + 1
end
* every code exactly once, and the same code at both probe inputs
let code_error = vecmax(abs(hits - 1)) + split
echo "code_error = $&code_error"

let steps_mv = (vfs[1,63] - vfs[0,62]) * 1e3
let gm_ratio = gms[1,63] / gms[0,62]
let gm_step_pct = (gm_ratio - 1) * 100
let min_step_mv = vecmin(steps_mv)
let max_gm_step = vecmax(gm_step_pct)
let min_gm_step = vecmin(gm_step_pct)
let vf0 = vfs[0]
let vf63 = vfs[63]
let gm0 = gms[0] * 1e3
let gm63 = gms[63] * 1e3
let span = gms[63] / gms[0]
let k = 0
while k < 64
  let v = vfs[k]
  let g = gms[k] * 1e3
  echo "code $&k: vf $&v V, gm $&g mS"
  let k = k + 1
end
* no figure at all when a point saw the wrong code
if code_error > 0
  echo "dac_transfer: the sweep did not step the code as planned"
else
  echo "vf_code0 = $&vf0"
  echo "vf_code63 = $&vf63"
  echo "vf_min_step_mv = $&min_step_mv"
  echo "gm_code0_ms = $&gm0"
  echo "gm_code63_ms = $&gm63"
  echo "gm_span = $&span"
  echo "gm_step_max_pct = $&max_gm_step"
  echo "gm_step_min_pct = $&min_gm_step"
end
* CPU time of this run
set cpu = `python3 $ROOT/benches/cpu_time.py`
echo "cpu_s = $cpu"
.endc

.end
