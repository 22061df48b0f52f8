* ----------------------------------------------------------------------------
* frost_gm.spice : unit inverter transconductor, about 1 mS
* ----------------------------------------------------------------------------
* Inv1, Inv2, Inv4, Inv5 run from vf; the cross-coupled Inv3, Inv6 from vq.
* PMOS wells sit on their own supply.

* ============================================================================
* Unit inverters
* ============================================================================
* Every copy of these sizes, in the core and at the top level, is placed from
* here, and the core layout reads them from this file.
.subckt frost_inv in out vdd vss
XN out in vss vss sg13_hv_nmos w=4u  l=0.45u ng=2   $ 1 mS at vf = 2.2 V
XP out in vdd vdd sg13_hv_pmos w=12u l=0.45u ng=4   $ trip point near vf/2
.ends frost_inv

* Q inverter, 12% wider than the main one, so the lossless point sits 20 to
* 60 mV below vf and a kick that returns vq to vf leaves the VCO growing.
.subckt frost_inv_q in out vdd vss
XN out in vss vss sg13_hv_nmos w=4.48u  l=0.45u ng=2   $ 1.12 times the main NMOS
XP out in vdd vdd sg13_hv_pmos w=13.44u l=0.45u ng=4   $ 1.12 times the main PMOS
.ends frost_inv_q

* ============================================================================
* Transconductor
* ============================================================================
.subckt frost_gm inp inn outp outn vf vq vss

* input inverters
XI1 inp  outn vf vss frost_inv
XI2 inn  outp vf vss frost_inv

* diode loads, equal to the input inverters so common mode sits at their trip point
XI4 outp outp vf vss frost_inv
XI5 outn outn vf vss frost_inv

* negative conductance
XI3 outp outn vq vss frost_inv_q
XI6 outn outp vq vss frost_inv_q
.ends frost_gm
