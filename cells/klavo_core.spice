* klavo_core: the biquad, four transconductors and the capacitor array
.subckt klavo_core inp inn ap an bp bn vbn vbp vprn vprp settle vdd vss

* input: in to A
XGM1 inp inn ap an vbn vbp vprn vprp settle vdd vss klavo_gm
* damping: A back to A, inverted
XGM3 an ap ap an vbn vbp vprn vprp settle vdd vss klavo_gm
* integrator: A to B
XGM2 ap an bp bn vbn vbp vprn vprp settle vdd vss klavo_gm
* feedback: B to A, inverted
XGM4 bn bp ap an vbn vbp vprn vprp settle vdd vss klavo_gm

XCAP ap an bp bn vss klavo_cap

* estimated wire loads until the core is drawn
XWAP ap vss cparasitic c=60f
XWAN an vss cparasitic c=60f
XWBP bp vss cparasitic c=40f
XWBN bn vss cparasitic c=40f
XWVN vbn vss cparasitic c=80f
XWVP vbp vss cparasitic c=80f
XWRN vprn vss cparasitic c=40f
XWRP vprp vss cparasitic c=40f
XWST settle vss cparasitic c=40f
.ends klavo_core
