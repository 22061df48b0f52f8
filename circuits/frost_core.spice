* ----------------------------------------------------------------------------
* frost_core.spice : master VCO, current generator, one slave cell
* ----------------------------------------------------------------------------

.include frost_vco.spice
.include frost_igen.spice

.subckt frost_core vf vqm vq kick vco_clk rsup rsense rdrive rgate sinp sinn soutp soutn seg vb vdda vddl vss
XVCO vf vqm kick vco_clk seg vddl vss frost_vco
XGEN vqm vq vf kick rsup rsense rdrive rgate vb vdda vss frost_igen
XGM  sinp sinn soutp soutn vf vq vss frost_gm
.ends frost_core
