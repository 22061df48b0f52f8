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

* C1 = 1.4401 units, less four cell outputs and two inputs
XC1P v1p vss cap_cmim w=22.74u l=22.74u
XC1N v1n vss cap_cmim w=22.74u l=22.74u

* L2 = 1.3111 units, less two outputs and two inputs
XC2P v2p vss cap_cmim w=23.34u l=23.34u
XC2N v2n vss cap_cmim w=23.34u l=23.34u

* C3 = 1.4401 units, less two outputs, two inputs and the 250 fF ADC load
XC3P outp vss cap_cmim w=21.02u l=21.02u
XC3N outn vss cap_cmim w=21.02u l=21.02u

* bridging capacitor across L2, sets the zero at 2.40 fc
XCBP v1p outp cap_cmim w=8.29u l=8.29u
XCBN v1n outn cap_cmim w=8.29u l=8.29u

* node wiring
XW1P v1p  vss cparasitic c=10f
XW1N v1n  vss cparasitic c=10f
XW2P v2p  vss cparasitic c=10f
XW2N v2n  vss cparasitic c=10f
XW3P outp vss cparasitic c=10f
XW3N outn vss cparasitic c=10f

* supply distribution
XWF vf vss cparasitic c=200f
XWQ vq vss cparasitic c=200f
.ends frost_ladder
