* klavo_case, extracted by Magic
.subckt klavo_case a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=1u l=3u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.2p ps=2u w=1u l=3u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=3u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=3u pre_layout=0
X4 a a vdd vdd sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=10u pre_layout=0
X5 a vss cap_cmim l=12.9u w=12.9u
Cw0 a b 1.5e-15
.ends klavo_case
