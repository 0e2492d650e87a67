* klavo_bias: diode-connected replica inverter and the pseudo-resistor gate lines
.subckt klavo_bias itune ipr vbn vbp vprn vprp vdd vss

* replica inverter, one unit of the transconductor inverters: 1.25 uA at the
* 1 MHz setting, 0.83 uA/um, gm/ID 14 (NMOS, L 3 um) and 12 (PMOS, L 1 um), typ
XMNR itune itune vss vss sg13_lv_nmos w=1.5u l=3u
* 10 kOhm into the 12 pF of the vbn line, so DAC glitches reach the gates filtered
XRVN itune vbn vss rppd w=0.5u l=19u
XMPR vbp vbp vdd vdd sg13_lv_pmos w=1.5u l=1u
* 0.23 unit: the CMFB pair sinks the rest, about 40 % of its tail, from vbp,
* so that the PMOS diode carries the cells' NMOS current
XMNM vbp vbn vss vss sg13_lv_nmos w=0.35u l=3u

* ipr mirrors, 6:1 down to about 10 nA for the replicas; L 4 um, weak
* inversion (gm/ID above the tables' 20 at 0.02 uA/um)
XMI0 ipr ipr vss vss sg13_lv_nmos w=3u l=4u
XMI1 vprp ipr vss vss sg13_lv_nmos w=0.5u l=4u
XMI2 vbn ipr vss vss sg13_lv_nmos w=0.5u l=4u
XMI3 ipr_p ipr vss vss sg13_lv_nmos w=0.5u l=4u
XMP0 ipr_p ipr_p vdd vdd sg13_lv_pmos w=1u l=4u
XMP1 vprn ipr_p vdd vdd sg13_lv_pmos w=1u l=4u
XMP2 vbp ipr_p vdd vdd sg13_lv_pmos w=1u l=4u

* pseudo-resistor replicas, 200 fingers of the pseudo-resistor device each.
* XMI2 takes the NMOS replica's current back out of vbn and XMP2 puts the
* PMOS replica's current back into vbp, so the diodes carry itune alone.
XRNR vprn vprn vbn vss sg13_lv_nmos w=60u l=36u ng=200
XRPR vprp vprp vbp vbp sg13_lv_pmos w=60u l=36u ng=200

.ends klavo_bias
