* ----------------------------------------------------------------------------
* frost_dac.spice : 6-bit string DAC and VF buffer
* ----------------------------------------------------------------------------

* ============================================================================
* Level shifter, 1.2 V to VDDA
* ============================================================================
* The cross-coupled pull-ups are long and narrow so that the pull-downs win at
* vddl = 1.08 V, slow and cold, with VDDA at 3.6 V.
.subckt frost_dac_shift in h hn vdda vddl vss
XLN  cn in vss  vss  sg13_lv_nmos w=0.5u  l=0.13u   $ local complement on vddl
XLP  cn in vddl vddl sg13_lv_pmos w=1u    l=0.13u   $ balanced rise and fall
XHNA hn in vss  vss  sg13_hv_nmos w=4u    l=0.45u   $ strong pull-down, gate at vddl only
XHNB h  cn vss  vss  sg13_hv_nmos w=4u    l=0.45u   $ as XHNA
XHPA hn h  vdda vdda sg13_hv_pmos w=0.45u l=2u      $ weak latch pull-up
XHPB h  hn vdda vdda sg13_hv_pmos w=0.45u l=2u      $ as XHPA
.ends frost_dac_shift

* ============================================================================
* Code bit
* ============================================================================
* Every bit has the same drivers, sized for bit 0 and its 32 switch gates.
.subckt frost_dac_bit in s sn vdda vddl vss
XSH  in h hn vdda vddl vss frost_dac_shift
XDNA s  hn vss  vss  sg13_hv_nmos w=2u l=0.45u   $ drives up to 32 switch gates
XDPA s  hn vdda vdda sg13_hv_pmos w=4u l=0.45u   $ as XDNA
XDNB sn h  vss  vss  sg13_hv_nmos w=2u l=0.45u   $ complement driver
XDPB sn h  vdda vdda sg13_hv_pmos w=4u l=0.45u   $ as XDNB
.ends frost_dac_bit

* ============================================================================
* String segment
* ============================================================================
* One straight rppd, 1 um wide, whose length sets its step. The contact heads
* (about 70 ohm) are taken out of each length.
.subckt frost_dac_seg a b vss l=1u
XR a b vss rppd w=1u l={l}   $ 1 um wide for every step, the length sets it
.ends frost_dac_seg

* ============================================================================
* Bottom leg piece
* ============================================================================
* The rppd contact heads (35 ohm um at each end, -950 ppm/K) do not follow the
* sheet resistance, so the piece is sized to give them the string's share.
.subckt frost_dac_leg a b vss
XR a b vss rppd w=0.5u l=1.36u   $ 831 ohm, heads 140 ohm or 17 % as in the string
.ends frost_dac_leg

* ============================================================================
* Tree switch
* ============================================================================
* The gates swing to VDDA, so each switch keeps 1.8 V of drive at the 1.20 V tap.
.subckt frost_dac_pick out low high sel seln vss
XLOW  out seln low  vss sg13_hv_nmos w=2u l=0.45u   $ about 2 kohm on
XHIGH out sel  high vss sg13_hv_nmos w=1u l=0.45u   $ as XLOW
.ends frost_dac_pick

.subckt frost_dac vb code0 code1 code2 code3 code4 code5 coarse vf fsense seg vdda vddl vss

* ============================================================================
* Level shifters
* ============================================================================
XL0 code0 s0 s0n vdda vddl vss frost_dac_bit   $ 32 switch gates
XL1 code1 s1 s1n vdda vddl vss frost_dac_bit   $ 16 switch gates
XL2 code2 s2 s2n vdda vddl vss frost_dac_bit   $ 8 switch gates
XL3 code3 s3 s3n vdda vddl vss frost_dac_bit   $ 4 switch gates
XL4 code4 s4 s4n vdda vddl vss frost_dac_bit   $ 2 switch gates
XL5 code5 s5 s5n vdda vddl vss frost_dac_bit   $ 1 switch gate

* coarse bit: seg sits at VDDA, segments in, while coarse is low
XLC  coarse hc hcn vdda vddl vss frost_dac_shift
XDCN seg hc vss  vss  sg13_hv_nmos w=4u l=0.45u   $ drives every segment switch gate
XDCP seg hc vdda vdda sg13_hv_pmos w=8u l=0.45u   $ as XDCN

* ============================================================================
* Resistor string
* ============================================================================
* The taps are graded so that each code moves the unit cell's gm by the same
* fraction, 1.39% a step, at the slow corner, where gm is steepest against VF
* at every code. Tap 0 sits at 0.817 V and tap 63 at vb. About 14 uA flows
* from vb.

* taps 0 to 63
XRS0   t1     t0     vss frost_dac_seg l=0.560u  $ 3.01 mV
XRS1   t2     t1     vss frost_dac_seg l=0.575u  $ 3.06 mV
XRS2   t3     t2     vss frost_dac_seg l=0.585u  $ 3.10 mV
XRS3   t4     t3     vss frost_dac_seg l=0.600u  $ 3.15 mV
XRS4   t5     t4     vss frost_dac_seg l=0.610u  $ 3.19 mV
XRS5   t6     t5     vss frost_dac_seg l=0.625u  $ 3.24 mV
XRS6   t7     t6     vss frost_dac_seg l=0.640u  $ 3.30 mV
XRS7   t8     t7     vss frost_dac_seg l=0.655u  $ 3.36 mV
XRS8   t9     t8     vss frost_dac_seg l=0.670u  $ 3.41 mV
XRS9   t10    t9     vss frost_dac_seg l=0.685u  $ 3.46 mV
XRS10  t11    t10    vss frost_dac_seg l=0.700u  $ 3.51 mV
XRS11  t12    t11    vss frost_dac_seg l=0.715u  $ 3.57 mV
XRS12  t13    t12    vss frost_dac_seg l=0.735u  $ 3.63 mV
XRS13  t14    t13    vss frost_dac_seg l=0.750u  $ 3.69 mV
XRS14  t15    t14    vss frost_dac_seg l=0.770u  $ 3.77 mV
XRS15  t16    t15    vss frost_dac_seg l=0.790u  $ 3.84 mV
XRS16  t17    t16    vss frost_dac_seg l=0.805u  $ 3.90 mV
XRS17  t18    t17    vss frost_dac_seg l=0.825u  $ 3.96 mV
XRS18  t19    t18    vss frost_dac_seg l=0.845u  $ 4.03 mV
XRS19  t20    t19    vss frost_dac_seg l=0.865u  $ 4.11 mV
XRS20  t21    t20    vss frost_dac_seg l=0.885u  $ 4.17 mV
XRS21  t22    t21    vss frost_dac_seg l=0.905u  $ 4.25 mV
XRS22  t23    t22    vss frost_dac_seg l=0.930u  $ 4.34 mV
XRS23  t24    t23    vss frost_dac_seg l=0.950u  $ 4.43 mV
XRS24  t25    t24    vss frost_dac_seg l=0.975u  $ 4.51 mV
XRS25  t26    t25    vss frost_dac_seg l=1.000u  $ 4.59 mV
XRS26  t27    t26    vss frost_dac_seg l=1.025u  $ 4.68 mV
XRS27  t28    t27    vss frost_dac_seg l=1.050u  $ 4.77 mV
XRS28  t29    t28    vss frost_dac_seg l=1.075u  $ 4.87 mV
XRS29  t30    t29    vss frost_dac_seg l=1.100u  $ 4.96 mV
XRS30  t31    t30    vss frost_dac_seg l=1.130u  $ 5.06 mV
XRS31  t32    t31    vss frost_dac_seg l=1.160u  $ 5.17 mV
XRS32  t33    t32    vss frost_dac_seg l=1.185u  $ 5.28 mV
XRS33  t34    t33    vss frost_dac_seg l=1.215u  $ 5.39 mV
XRS34  t35    t34    vss frost_dac_seg l=1.250u  $ 5.50 mV
XRS35  t36    t35    vss frost_dac_seg l=1.285u  $ 5.62 mV
XRS36  t37    t36    vss frost_dac_seg l=1.320u  $ 5.75 mV
XRS37  t38    t37    vss frost_dac_seg l=1.355u  $ 5.88 mV
XRS38  t39    t38    vss frost_dac_seg l=1.395u  $ 6.02 mV
XRS39  t40    t39    vss frost_dac_seg l=1.430u  $ 6.16 mV
XRS40  t41    t40    vss frost_dac_seg l=1.470u  $ 6.30 mV
XRS41  t42    t41    vss frost_dac_seg l=1.510u  $ 6.45 mV
XRS42  t43    t42    vss frost_dac_seg l=1.555u  $ 6.60 mV
XRS43  t44    t43    vss frost_dac_seg l=1.600u  $ 6.77 mV
XRS44  t45    t44    vss frost_dac_seg l=1.645u  $ 6.94 mV
XRS45  t46    t45    vss frost_dac_seg l=1.695u  $ 7.11 mV
XRS46  t47    t46    vss frost_dac_seg l=1.745u  $ 7.29 mV
XRS47  t48    t47    vss frost_dac_seg l=1.795u  $ 7.47 mV
XRS48  t49    t48    vss frost_dac_seg l=1.850u  $ 7.67 mV
XRS49  t50    t49    vss frost_dac_seg l=1.910u  $ 7.89 mV
XRS50  t51    t50    vss frost_dac_seg l=1.975u  $ 8.12 mV
XRS51  t52    t51    vss frost_dac_seg l=2.035u  $ 8.34 mV
XRS52  t53    t52    vss frost_dac_seg l=2.100u  $ 8.57 mV
XRS53  t54    t53    vss frost_dac_seg l=2.165u  $ 8.82 mV
XRS54  t55    t54    vss frost_dac_seg l=2.235u  $ 9.08 mV
XRS55  t56    t55    vss frost_dac_seg l=2.320u  $ 9.37 mV
XRS56  t57    t56    vss frost_dac_seg l=2.400u  $ 9.66 mV
XRS57  t58    t57    vss frost_dac_seg l=2.480u  $ 9.95 mV
XRS58  t59    t58    vss frost_dac_seg l=2.565u  $ 10.26 mV
XRS59  t60    t59    vss frost_dac_seg l=2.660u  $ 10.60 mV
XRS60  t61    t60    vss frost_dac_seg l=2.765u  $ 10.98 mV
XRS61  t62    t61    vss frost_dac_seg l=2.865u  $ 11.34 mV
XRS62  vb     t62    vss frost_dac_seg l=2.965u  $ 11.72 mV

* bottom leg, 0.817 V
* Seventy equal pieces hold the tap-0 ratio at every resistor corner and
* temperature. Keep them apart, because one long resistor would carry a far
* smaller share of heads than the string and its ratio would drift.
XRB0   t0     b1     vss frost_dac_leg   $ 58.2 kohm in all
XRB1   b1     b2     vss frost_dac_leg
XRB2   b2     b3     vss frost_dac_leg
XRB3   b3     b4     vss frost_dac_leg
XRB4   b4     b5     vss frost_dac_leg
XRB5   b5     b6     vss frost_dac_leg
XRB6   b6     b7     vss frost_dac_leg
XRB7   b7     b8     vss frost_dac_leg
XRB8   b8     b9     vss frost_dac_leg
XRB9   b9     b10    vss frost_dac_leg
XRB10  b10    b11    vss frost_dac_leg
XRB11  b11    b12    vss frost_dac_leg
XRB12  b12    b13    vss frost_dac_leg
XRB13  b13    b14    vss frost_dac_leg
XRB14  b14    b15    vss frost_dac_leg
XRB15  b15    b16    vss frost_dac_leg
XRB16  b16    b17    vss frost_dac_leg
XRB17  b17    b18    vss frost_dac_leg
XRB18  b18    b19    vss frost_dac_leg
XRB19  b19    b20    vss frost_dac_leg
XRB20  b20    b21    vss frost_dac_leg
XRB21  b21    b22    vss frost_dac_leg
XRB22  b22    b23    vss frost_dac_leg
XRB23  b23    b24    vss frost_dac_leg
XRB24  b24    b25    vss frost_dac_leg
XRB25  b25    b26    vss frost_dac_leg
XRB26  b26    b27    vss frost_dac_leg
XRB27  b27    b28    vss frost_dac_leg
XRB28  b28    b29    vss frost_dac_leg
XRB29  b29    b30    vss frost_dac_leg
XRB30  b30    b31    vss frost_dac_leg
XRB31  b31    b32    vss frost_dac_leg
XRB32  b32    b33    vss frost_dac_leg
XRB33  b33    b34    vss frost_dac_leg
XRB34  b34    b35    vss frost_dac_leg
XRB35  b35    b36    vss frost_dac_leg
XRB36  b36    b37    vss frost_dac_leg
XRB37  b37    b38    vss frost_dac_leg
XRB38  b38    b39    vss frost_dac_leg
XRB39  b39    b40    vss frost_dac_leg
XRB40  b40    b41    vss frost_dac_leg
XRB41  b41    b42    vss frost_dac_leg
XRB42  b42    b43    vss frost_dac_leg
XRB43  b43    b44    vss frost_dac_leg
XRB44  b44    b45    vss frost_dac_leg
XRB45  b45    b46    vss frost_dac_leg
XRB46  b46    b47    vss frost_dac_leg
XRB47  b47    b48    vss frost_dac_leg
XRB48  b48    b49    vss frost_dac_leg
XRB49  b49    b50    vss frost_dac_leg
XRB50  b50    b51    vss frost_dac_leg
XRB51  b51    b52    vss frost_dac_leg
XRB52  b52    b53    vss frost_dac_leg
XRB53  b53    b54    vss frost_dac_leg
XRB54  b54    b55    vss frost_dac_leg
XRB55  b55    b56    vss frost_dac_leg
XRB56  b56    b57    vss frost_dac_leg
XRB57  b57    b58    vss frost_dac_leg
XRB58  b58    b59    vss frost_dac_leg
XRB59  b59    b60    vss frost_dac_leg
XRB60  b60    b61    vss frost_dac_leg
XRB61  b61    b62    vss frost_dac_leg
XRB62  b62    b63    vss frost_dac_leg
XRB63  b63    b64    vss frost_dac_leg
XRB64  b64    b65    vss frost_dac_leg
XRB65  b65    b66    vss frost_dac_leg
XRB66  b66    b67    vss frost_dac_leg
XRB67  b67    b68    vss frost_dac_leg
XRB68  b68    b69    vss frost_dac_leg
XRB69  b69    vss    vss frost_dac_leg

* ============================================================================
* Switch tree
* ============================================================================
* Bit 0 picks between neighbouring taps, bit 5 picks the half.

* bit 0
XS0_0   n0_0   t0     t1     s0 s0n vss frost_dac_pick
XS0_1   n0_1   t2     t3     s0 s0n vss frost_dac_pick
XS0_2   n0_2   t4     t5     s0 s0n vss frost_dac_pick
XS0_3   n0_3   t6     t7     s0 s0n vss frost_dac_pick
XS0_4   n0_4   t8     t9     s0 s0n vss frost_dac_pick
XS0_5   n0_5   t10    t11    s0 s0n vss frost_dac_pick
XS0_6   n0_6   t12    t13    s0 s0n vss frost_dac_pick
XS0_7   n0_7   t14    t15    s0 s0n vss frost_dac_pick
XS0_8   n0_8   t16    t17    s0 s0n vss frost_dac_pick
XS0_9   n0_9   t18    t19    s0 s0n vss frost_dac_pick
XS0_10  n0_10  t20    t21    s0 s0n vss frost_dac_pick
XS0_11  n0_11  t22    t23    s0 s0n vss frost_dac_pick
XS0_12  n0_12  t24    t25    s0 s0n vss frost_dac_pick
XS0_13  n0_13  t26    t27    s0 s0n vss frost_dac_pick
XS0_14  n0_14  t28    t29    s0 s0n vss frost_dac_pick
XS0_15  n0_15  t30    t31    s0 s0n vss frost_dac_pick
XS0_16  n0_16  t32    t33    s0 s0n vss frost_dac_pick
XS0_17  n0_17  t34    t35    s0 s0n vss frost_dac_pick
XS0_18  n0_18  t36    t37    s0 s0n vss frost_dac_pick
XS0_19  n0_19  t38    t39    s0 s0n vss frost_dac_pick
XS0_20  n0_20  t40    t41    s0 s0n vss frost_dac_pick
XS0_21  n0_21  t42    t43    s0 s0n vss frost_dac_pick
XS0_22  n0_22  t44    t45    s0 s0n vss frost_dac_pick
XS0_23  n0_23  t46    t47    s0 s0n vss frost_dac_pick
XS0_24  n0_24  t48    t49    s0 s0n vss frost_dac_pick
XS0_25  n0_25  t50    t51    s0 s0n vss frost_dac_pick
XS0_26  n0_26  t52    t53    s0 s0n vss frost_dac_pick
XS0_27  n0_27  t54    t55    s0 s0n vss frost_dac_pick
XS0_28  n0_28  t56    t57    s0 s0n vss frost_dac_pick
XS0_29  n0_29  t58    t59    s0 s0n vss frost_dac_pick
XS0_30  n0_30  t60    t61    s0 s0n vss frost_dac_pick
XS0_31  n0_31  t62    vb     s0 s0n vss frost_dac_pick

* bit 1
XS1_0   n1_0   n0_0   n0_1   s1 s1n vss frost_dac_pick
XS1_1   n1_1   n0_2   n0_3   s1 s1n vss frost_dac_pick
XS1_2   n1_2   n0_4   n0_5   s1 s1n vss frost_dac_pick
XS1_3   n1_3   n0_6   n0_7   s1 s1n vss frost_dac_pick
XS1_4   n1_4   n0_8   n0_9   s1 s1n vss frost_dac_pick
XS1_5   n1_5   n0_10  n0_11  s1 s1n vss frost_dac_pick
XS1_6   n1_6   n0_12  n0_13  s1 s1n vss frost_dac_pick
XS1_7   n1_7   n0_14  n0_15  s1 s1n vss frost_dac_pick
XS1_8   n1_8   n0_16  n0_17  s1 s1n vss frost_dac_pick
XS1_9   n1_9   n0_18  n0_19  s1 s1n vss frost_dac_pick
XS1_10  n1_10  n0_20  n0_21  s1 s1n vss frost_dac_pick
XS1_11  n1_11  n0_22  n0_23  s1 s1n vss frost_dac_pick
XS1_12  n1_12  n0_24  n0_25  s1 s1n vss frost_dac_pick
XS1_13  n1_13  n0_26  n0_27  s1 s1n vss frost_dac_pick
XS1_14  n1_14  n0_28  n0_29  s1 s1n vss frost_dac_pick
XS1_15  n1_15  n0_30  n0_31  s1 s1n vss frost_dac_pick

* bit 2
XS2_0   n2_0   n1_0   n1_1   s2 s2n vss frost_dac_pick
XS2_1   n2_1   n1_2   n1_3   s2 s2n vss frost_dac_pick
XS2_2   n2_2   n1_4   n1_5   s2 s2n vss frost_dac_pick
XS2_3   n2_3   n1_6   n1_7   s2 s2n vss frost_dac_pick
XS2_4   n2_4   n1_8   n1_9   s2 s2n vss frost_dac_pick
XS2_5   n2_5   n1_10  n1_11  s2 s2n vss frost_dac_pick
XS2_6   n2_6   n1_12  n1_13  s2 s2n vss frost_dac_pick
XS2_7   n2_7   n1_14  n1_15  s2 s2n vss frost_dac_pick

* bit 3
XS3_0   n3_0   n2_0   n2_1   s3 s3n vss frost_dac_pick
XS3_1   n3_1   n2_2   n2_3   s3 s3n vss frost_dac_pick
XS3_2   n3_2   n2_4   n2_5   s3 s3n vss frost_dac_pick
XS3_3   n3_3   n2_6   n2_7   s3 s3n vss frost_dac_pick

* bit 4
XS4_0   n4_0   n3_0   n3_1   s4 s4n vss frost_dac_pick
XS4_1   n4_1   n3_2   n3_3   s4 s4n vss frost_dac_pick

* bit 5
XS5_0   dac    n4_0   n4_1   s5 s5n vss frost_dac_pick

* ============================================================================
* Bias
* ============================================================================
* The reference current follows VDDA and the sheet resistance, about +-20 %,
* which the loop tolerates.
XRREF vdda nb   vss  rppd         w=0.5u l=20u b=11  $ about 125 kohm, 20 uA
XB0   nb   nb   vss  vss  sg13_hv_nmos w=4u   l=2u   $ reference diode, long for matching
XB1   pb   nb   vss  vss  sg13_hv_nmos w=4u   l=2u   $ 20 uA into the PMOS diode
XB2   pb   pb   vdda vdda sg13_hv_pmos w=8u   l=2u   $ PMOS reference diode
XB3   ncas ncas vss  vss  sg13_hv_nmos w=1u   l=4u   $ weak diode, one Vdsat above the cascode Vgs
XB4   ncas pb   vdda vdda sg13_hv_pmos w=4u   l=2u   $ 10 uA

* class-AB control references
XB5   nb2  pb   vdda vdda sg13_hv_pmos w=8u   l=2u   $ 20 uA
XB6   nb2  nb2  nx   vss  sg13_hv_nmos w=4u   l=0.45u $ copy of XFN
XB7   nx   nx   vss  vss  sg13_hv_nmos w=2.5u l=0.45u $ 1/16 of XON, 320 uA at rest
XB8   pb2  nb   vss  vss  sg13_hv_nmos w=4u   l=2u   $ 20 uA
XB9   pb2  pb2  px   vdda sg13_hv_pmos w=10u  l=0.45u $ copy of XFP
XB10  px   px   vdda vdda sg13_hv_pmos w=160u l=0.45u ng=8 $ 1/15 of XOP, 300 uA at rest

* ============================================================================
* F buffer
* ============================================================================

* PMOS input pair, folded
XMT   tail pb   vdda vdda sg13_hv_pmos w=80u  l=2u  ng=8 $ 200 uA tail
XM1   f1   fb   tail tail sg13_hv_pmos w=40u  l=1u  ng=4 $ wide for gm and offset, 100 uA
XM2   f2   dac  tail tail sg13_hv_pmos w=40u  l=1u  ng=4 $ as XM1
XMN1  f1   nb   vss  vss  sg13_hv_nmos w=28u  l=2u  ng=4 $ 140 uA fold sink
XMN2  f2   nb   vss  vss  sg13_hv_nmos w=28u  l=2u  ng=4 $ as XMN1
XMC1  xl   ncas f1   vss  sg13_hv_nmos w=8u   l=0.45u  $ cascode, short for speed
XMC2  gn   ncas f2   vss  sg13_hv_nmos w=8u   l=0.45u  $ as XMC1
XMP1  xl   xl   vdda vdda sg13_hv_pmos w=16u  l=2u     $ mirror diode, 40 uA
XMP2  gp   xl   vdda vdda sg13_hv_pmos w=16u  l=2u     $ mirror output

* floating class-AB control
XFP   gn   pb2  gp   vdda sg13_hv_pmos w=10u  l=0.45u  $ 20 uA at rest
XFN   gp   nb2  gn   vss  sg13_hv_nmos w=4u   l=0.45u  $ 20 uA at rest

* output
XOP   vf   gp   vdda vdda sg13_hv_pmos w=2400u l=0.45u ng=120 $ 11 mA with 0.3 V drop, slow and cold
XON   vf   gn   vss  vss  sg13_hv_nmos w=40u  l=0.45u ng=4   $ pull-down for falling steps

* gain 2.25 from nine equal units
* XRF0 raises the gain by 1.2 % to make up for the 14 mV that the string drops
* across the 1 kohm source of vb.
XRF0  fsense rf0  vss rppd w=1u l=1.35u   $ 420 ohm trim
XRF1  rf0    rf1  vss rppd w=1u l=15u  $ 3.9 kohm unit, 75 uA through the divider at 2.7 V
XRF2  rf1    rf2  vss rppd w=1u l=15u  $ unit
XRF3  rf2    rf3  vss rppd w=1u l=15u  $ unit
XRF4  rf3    rf4  vss rppd w=1u l=15u  $ unit
XRF5  rf4    fb   vss rppd w=1u l=15u  $ unit
XRF6  fb     rf6  vss rppd w=1u l=15u  $ unit
XRF7  rf6    rf7  vss rppd w=1u l=15u  $ unit
XRF8  rf7    rf8  vss rppd w=1u l=15u  $ unit
XRF9  rf8    vss  vss rppd w=1u l=15u  $ unit

* VF decoupling
XCF1  vf vss cap_cmim w=40u l=40u  $ 2.4 pF
XCF2  vf vss cap_cmim w=40u l=40u  $ 2.4 pF
XCF3  vf vss cap_cmim w=40u l=40u  $ 2.4 pF
XCF4  vf vss cap_cmim w=40u l=40u  $ 2.4 pF

.ends frost_dac
