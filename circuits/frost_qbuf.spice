* ----------------------------------------------------------------------------
* frost_qbuf.spice : class-AB unity buffer, VQM to VQ
* ----------------------------------------------------------------------------
* Folded-cascode first stage with an NMOS input pair and a floating class-AB
* control, so the output PMOS gate can swing low enough for 0.3 V of headroom.

.subckt frost_qbuf vin vout qsense vdda vss

* ============================================================================
* Bias
* ============================================================================
* reference, about 20 uA
XRREF vdda nb   vss  rppd         w=0.5u l=36u b=5
XMNB  nb   nb   vss  vss  sg13_hv_nmos w=2u  l=2u    ng=1

* sinks: tail 40 uA, branch sinks 40 uA, bias legs 20 uA, long for matching
XMNT  tail nb   vss  vss  sg13_hv_nmos w=4u  l=2u    ng=2
XMN9  fle  nb   vss  vss  sg13_hv_nmos w=8u  l=4u    ng=4
XMN10 ng   nb   vss  vss  sg13_hv_nmos w=8u  l=4u    ng=4
XMNS  vbp  nb   vss  vss  sg13_hv_nmos w=2u  l=2u    ng=1
XMNP  pb   nb   vss  vss  sg13_hv_nmos w=2u  l=2u    ng=1

* pb sits about 1.4 V below vdda, so it also serves as the cascode gate
XMPB  pb   pb   vdda vdda sg13_hv_pmos w=4u  l=2u    ng=1
XMPS  vbn  pb   vdda vdda sg13_hv_pmos w=4u  l=2u    ng=1

* class-AB stacks: 0.2 to 0.4 mA in each output device with no load
XMPB1 vp1  vp1  vdda vdda sg13_hv_pmos w=12u l=0.45u ng=2
XMPB2 vbp  vbp  vp1  vdda sg13_hv_pmos w=6u  l=0.45u ng=1
XMNB1 vn1  vn1  vss  vss  sg13_hv_nmos w=2u  l=0.45u ng=1
XMNB2 vbn  vbn  vn1  vss  sg13_hv_nmos w=2u  l=0.45u ng=1

* ============================================================================
* First stage
* ============================================================================
* input pair, 20 uA each, gates only on vin and qsense. The pair, the
* folding sources and XMN9, XMN10 are long for matching, because VQ's
* offset from VQM moves the replica's cmr (design notes 4.2).
XM1   fa   qsense tail vss sg13_hv_nmos w=16u l=2u    ng=4
XM2   fb   vin    tail vss sg13_hv_nmos w=16u l=2u    ng=4

* folding sources, 60 uA each, wide for low saturation voltage
XMP3  fa   fl   vdda vdda sg13_hv_pmos w=48u l=2u    ng=8
XMP4  fb   fl   vdda vdda sg13_hv_pmos w=48u l=2u    ng=8

* cascodes, keep fa and fb equal while g swings
XMP5  fl   pb   fa   vdda sg13_hv_pmos w=12u l=0.45u ng=2
XMP6  g    pb   fb   vdda sg13_hv_pmos w=12u l=0.45u ng=2

* floating class-AB control, 20 uA each
XMABP ng   vbp  g    vdda sg13_hv_pmos w=6u  l=0.45u ng=1
XMABN g    vbn  ng   vss  sg13_hv_nmos w=2u  l=0.45u ng=1

* replica in the diode branch: puts XMN9 at the drain voltage of XMN10, for low offset
XMFP  fle  vbp  fl   vdda sg13_hv_pmos w=6u  l=0.45u ng=1
XMFN  fl   vbn  fle  vss  sg13_hv_nmos w=2u  l=0.45u ng=1

* ============================================================================
* Output stage
* ============================================================================
* PMOS sources 4.5 mA with 0.3 V across it at 3.0 V, slow, 0 C
XMPO  vout g    vdda vdda sg13_hv_pmos w=240u l=0.45u ng=24
* NMOS sink, about 0.1 mA under load and more when vout must fall
XMNO  vout ng   vss  vss  sg13_hv_nmos w=20u  l=0.45u ng=4
.ends frost_qbuf
