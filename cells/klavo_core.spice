* klavo_core: the biquad, four transconductors and the capacitor array
.subckt klavo_core inp inn ap an bp bn vbn vbp vprn vprp vprnc vprpc settle vdd vss

* input: in to A
XGM1 inp inn ap an vbn vbp vprn vprp vprnc vprpc settle vdd vss klavo_gm
* damping: A back to A, inverted
XGM3 an ap ap an vbn vbp vprn vprp vprnc vprpc settle vdd vss klavo_gm
* integrator: A to B
XGM2 ap an bp bn vbn vbp vprn vprp vprnc vprpc settle vdd vss klavo_gm
* feedback: B to A, inverted
XGM4 bn bp ap an vbn vbp vprn vprp vprnc vprpc settle vdd vss klavo_gm

XCAP ap an bp bn vss klavo_cap

.ends klavo_core
