* ----------------------------------------------------------------------------
* frost_igen.spice : replica current generator, 1:1 into the VCO Q supply
* ----------------------------------------------------------------------------

.subckt frost_igen vqm vq vf kick rsup rsense rdrive rgate vb vdda vss

* ============================================================================
* Common-mode reference
* ============================================================================
* a VCO node at rest (two main inverters and one Q inverter), four times over,
* twice the replica's area of a VCO node for matching
XMC1  cmr cmr vf vss frost_inv
XMC2  cmr cmr vf vss frost_inv
XMC3  cmr cmr vq vss frost_inv_q
XMC4  cmr cmr vf vss frost_inv
XMC5  cmr cmr vf vss frost_inv
XMC6  cmr cmr vq vss frost_inv_q
XMC7  cmr cmr vf vss frost_inv
XMC8  cmr cmr vf vss frost_inv
XMC9  cmr cmr vq vss frost_inv_q
XMC10 cmr cmr vf vss frost_inv
XMC11 cmr cmr vf vss frost_inv
XMC12 cmr cmr vq vss frost_inv_q

* ============================================================================
* Vd from vb
* ============================================================================
* bias, about 7 uA
XRB   vdda bias vss rppd w=0.5u l=60u b=10
XMB   bias bias vss vss sg13_hv_nmos w=2u l=2u ng=1

* vr is held at vb, so Rref carries vb / Rref, about 10 uA
XMVT  vtail bias vss  vss  sg13_hv_nmos w=1u l=2u ng=1   $ about 2 uA
XMV1  vdio  vb   vtail vss sg13_hv_nmos w=4u l=2u ng=1
XMV2  vg    vr   vtail vss sg13_hv_nmos w=4u l=2u ng=1
XMV3  vdio  vdio vdda vdda sg13_hv_pmos w=2u l=2u ng=1
XMV4  vg    vdio vdda vdda sg13_hv_pmos w=2u l=2u ng=1
XMVF  pd    vg   vr   vss  sg13_hv_nmos w=4u l=1u ng=1   $ follower keeps the loop one-pole
XRREF vr    vss  vss  rppd w=1u l=40u b=10        $ eleven units of Rd, Vd = 105 mV
XCV   vg    vss  cap_cmim w=10u l=10u           $ dominant pole

* the same current around cmr. Each half of the string is one unit of Rref,
* and a difference of the two copies flows into cmr, a few hundred ohms.
XMIR  pd  pd  vdda vdda sg13_hv_pmos w=8u l=8u ng=2    $ long, 0.8 V overdrive, for matching
XMIH  rhi pd  vdda vdda sg13_hv_pmos w=8u l=8u ng=2
XMIS  nd  pd  vdda vdda sg13_hv_pmos w=8u l=8u ng=2
XMND  nd  nd  vss  vss  sg13_hv_nmos w=4u l=16u ng=1   $ long, 0.6 V overdrive, for matching
XMIL  rlo nd  vss  vss  sg13_hv_nmos w=4u l=16u ng=1
XRDH  rhi cmr vss rppd w=1u l=40u b=0
XRDL  cmr rlo vss rppd w=1u l=40u b=0

* ============================================================================
* Replica
* ============================================================================
* four copies of Inv3, each split in halves at +Vd and -Vd, so the extra
* current is the curvature term alone, as in the VCO. Four rather than two
* halve the replica's share of the offset budget.
XMRNH1 rout rhi vss  vss  sg13_hv_nmos w=2.24u l=0.45u ng=1
XMRPH1 rout rhi rsup rsup sg13_hv_pmos w=6.72u l=0.45u ng=2
XMRNL1 rout rlo vss  vss  sg13_hv_nmos w=2.24u l=0.45u ng=1
XMRPL1 rout rlo rsup rsup sg13_hv_pmos w=6.72u l=0.45u ng=2
XMRNH2 rout rhi vss  vss  sg13_hv_nmos w=2.24u l=0.45u ng=1
XMRPH2 rout rhi rsup rsup sg13_hv_pmos w=6.72u l=0.45u ng=2
XMRNL2 rout rlo vss  vss  sg13_hv_nmos w=2.24u l=0.45u ng=1
XMRPL2 rout rlo rsup rsup sg13_hv_pmos w=6.72u l=0.45u ng=2
XMRNH3 rout rhi vss  vss  sg13_hv_nmos w=2.24u l=0.45u ng=1
XMRPH3 rout rhi rsup rsup sg13_hv_pmos w=6.72u l=0.45u ng=2
XMRNL3 rout rlo vss  vss  sg13_hv_nmos w=2.24u l=0.45u ng=1
XMRPL3 rout rlo rsup rsup sg13_hv_pmos w=6.72u l=0.45u ng=2
XMRNH4 rout rhi vss  vss  sg13_hv_nmos w=2.24u l=0.45u ng=1
XMRPH4 rout rhi rsup rsup sg13_hv_pmos w=6.72u l=0.45u ng=2
XMRNL4 rout rlo vss  vss  sg13_hv_nmos w=2.24u l=0.45u ng=1
XMRPL4 rout rlo rsup rsup sg13_hv_pmos w=6.72u l=0.45u ng=2

* replica output held like a VCO node, four times over
XMH1  rout rout vf vss frost_inv
XMH2  rout rout vf vss frost_inv
XMH3  rout rout vq vss frost_inv_q
XMH4  rout rout vf vss frost_inv
XMH5  rout rout vf vss frost_inv
XMH6  rout rout vq vss frost_inv_q
XMH7  rout rout vf vss frost_inv
XMH8  rout rout vf vss frost_inv
XMH9  rout rout vq vss frost_inv_q
XMH10 rout rout vf vss frost_inv
XMH11 rout rout vf vss frost_inv
XMH12 rout rout vq vss frost_inv_q

* ============================================================================
* Regulator and mirror
* ============================================================================
* four pass devices for the replica's four copies and four mirror devices for
* the VCO's four Q inverters, long and drain-matched
XMP0A rsup rgate vdda vdda sg13_hv_pmos w=80u l=1u ng=8
XMP0B rsup rgate vdda vdda sg13_hv_pmos w=80u l=1u ng=8
XMP0C rsup rgate vdda vdda sg13_hv_pmos w=80u l=1u ng=8
XMP0D rsup rgate vdda vdda sg13_hv_pmos w=80u l=1u ng=8
XMP1  vqm  rgate vdda vdda sg13_hv_pmos w=80u l=1u ng=8
XMP2  vqm  rgate vdda vdda sg13_hv_pmos w=80u l=1u ng=8
XMP3  vqm  rgate vdda vdda sg13_hv_pmos w=80u l=1u ng=8
XMP4  vqm  rgate vdda vdda sg13_hv_pmos w=80u l=1u ng=8

* NMOS pair, rdrive rises when rsense is above vqm. It senses vqm itself,
* not the Q buffer's copy, to keep that buffer's offset out of the loop.
* The pair and its load are large because their offset enters one for one.
XMA1  da     rsense tail vss  sg13_hv_nmos w=128u l=4u ng=16   $ 0.56 mS, four times the area of the first pair
XMA2  rdrive vqm    tail vss  sg13_hv_nmos w=128u l=4u ng=16
XMA3  da     da     vdda vdda sg13_hv_pmos w=64u  l=4u ng=8
XMA4  rdrive da     vdda vdda sg13_hv_pmos w=64u  l=4u ng=8
XMAT  tail   bias   vss  vss  sg13_hv_nmos w=40u  l=2u ng=8    $ about 130 uA, the output's limit

* proportional path: rdrive moves with the error at once through XRZ (gain
* 0.56 mS x 2.5 kohm = 1.4, which multiplies the VCO's own damping by about
* 3.4 at codes 0 and 63) and integrates on XCI. Its pole with the pass
* gates (2.1 to 2.4 pF) sits at 26 to 30 MHz. The integrator, 0.56 mS into
* 7.2 pF, is as fast as before the path, because start-up waits on it after
* the kick (design notes, sections 1.40 and 4.3).
XRZ   rdrive zi  vss rppd w=1u l=10.3u b=0                    $ 2.5 kohm
XCI   zi     vdda cap_cmim w=57.7u l=57.7u                    $ 5 pF, to vdda like the pass devices' sources

* loop compensation on the replica supply
XCR   rsup vss cap_cmim w=35.36u l=35.36u   $ twice the first, as the replica doubled

* ============================================================================
* Start-up
* ============================================================================
* kick: resets vqm to vf for two clocks. With no oscillation the supply always
* exceeds the resting draw, so a resting VCO leaves vqm near the rail, where
* it would start into its large-amplitude state and recover slowly.
XRKU  vdda   kickhv vss rppd w=0.5u l=60u b=10
XMKN  kickhv kick   vss vss sg13_hv_nmos w=1u  l=0.45u ng=1
XMKS  vqm    kickhv vf  vdda sg13_hv_pmos w=10u l=0.45u ng=2

* trickle: with no current the replica and the mirror rest off, so about
* 1 uA lifts vqm out of that state
XRSU  vdda vqm vss rppd w=0.5u l=97u b=15

* the same trickle into rsup, so that the 1:1 mirror gives the trickle back
* and the Q supply's current is not raised by it
XRSR  vdda rsup vss rppd w=0.5u l=97u b=15
.ends frost_igen
