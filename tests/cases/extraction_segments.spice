* klavo_segments, extracted by Magic
.subckt klavo_segments a b c p g vss
X0 a j1 vss rppd l=34u w=0.5u b=0
X1 j2 j1 vss rppd l=34u w=0.5u b=0
X2 j2 b vss rppd l=34u w=0.5u b=0
X3 c p vss rppd l=34u w=0.5u b=0
X4 p vss vss rppd l=34u w=0.5u b=0
X5 a g vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=3u pre_layout=0
Cw0 j1 c 3e-15
Cw1 j2 j1 1e-15
Cw2 a b 0.5e-15
Rfloat0 f 0 1e15
Cw3 f j2 1.5e-15
.ends klavo_segments
