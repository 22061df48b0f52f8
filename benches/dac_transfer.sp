dac_transfer: VF and unit-cell gm against code through the graded string
* ----------------------------------------------------------------------------
* dac_transfer.sp : VF and unit gm against code
* ----------------------------------------------------------------------------
* The code reaches the DAC through kit buffers from 1 kohm sources. VF carries
* nine unit cells as its load and a tenth whose outputs are held at vcm, so
* the current into those holds gives the transconductance at each code.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param code = 0

* supplies and reference
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}
VB   vbsrc 0 1.2
RB   vbsrc vb 1k

* code bits, 1 kohm sources squared by kit buffers
VC0 c0s 0 {vdd_logic*(code - 2*floor(code/2))}
VC1 c1s 0 {vdd_logic*(floor(code/2) - 2*floor(code/4))}
VC2 c2s 0 {vdd_logic*(floor(code/4) - 2*floor(code/8))}
VC3 c3s 0 {vdd_logic*(floor(code/8) - 2*floor(code/16))}
VC4 c4s 0 {vdd_logic*(floor(code/16) - 2*floor(code/32))}
VC5 c5s 0 {vdd_logic*(floor(code/32) - 2*floor(code/64))}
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
XMVN1 vcm vcm 0  0  sg13_hv_nmos w=4u  l=0.45u ng=2
XMVP1 vcm vcm vf vf sg13_hv_pmos w=12u l=0.45u ng=4
XMVN2 vcm vcm 0  0  sg13_hv_nmos w=4u  l=0.45u ng=2
XMVP2 vcm vcm vf vf sg13_hv_pmos w=12u l=0.45u ng=4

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
VSIG sig 0 dc 0 ac 1
EINP pin vcm sig 0  0.5
EINN nin vcm sig 0 -0.5
XP pin nin pout nout vf vq 0 frost_gm
VOP pout vcm 0
VON nout vcm 0

.control
set noaskquit
let vfs = vector(64)
let gms = vector(64)
let k = 0
while k < 64
  alterparam code = $&k
  reset
  op
  let vfs[$&k] = v(vf)
  ac lin 1 10e6 10e6
  let gms[$&k] = abs(i(vop) - i(von)) / 2
  destroy all
  let k = k + 1
end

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
echo "vf_code0 = $&vf0"
echo "vf_code63 = $&vf63"
echo "vf_min_step_mv = $&min_step_mv"
echo "gm_code0_ms = $&gm0"
echo "gm_code63_ms = $&gm63"
echo "gm_span = $&span"
echo "gm_step_max_pct = $&max_gm_step"
echo "gm_step_min_pct = $&min_gm_step"
.endc

.end
