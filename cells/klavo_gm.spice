* klavo_gm: Nauta transconductor of six split-gate floating-gate inverters

* Floating-gate inverter. Each gate couples to the signal through cin and to
* its own bias line through cb, and finds its DC on that line through a
* weak-inversion pseudo-resistor. The gate DC therefore never follows the
* signal DC, and the inverter current mirrors the replica in klavo_bias.
.subckt klavo_fginv in out vbn vbp vprn vprp vprnc vprpc settle settle_b vdd vss wn=1.5u wp=1.5u ng=1

* nmos gate
* cin, cb: 20.35 um squares, 0.62 pF each, so k is near 0.45 with the gate's
* own capacitance; 1.25 times the first cut, for the noise at fast_hot
XCIN gn in cap_cmim w=20.35u l=20.35u
XCBN gn vbn cap_cmim w=20.35u l=20.35u
* pseudo-resistor pair: an NMOS and a PMOS device from gn to vbn, each one
* finger of its own 200-finger replica at about 25 pA, so the pair conducts
* 2 I0 sinh(v / UT) and the gate's mean stays on vbn under a large swing.
* Together about 500 MOhm. L 36 um, because at fast_hot a shorter device
* already passes nanoamps at VGS = 0, which puts its replica in triode.
XRN gn vprn vbn vss sg13_lv_nmos w=0.3u l=36u
* n-well on vbn, shared with the replica's
XRNC gn vprnc vbn vbn sg13_lv_pmos w=0.3u l=36u
* settle switch: small, so its channel charge moves the gate by well under a
* millivolt when it opens, but 1 um wide, because at slow_cold and code 127
* vbn is 0.57 V and the switch is barely above threshold
XSN gn settle vbn vss sg13_lv_nmos w=1u l=0.13u
* L 3 um for matching; 0.83 uA/um, so gm/ID 14 in the typ table
* (6.25 uA in inverters 1 and 2 at the 1 MHz setting)
XMN out gn vss vss sg13_lv_nmos w={wn} l=3u ng={ng}

* pmos gate
XCIP gp in cap_cmim w=20.35u l=20.35u
XCBP gp vbp cap_cmim w=20.35u l=20.35u
* n-well on vbp: no body effect, so vprp stays above ground at high codes and -20 C
XRP gp vprp vbp vbp sg13_lv_pmos w=0.3u l=36u
XRPC gp vprpc vbp vss sg13_lv_nmos w=0.3u l=36u
* settle switches, both types: vbp runs from 0.3 V (slow_cold, code 127),
* where only the NMOS conducts, to 0.85 V (code 0), where only the PMOS does
XSPN gp settle vbp vss sg13_lv_nmos w=0.3u l=0.13u
XSPP gp settle_b vbp vdd sg13_lv_pmos w=0.3u l=0.13u
* L 1 um; 0.83 uA/um, so gm/ID 12 in the typ table, close to the NMOS
XMP out gp vdd vdd sg13_lv_pmos w={wp} l=1u ng={ng}
.ends klavo_fginv

* Transconductor: i(outp) - i(outn) = g (v(inp) - v(inn)) above the
* pseudo-resistor corner. Inverters 1 and 2 convert, 3 and 6 load their own
* output, 4 and 5 are cross-coupled. Inverters 4 and 5 are 40% wider than 3
* and 6, so the cell's net differential output conductance is negative and
* cancels its share of the CMFB sense conductance and the drains' gds.
.subckt klavo_gm inp inn outp outn vbn vbp vprn vprp vprnc vprpc settle vdd vss

XIS settle settle_b vdd vss klavo_gm_inv

* converting pair: 5 replica units, 6.25 uA each at the 1 MHz setting
X1 inp outn vbn vbp vprn vprp vprnc vprpc settle settle_b vdd vss klavo_fginv wn=7.5u wp=7.5u ng=4
X2 inn outp vbn vbp vprn vprp vprnc vprpc settle settle_b vdd vss klavo_fginv wn=7.5u wp=7.5u ng=4

* output loads: 2.5 units self-coupled, 3.5 units cross-coupled
X3 outp outp vbn vbp vprn vprp vprnc vprpc settle settle_b vdd vss klavo_fginv wn=3.75u wp=3.75u ng=2
X6 outn outn vbn vbp vprn vprp vprnc vprpc settle settle_b vdd vss klavo_fginv wn=3.75u wp=3.75u ng=2
X4 outp outn vbn vbp vprn vprp vprnc vprpc settle settle_b vdd vss klavo_fginv wn=5.25u wp=5.25u ng=2
X5 outn outp vbn vbp vprn vprp vprnc vprpc settle settle_b vdd vss klavo_fginv wn=5.25u wp=5.25u ng=2
.ends klavo_gm

.subckt klavo_gm_inv in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends klavo_gm_inv
