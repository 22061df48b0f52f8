* ----------------------------------------------------------------------------
* frost_top.spice : whole FROST filter without its search logic
* ----------------------------------------------------------------------------
* The search logic is co-simulated, so it sits outside this subcircuit on the
* nets named l*: buffered inputs towards it and its raw outputs back. The
* sense pins and the regulator's rdrive and rgate close the F buffer, Q
* buffer and regulator loops at the level above (benches/hookup.sp), where
* the loop benches break them.

.subckt frost_top inp inn outp outn vcm vb clk rst_n enable
+ done error coarse code0 code1 code2 code3 code4 code5
+ lclk lrst_n lenable lvco_clk lcode0 lcode1 lcode2 lcode3 lcode4 lcode5 lcoarse ldone lerror lkick
+ vf vq rsup fsense qsense rsense rdrive rgate
+ vdda vddl vss

* logic inputs
XBCK lclk    clk    vddl vss sg13g2_buf_1
XBRS lrst_n  rst_n  vddl vss sg13g2_buf_1
XBEN lenable enable vddl vss sg13g2_buf_1
XBVC lvco_clk vco_clk vddl vss sg13g2_buf_1

* logic outputs
XBC0 code0 lcode0 vddl vss sg13g2_buf_1
XBC1 code1 lcode1 vddl vss sg13g2_buf_1
XBC2 code2 lcode2 vddl vss sg13g2_buf_1
XBC3 code3 lcode3 vddl vss sg13g2_buf_1
XBC4 code4 lcode4 vddl vss sg13g2_buf_1
XBC5 code5 lcode5 vddl vss sg13g2_buf_1
XBCO coarse lcoarse vddl vss sg13g2_buf_1
XBDN done  ldone  vddl vss sg13g2_buf_1
XBER error lerror vddl vss sg13g2_buf_1
XBKK kick  lkick  vddl vss sg13g2_buf_1

* frequency and Q supplies
XDAC vb code0 code1 code2 code3 code4 code5 coarse vf fsense seg vdda vddl vss frost_dac
XQB  vqm vq qsense vdda vss frost_qbuf

* master, current generator and the slave load termination
XCORE vf vqm vq kick vco_clk rsup rsense rdrive rgate outn outp outp outn seg vb vdda vddl vss frost_core

* slave ladder
XLAD inp inn outp outn vf vq seg vss frost_ladder

* common-mode reference: two main inverters diode-connected, about 0.5 kohm
XMV1 vcm vcm vf vss frost_inv
XMV2 vcm vcm vf vss frost_inv

* core wiring
XWVQM vqm   vss cparasitic c=50f
XWCK  vco_clk vss cparasitic c=10f
.ends frost_top
