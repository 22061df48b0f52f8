* ----------------------------------------------------------------------------
* frost_vco.spice : master two-integrator VCO with slicer and kick
* ----------------------------------------------------------------------------

.subckt frost_vco vf vqm kick vco_clk seg vddl vss

* integrators
XGA xp xn yp yn vf vqm vss frost_gm
XGB yp yn xn xp vf vqm vss frost_gm

* integrating capacitors: 0.80 pF a node in all, less the cell parasitics (about 0.10 pF)
XCXP xp vss cap_cmim w=17.57u l=17.57u                 $ 466 fF fixed, 22 fF off for drawn wiring beyond 8 fF
XCXN xn vss cap_cmim w=17.64u l=17.64u                 $ 470 fF fixed, 19 fF off; the kick wire loads xp only
XCYP yp vss cap_cmim w=18.64u l=18.64u                 $ 524 fF fixed, 27 fF off
XCYN yn vss cap_cmim w=18.67u l=18.67u                 $ 526 fF fixed, 26 fF off

* range segments, 18.15% of each node, switched as the ladder's
XSXP xp bxp cap_cmim w=9.79u l=9.79u                   $ 145 fF segment
XSXN xn bxn cap_cmim w=9.79u l=9.79u                   $ as XSXP
XSYP yp byp cap_cmim w=9.79u l=9.79u                   $ as XSXP
XSYN yn byn cap_cmim w=9.79u l=9.79u                   $ as XSXP
XMXP bxp seg vss vss sg13_hv_nmos w=24u l=0.45u ng=4   $ 80 ohm at ss, 100 C, 0.2% of gm at 200 MHz
XMXN bxn seg vss vss sg13_hv_nmos w=24u l=0.45u ng=4   $ as XMXP
XMYP byp seg vss vss sg13_hv_nmos w=24u l=0.45u ng=4   $ as XMXP
XMYN byn seg vss vss sg13_hv_nmos w=24u l=0.45u ng=4   $ as XMXP
XBXP bxp seg vf  vf  sg13_hv_pmos w=0.45u l=20u        $ plate bias when out, about 0.7 Mohm
XBXN bxn seg vf  vf  sg13_hv_pmos w=0.45u l=20u        $ as XBXP
XBYP byp seg vf  vf  sg13_hv_pmos w=0.45u l=20u        $ as XBXP
XBYN byn seg vf  vf  sg13_hv_pmos w=0.45u l=20u        $ as XBXP

* VF decoupling at the master. The master's supply current closes here and
* not through the VF wiring that the slave cell shares.
XCF1 vf vss cap_cmim w=17.9u l=17.9u                   $ 484 fF, the capacitor row's free length in three plates no taller than XCYN
XCF2 vf vss cap_cmim w=17.9u l=17.9u                   $ as XCF1
XCF3 vf vss cap_cmim w=17.9u l=17.9u                   $ as XCF1

* kick: a few uA pull xp off balance, so a noiseless start is not left to
* round-off. It is kept weak because every trial of the search kicks, and a
* stronger pull stopped the running VCO for 50 ns after each kick.
XMK xp kick vss vss sg13_hv_nmos w=0.5u l=2u ng=1

* Q supply decoupling with series damping resistor for the amplitude loop. It
* returns to vf, not to ground, so that vqm follows the search's steps of vf;
* otherwise an upward step leaves the VCO damped and it dies within the window.
* At the master's frequency XRQ (3.6 kohm) hides XCQ (330 ohm at 200 MHz), so
* the pair need not sit beside the Q inverters.
XCQ  vqm qdamp cap_cmim w=40u l=40u
XRQ  qdamp vf vss rppd w=1u l=14u b=0

* slicer: AC-coupled self-biased LV inverter, a second equal inverter for
* gain, then a skewed inverter whose trip point sits below the others', so the
* output rests high with no oscillation. Two stages of gain before the skew
* keep a 0.4 Vpp VCO toggling it at vddl = 1.08 V, slow and cold.
XCS   xp sin cap_cmim w=6u l=6u
XRS   sin smid vss rppd w=0.5u l=97u b=15
XMS1N smid sin vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XMS1P smid sin vddl vddl sg13_lv_pmos w=2u   l=0.13u ng=1
XMS2N sgain smid vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XMS2P sgain smid vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
XMS3N sout sgain vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1
XMS3P sout sgain vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS4N vco_clk sout vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XMS4P vco_clk sout vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1

* equal dummy load on xn
XCD   xn dn cap_cmim w=6u l=6u
XRD   dn dmid vss rppd w=0.5u l=97u b=15
XMD1N dmid dn vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
XMD1P dmid dn vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
.ends frost_vco
