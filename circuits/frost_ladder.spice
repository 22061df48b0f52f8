* ----------------------------------------------------------------------------
* frost_ladder.spice : slave elliptic ladder, seven unit cells
* ----------------------------------------------------------------------------
* The load termination cell sits in frost_core beside the master and is tied
* to outp and outn at the top level.

.subckt frost_ladder inp inn outp outn vf vq seg vss

* input, two cells in parallel for 0 dB at DC
XIN1 inp inn v1p v1n vf vq vss frost_gm
XIN2 inp inn v1p v1n vf vq vss frost_gm

* source termination
XRS  v1n v1p v1p v1n vf vq vss frost_gm

* gyrator for L2
XGC  v2n v2p v1p v1n vf vq vss frost_gm
XGA  v1p v1n v2p v2n vf vq vss frost_gm
XGB  outn outp v2p v2n vf vq vss frost_gm
XGD  v2p v2n outp outn vf vq vss frost_gm

* Every node carries a segment of 18.55% of its capacitance, bottom plate to
* ground through an hv NMOS while seg is high. With seg low the switch opens,
* a long PMOS lifts the floating plate to vf so that the switch junction stays
* reverse-biased under the swing, and the filter runs about 18% faster. The
* fixed parts are the old capacitors less their segments.

* C1 = 1.4401 units, less four cell outputs and two inputs
XC1P  v1p vss cap_cmim w=19.37u l=19.37u                  $ 566 fF fixed
XC1N  v1n vss cap_cmim w=19.37u l=19.37u                  $ as XC1P
XS1P  v1p b1p cap_cmim w=11.88u l=11.88u                  $ 214 fF segment
XS1N  v1n b1n cap_cmim w=11.88u l=11.88u                  $ as XS1P
XM1P  b1p seg vss vss sg13_hv_nmos w=36u l=0.45u ng=4     $ 60 ohm at ss, 100 C, R*C as the master's
XM1N  b1n seg vss vss sg13_hv_nmos w=36u l=0.45u ng=4     $ as XM1P
XB1P  b1p seg vf  vf  sg13_hv_pmos w=0.45u l=20u          $ plate bias when out, about 0.7 Mohm
XB1N  b1n seg vf  vf  sg13_hv_pmos w=0.45u l=20u          $ as XB1P

* L2 = 1.3111 units, less two outputs and two inputs
XC2P  v2p vss cap_cmim w=20.38u l=20.38u                  $ 626 fF fixed
XC2N  v2n vss cap_cmim w=20.38u l=20.38u                  $ as XC2P
XS2P  v2p b2p cap_cmim w=11.34u l=11.34u                  $ 195 fF segment
XS2N  v2n b2n cap_cmim w=11.34u l=11.34u                  $ as XS2P
XM2P  b2p seg vss vss sg13_hv_nmos w=32u l=0.45u ng=4     $ width in proportion to the segment
XM2N  b2n seg vss vss sg13_hv_nmos w=32u l=0.45u ng=4     $ as XM2P
XB2P  b2p seg vf  vf  sg13_hv_pmos w=0.45u l=20u          $ plate bias when out
XB2N  b2n seg vf  vf  sg13_hv_pmos w=0.45u l=20u          $ as XB2P

* C3 = 1.4401 units, less two outputs, two inputs and the 250 fF ADC load.
* The ADC load is fixed, so the on-chip part takes the whole node's segment.
XC3P  outp vss cap_cmim w=17.32u l=17.32u                 $ 453 fF fixed
XC3N  outn vss cap_cmim w=17.32u l=17.32u                 $ as XC3P
XS3P  outp b3p cap_cmim w=11.88u l=11.88u                 $ 214 fF segment
XS3N  outn b3n cap_cmim w=11.88u l=11.88u                 $ as XS3P
XM3P  b3p seg vss vss sg13_hv_nmos w=36u l=0.45u ng=4     $ as XM1P
XM3N  b3n seg vss vss sg13_hv_nmos w=36u l=0.45u ng=4     $ as XM1P
XB3P  b3p seg vf  vf  sg13_hv_pmos w=0.45u l=20u          $ plate bias when out
XB3N  b3n seg vf  vf  sg13_hv_pmos w=0.45u l=20u          $ as XB3P

* bridging capacitor across L2, sets the zero at 2.40 fc. Its segment is in
* series with the switch, whose source sits at the output common mode. The
* segment is only 11.8% of C2, which keeps the zero at the same multiple of
* the cutoff in both states.
XCBP  v1p outp cap_cmim w=7.78u l=7.78u                   $ 92 fF fixed
XCBN  v1n outn cap_cmim w=7.78u l=7.78u                   $ as XCBP
XSBP  v1p bbp  cap_cmim w=2.83u l=2.83u                   $ 12.5 fF segment
XSBN  v1n bbn  cap_cmim w=2.83u l=2.83u                   $ as XSBP
XMBP  bbp seg outp vss sg13_hv_nmos w=3u l=0.45u ng=1     $ about 0.7 kohm at tt (2.25 V of drive), 9 ps with its segment
XMBN  bbn seg outn vss sg13_hv_nmos w=3u l=0.45u ng=1     $ as XMBP
XBBP  bbp seg vf  vf  sg13_hv_pmos w=0.45u l=20u          $ plate bias when out
XBBN  bbn seg vf  vf  sg13_hv_pmos w=0.45u l=20u          $ as XBBP

* node wiring, 10 fF a node and 8 fF for each cell output on it, since the
* drawn unit cell carries no wire load of its own
XW1P v1p  vss cparasitic c=42f   $ four outputs
XW1N v1n  vss cparasitic c=42f
XW2P v2p  vss cparasitic c=26f   $ two outputs
XW2N v2n  vss cparasitic c=26f
XW3P outp vss cparasitic c=18f   $ XGD; the core's cell brings its own
XW3N outn vss cparasitic c=18f

* segment bottom plates, about the 13 to 16 fF that the drawn master's carry,
* which count only while the segments are out
XWB1P b1p vss cparasitic c=15f
XWB1N b1n vss cparasitic c=15f
XWB2P b2p vss cparasitic c=15f
XWB2N b2n vss cparasitic c=15f
XWB3P b3p vss cparasitic c=15f
XWB3N b3n vss cparasitic c=15f

* supply distribution
XWF vf vss cparasitic c=200f
XWQ vq vss cparasitic c=200f
.ends frost_ladder
