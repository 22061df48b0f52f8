* ----------------------------------------------------------------------------
* frost_igen.spice : replica current generator, 1:4 into the VCO Q supply
* ----------------------------------------------------------------------------

.subckt frost_igen vqm vq vf kick rsup rsense vdda vss

* resting common mode of a VCO node: two main inverters and one Q inverter, as in frost_gm
XMCN1 cmr cmr vss vss sg13_hv_nmos w=4u    l=0.45u ng=2
XMCP1 cmr cmr vf  vf  sg13_hv_pmos w=12u   l=0.45u ng=4
XMCN2 cmr cmr vss vss sg13_hv_nmos w=4u    l=0.45u ng=2
XMCP2 cmr cmr vf  vf  sg13_hv_pmos w=12u   l=0.45u ng=4
XMCN3 cmr cmr vss vss sg13_hv_nmos w=4.48u l=0.45u ng=2
XMCP3 cmr cmr vq  vq  sg13_hv_pmos w=13.44u l=0.45u ng=4

* Vd string: 10 uA through 2 x 6.3 kohm centred on the resting common mode puts
* the two replica halves 65 mV above and below it
XRDA vf   rhi vss rppd w=0.5u l=50u b=3
XRDH rhi  cmr vss rppd w=0.5u l=12u b=0
XRDL cmr  rlo vss rppd w=0.5u l=12u b=0
XRDB rlo  vss vss rppd w=0.5u l=30u b=5

* replica of Inv3 split in two halves at +Vd and -Vd, so the extra current
* is the curvature term alone, as in the VCO (amplitude sqrt(2) Vd)
XMRNH rout rhi vss  vss  sg13_hv_nmos w=2.24u l=0.45u ng=1
XMRPH rout rhi rsup rsup sg13_hv_pmos w=6.72u l=0.45u ng=2
XMRNL rout rlo vss  vss  sg13_hv_nmos w=2.24u l=0.45u ng=1
XMRPL rout rlo rsup rsup sg13_hv_pmos w=6.72u l=0.45u ng=2

* replica output held like a VCO node
XMHN1 rout rout vss vss sg13_hv_nmos w=4u    l=0.45u ng=2
XMHP1 rout rout vf  vf  sg13_hv_pmos w=12u   l=0.45u ng=4
XMHN2 rout rout vss vss sg13_hv_nmos w=4u    l=0.45u ng=2
XMHP2 rout rout vf  vf  sg13_hv_pmos w=12u   l=0.45u ng=4
XMHN3 rout rout vss vss sg13_hv_nmos w=4.48u l=0.45u ng=2
XMHP3 rout rout vq  vq  sg13_hv_pmos w=13.44u l=0.45u ng=4

* pass device and the four mirror devices, long and drain-matched
XMP0 rsup gate vdda vdda sg13_hv_pmos w=80u l=1u ng=8
XMP1 vqm  gate vdda vdda sg13_hv_pmos w=80u l=1u ng=8
XMP2 vqm  gate vdda vdda sg13_hv_pmos w=80u l=1u ng=8
XMP3 vqm  gate vdda vdda sg13_hv_pmos w=80u l=1u ng=8
XMP4 vqm  gate vdda vdda sg13_hv_pmos w=80u l=1u ng=8

* regulator: NMOS pair, the gate rises when rsense is above vqm. It senses vqm
* itself, not the Q buffer's copy, to keep that buffer's offset out of the loop.
XMA1 da   rsense tail vss sg13_hv_nmos w=8u l=2u ng=2
XMA2 gate vqm  tail vss sg13_hv_nmos w=8u l=2u ng=2
XMA3 da   da   vdda vdda sg13_hv_pmos w=4u l=2u ng=2
XMA4 gate da   vdda vdda sg13_hv_pmos w=4u l=2u ng=2
XMAT tail bias vss vss sg13_hv_nmos w=4u l=2u ng=2

* tail bias, about 20 uA
XRB  vdda bias vss rppd w=0.5u l=60u b=10
XMB  bias bias vss vss sg13_hv_nmos w=2u l=2u ng=1

* kick: resets vqm to vf for two clocks. With no oscillation the supply always
* exceeds the resting draw, so a resting VCO leaves vqm near the rail, where
* it would start into its large-amplitude state and recover slowly.
XRKU vdda  kickhv vss rppd w=0.5u l=60u b=10
XMKN kickhv kick  vss vss sg13_hv_nmos w=1u  l=0.45u ng=1
XMKS vqm   kickhv vf vdda sg13_hv_pmos w=10u l=0.45u ng=2

* start-up trickle: with no current the replica and the mirror rest off, so about 1 uA
* lifts vqm out of that state
XRSU vdda vqm vss rppd w=0.5u l=97u b=15

* loop compensation on the replica supply
XCR  rsup vss cap_cmim w=25u l=25u
.ends frost_igen
