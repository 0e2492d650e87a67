* klavo_gm: Nauta transconductor of six split-gate floating-gate inverters

* Floating-gate inverter. Each gate couples to the signal through cin and to
* its own bias line through cb, and finds its DC on that line through a
* weak-inversion pseudo-resistor. The gate DC therefore never follows the
* signal DC, and the inverter current mirrors the replica in klavo_bias.
.subckt klavo_fginv in out vbn vbp vprn vprp vdd vss wn=1.5u wp=1.5u ng=1

* nmos gate
* cin, cb: 18.2 um squares, 0.50 pF each, so k is near 0.45 with the gate's own capacitance
XCIN gn in cap_cmim w=18.2u l=18.2u
XCBN gn vbn cap_cmim w=18.2u l=18.2u
* pseudo-resistor: one finger of the replica's 200, about 500 MOhm
XRN gn vprn vbn vss sg13_lv_nmos w=0.3u l=6u
* L 3 um for matching (W L 4.5 um2 a unit); gm/ID 14 at 0.83 uA/um, typ
XMN out gn vss vss sg13_lv_nmos w={wn} l=3u ng={ng}

* pmos gate
XCIP gp in cap_cmim w=18.2u l=18.2u
XCBP gp vbp cap_cmim w=18.2u l=18.2u
* n-well on vbp: no body effect, so vprp stays above ground at high codes and -20 C
XRP gp vprp vbp vbp sg13_lv_pmos w=0.3u l=6u
* L 1 um; gm/ID 13 at 0.83 uA/um, typ, so n and p share the current at equal gm/ID
XMP out gp vdd vdd sg13_lv_pmos w={wp} l=1u ng={ng}
.ends klavo_fginv

* Transconductor: i(outp) - i(outn) = g (v(inp) - v(inn)) above the
* pseudo-resistor corner. Inverters 1 and 2 convert, 3 and 6 load their own
* output, 4 and 5 are cross-coupled. Inverters 4 and 5 are 40% wider than 3
* and 6, so the cell's net differential output conductance is negative and
* cancels its share of the CMFB sense conductance and the drains' gds.
.subckt klavo_gm inp inn outp outn vbn vbp vprn vprp vdd vss

* converting pair: 4 replica units, 5 uA each at the 1 MHz setting
X1 inp outn vbn vbp vprn vprp vdd vss klavo_fginv wn=6u wp=6u ng=4
X2 inn outp vbn vbp vprn vprp vdd vss klavo_fginv wn=6u wp=6u ng=4

* output loads: 2 units self-coupled, 2.8 units cross-coupled
X3 outp outp vbn vbp vprn vprp vdd vss klavo_fginv wn=3u wp=3u ng=2
X6 outn outn vbn vbp vprn vprp vdd vss klavo_fginv wn=3u wp=3u ng=2
X4 outp outn vbn vbp vprn vprp vdd vss klavo_fginv wn=4.2u wp=4.2u ng=2
X5 outn outp vbn vbp vprn vprp vdd vss klavo_fginv wn=4.2u wp=4.2u ng=2
.ends klavo_gm
