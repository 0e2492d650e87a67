* klavo_core, extracted (test excerpt with two floating gates)
.subckt klavo_core inp inn ap an bp bn vbn vbp vprn vprp settle vdd vss
X0 vdd xgm1_x1_gp an vdd sg13_lv_pmos w=1.875u l=1u
X1 an vss cap_cmim l=12.9u w=12.9u
Cw0 an ap 10f
Cw1 ap vss 100f
Cw2 an vss 120f
Cw3 ap bp 4f
Cw4 bp vss 200f
Cw5 bn vss 0.22p
Cw6 xgm1_x1_gn vss 12f
Cw7 xgm1_x1_gp ap 1.6e-14
.ends klavo_core
.subckt klavo_gm inp inn outp outn vbn vbp vprn vprp settle vdd vss
C9 outp vss 1p
.ends klavo_gm
