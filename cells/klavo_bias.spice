* klavo_bias: diode-connected replica inverter and the pseudo-resistor gate lines
.subckt klavo_bias itune ipr vbn vbp vprn vprp vprnc vprpc vdd vss

* replica inverter, one unit of the transconductor inverters: 1.25 uA at the
* 1 MHz setting, 0.83 uA/um, gm/ID 14 (NMOS, L 3 um) and 12 (PMOS, L 1 um), typ
XMNR itune itune vss vss sg13_lv_nmos w=1.5u l=3u
* 10 kOhm into the 12 pF of the vbn line, so DAC glitches reach the gates filtered
XRVN itune vbn vss rppd w=0.5u l=19u
XMPR vbp vbp vdd vdd sg13_lv_pmos w=1.5u l=1u
* 0.23 unit: the CMFB pair sinks the rest, about 40 % of its tail, from vbp,
* so that the PMOS diode carries the cells' NMOS current
XMNM vbp vbn vss vss sg13_lv_nmos w=0.35u l=3u

* ipr mirrors, 12:1 down to about 5 nA for each replica. The NMOS devices
* are 0.3 um fingers 60 um long, because at L 4 um their current rose by half
* from 0.1 to 1 V of VDS, which unbalanced each complementary pair.
XMI0 ipr ipr vss vss sg13_lv_nmos w=3.6u l=60u ng=12
XMI1 vprp_c ipr vss vss sg13_lv_nmos w=0.3u l=60u
XMI2 vprnc ipr vss vss sg13_lv_nmos w=0.3u l=60u
XMI3 ipr_c ipr vss vss sg13_lv_nmos w=0.3u l=60u
XMI4 vprn ipr vss vss sg13_lv_nmos w=0.3u l=60u
* cascodes from the mirror's own gate: they hold XMI3 and XMI1 near the 0.1
* to 0.2 V that the sink on vprnc sees, so the sourced and sunk halves of
* each pair match
XMC ipr_p ipr ipr_c vss sg13_lv_nmos w=4u l=1u
XMC1 vprp ipr vprp_c vss sg13_lv_nmos w=4u l=1u
XMP0 ipr_p ipr_p vdd vdd sg13_lv_pmos w=1u l=4u
* 0.85 and 1.2 trim the sourced halves against the rectify bench's residue
* at the five corners (NMOS gates rose, PMOS gates fell with 1 and 1)
XMP1 vprn_d ipr_p vdd vdd sg13_lv_pmos w=0.85u l=4u
XMP2 vprpc ipr_p vdd vdd sg13_lv_pmos w=1.2u l=4u

* pseudo-resistor replicas, 200 fingers of the pseudo-resistor device each.
* On each line one replica takes current in and its complement takes about
* the same current out, so the diodes carry itune almost alone.
* The NMOS replica's drain sits one follower VGS above its gate, to keep its
* VDS positive at fast_hot, where its VGS falls to a few millivolts. It is
* still short of saturation there (8 mV at code 0, 63 mV at code 127).
XRNR vprn_d vprn vbn vss sg13_lv_nmos w=60u l=36u ng=200
XMF vdd vprn_d vprn vss sg13_lv_nmos w=1u l=10u
XRNCR vprnc vprnc vbn vbn sg13_lv_pmos w=60u l=36u ng=200
XRPR vprp vprp vbp vbp sg13_lv_pmos w=60u l=36u ng=200
XRPCR vprpc vprpc vbp vss sg13_lv_nmos w=60u l=36u ng=200

.ends klavo_bias
