* ----------------------------------------------------------------------------
* frost_gm.spice : unit inverter transconductor, about 1 mS
* ----------------------------------------------------------------------------
* Inv1, Inv2, Inv4, Inv5 run from vf; the cross-coupled Inv3, Inv6 from vq.
* PMOS wells sit on their own supply.

.subckt frost_gm inp inn outp outn vf vq vss

* input inverters: 1 mS at vf = 2.2 V, trip point near vf/2
XMN1 outn inp vss vss sg13_hv_nmos w=4u  l=0.45u ng=2
XMP1 outn inp vf  vf  sg13_hv_pmos w=12u l=0.45u ng=4
XMN2 outp inn vss vss sg13_hv_nmos w=4u  l=0.45u ng=2
XMP2 outp inn vf  vf  sg13_hv_pmos w=12u l=0.45u ng=4

* diode loads, equal to the input inverters so common mode sits at their trip point
XMN4 outp outp vss vss sg13_hv_nmos w=4u  l=0.45u ng=2
XMP4 outp outp vf  vf  sg13_hv_pmos w=12u l=0.45u ng=4
XMN5 outn outn vss vss sg13_hv_nmos w=4u  l=0.45u ng=2
XMP5 outn outn vf  vf  sg13_hv_pmos w=12u l=0.45u ng=4

* negative conductance, 12% wider than Inv4, so the lossless point sits 20 to
* 60 mV below vf and a kick that returns vq to vf leaves the VCO growing
XMN3 outn outp vss vss sg13_hv_nmos w=4.48u l=0.45u ng=2
XMP3 outn outp vq  vq  sg13_hv_pmos w=13.44u l=0.45u ng=4
XMN6 outp outn vss vss sg13_hv_nmos w=4.48u l=0.45u ng=2
XMP6 outp outn vq  vq  sg13_hv_pmos w=13.44u l=0.45u ng=4
.ends frost_gm
