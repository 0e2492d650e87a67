* klavo_bias: diode-connected replica inverter and the pseudo-resistor gate lines
.subckt klavo_bias itune ipr settle vbn vbp vprn vprp vdd vss

* replica inverter, one unit of the transconductor inverters
XMNR itune itune vss vss sg13_lv_nmos w=1.5u l=3u
* 10 kOhm into the 12 pF of the vbn line, so DAC glitches reach the gates filtered
XRVN itune vbn vss rppd w=0.5u l=19u
XMPR vbp vbp vdd vdd sg13_lv_pmos w=1.5u l=1u
* 0.57 unit: with the CMFB pair near balance it sinks about a third of its tail
* from vbp too, and the PMOS diode then carries the cells' NMOS current
XMNM vbp vbn vss vss sg13_lv_nmos w=0.35u l=3u

* ipr mirrors, 6:1 down to about 10 nA for the replicas
XMI0 ipr ipr vss vss sg13_lv_nmos w=3u l=4u
XMI1 vprp_r ipr vss vss sg13_lv_nmos w=0.5u l=4u
XMI2 vbn ipr vss vss sg13_lv_nmos w=0.5u l=4u
XMI3 ipr_p ipr vss vss sg13_lv_nmos w=0.5u l=4u
XMP0 ipr_p ipr_p vdd vdd sg13_lv_pmos w=1u l=4u
XMP1 vprn_r ipr_p vdd vdd sg13_lv_pmos w=1u l=4u
XMP2 vbp ipr_p vdd vdd sg13_lv_pmos w=1u l=4u

* pseudo-resistor replicas, 200 fingers of the pseudo-resistor device each.
* XMI2 takes the NMOS replica's current back out of vbn and XMP2 puts the
* PMOS replica's current back into vbp, so the diodes carry itune alone.
XRNR vprn_r vprn_r vbn vss sg13_lv_nmos w=60u l=6u ng=200
XRPR vprp_r vprp_r vbp vbp sg13_lv_pmos w=60u l=6u ng=200

* settle: lines released to the replicas
XIS settle settle_b vdd vss klavo_bias_inv
XTN1 vprn_r settle_b vprn vss sg13_lv_nmos w=0.3u l=0.13u
XTP1 vprn_r settle vprn vdd sg13_lv_pmos w=0.3u l=0.13u
XTN2 vprp_r settle_b vprp vss sg13_lv_nmos w=0.3u l=0.13u
XTP2 vprp_r settle vprp vdd sg13_lv_pmos w=0.3u l=0.13u

* settle: every pseudo-resistor turned into a switch
XSN vprn settle_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XSP vprp settle vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends klavo_bias

.subckt klavo_bias_inv in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends klavo_bias_inv
