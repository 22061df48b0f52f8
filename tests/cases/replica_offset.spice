* replica_offset.spice : Vd string of a flat core, rppd as a plain resistor
.subckt rppd a b bn l=1u w=1u b=0
R1 a b {1k * l / w}
.ends rppd

.subckt other_cell other_cmr other_rhi vss
XR other_cmr other_rhi vss rppd l=40u w=1u b=0
.ends other_cell

.subckt frost_core top vss
RTOP top xgen_rhi 10k
X17 xgen_cmr xgen_rhi vss rppd l=40u w=1u b=0
R9 xgen_cmr vss 1k
X36 xgen_rlo xgen_cmr vss rppd l=40u w=1u b=0
RBOT xgen_rlo vss 10k
.ends frost_core
