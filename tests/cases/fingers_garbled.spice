* fingers, a MOS with three nodes
.subckt pair a b g1 g2 vdd vss
X1 a g1 b vss sg13_lv_nmos ad=0.5p pd=3u as=0.9p ps=5u w=2u l=0.13u pre_layout=0
C1 a vss 1.5e-15
X2 b g1 a vss sg13_lv_nmos ad=0.7p pd=4u as=0.4p ps=2.5u w=2u l=0.13u pre_layout=0
X3 a g1 b vss sg13_lv_nmos ad=0.5p pd=3u as=0.9p ps=5u w=4u l=0.13u ng=2 pre_layout=0
X4 a g2 b sg13_lv_nmos ad=0.5p pd=3u as=0.9p ps=5u w=2u l=0.13u pre_layout=0
X5 a g1 b vss sg13_lv_nmos ad=0.5p pd=3u as=0.9p ps=5u w=2u l=0.5u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X7 vss vss vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X8 b g2 vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X9 a b cap_cmim l=4.68u w=4.68u
X10 vdd g2 b vdd sg13_hv_pmos ad=0.17p pd=1.34u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Rfloat0 g2 0 1e15
Cw0 a b 2.3831e-14
.ends pair
