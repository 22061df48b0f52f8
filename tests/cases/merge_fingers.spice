* merge_fingers.spice : a flat netlist written here in the form that Magic extracts
.subckt pair a b g vss
X0 a g vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.45u pre_layout=0
X1 vss g a vss sg13_hv_nmos ad=0.7p pd=4u as=0.5p ps=3u w=2u l=0.45u pre_layout=0
X2 a g vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=3u l=0.45u pre_layout=0
X3 b g vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.45u pre_layout=0
X4 a g vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=1u pre_layout=0
X5 a b vss rppd l=10u w=1u b=0
X6 a g vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.45u pre_layout=0
Cw0 a b 1.5e-16
.ends pair
