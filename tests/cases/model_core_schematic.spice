* klavo_core as a schematic
.subckt klavo_core inp inn ap an bp bn vbn vbp vprn vprp settle vdd vss
XGM1 inp inn ap an vbn vbp vprn vprp settle vdd vss klavo_gm
XCAP ap an bp bn vss klavo_cap
.ends klavo_core
