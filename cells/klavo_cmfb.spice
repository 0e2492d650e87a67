* klavo_cmfb: resistive common-mode sense and correction into the vbp diode
.subckt klavo_cmfb ap an bp bn vbn vbp vdd vss

* sense resistors, conductance in proportion to the cells on each node
* (A three, B one): 35 kOhm and 104 kOhm, 0.12 g a cell at the 1 MHz setting.
* They are also each node's DC path. Drawn as 34 um segments, 2 for A, 6 for B.
XRA1 ap vsense vss rppd w=0.5u l=68u
XRA2 an vsense vss rppd w=0.5u l=68u
XRB1 bp vsense vss rppd w=0.5u l=204u
XRB2 bn vsense vss rppd w=0.5u l=204u

* mid-supply reference, 2.4 uA
XRD1 vdd vref vss rppd w=0.5u l=476u
XRD2 vref vss vss rppd w=0.5u l=476u

* tail of twice itune from vbn, so the correction range scales with the
* code (0.83 uA/um at L 3 um, gm/ID 14 in the typ table)
XMT tail vbn vss vss sg13_lv_nmos w=3u l=3u
* pair in weak inversion (about 0.13 uA/um at L 1 um, gm/ID above 20 in the
* typ table), so it keeps its gain at 0.54 V and -20 C
XM1 vdd vsense tail vss sg13_lv_nmos w=10u l=1u ng=2
* a rising common mode steers current away from vbp, so vbp rises and the
* PMOS devices of every cell weaken
XM2 vbp vref tail vss sg13_lv_nmos w=10u l=1u ng=2
.ends klavo_cmfb
