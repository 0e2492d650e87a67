* klavo_comp: clocked comparator of (inp - inn) against (refp - refn)
.subckt klavo_comp inp inn refp refn clk outp vdd vss

* bias, 5 uA at typ from (vdd - vgs) across an rppd, so every load drop
* below scales with that same difference and tracks across corners
XRB vdd nbias vss rppd w=0.5u l=316u
XMB1 nbias nbias vss vss sg13_lv_nmos w=2u l=2u
XMB2 pbias nbias vss vss sg13_lv_nmos w=2u l=2u
XMB3 pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u
* 0.25 pF on each bias line. Without them the nominal run at fast_hot
* stopped at a clock edge on nbias ("timestep too small").
XCN nbias vss cap_cmim w=12.9u l=12.9u
XCP pbias vdd cap_cmim w=12.9u l=12.9u

* We compare (inp - refp) against (inn - refn), which is the same sign but
* leaves each pair near balance at the decision. inp and refp sit near
* vcm + K V_R/2 and inn and refn near vcm - K V_R/2, so the upper pair is
* NMOS and the lower one PMOS: neither type keeps its tail at 1.08 V on both.

* upper pair, 10 uA tail (gm/ID 14 at L 2 um in the typ table)
XMTN tailn nbias vss vss sg13_lv_nmos w=4u l=2u
* 0.13 uA/um at L 7.5 um is weak inversion, gm/ID about 22; 300 um2 gives
* 0.32 mV sigma for the pair from the kit's 3.9 mV um
XMN1 xa inp tailn vss sg13_lv_nmos w=40u l=7.5u ng=8
XMN2 ya refp tailn vss sg13_lv_nmos w=40u l=7.5u ng=8

* lower pair, 12.5 uA tail, a quarter above the upper pair's, because a
* sixth of its signal is lost in the sinks below; 0.1 uA/um at L 3 um is
* near gm/ID 20. The two paths then match, so a common-mode step between
* the two inputs cancels.
XMTP tailp pbias vdd vdd sg13_lv_pmos w=20u l=2u
* 180 um2 gives 0.23 mV sigma for the pair from the kit's 2.2 mV um
XMP1 dy inn tailp vdd sg13_lv_pmos w=60u l=3u ng=12
XMP2 dx refn tailp vdd sg13_lv_pmos w=60u l=3u ng=12

* lower pair folded onto the upper pair's loads through common-gate devices,
* each source sunk by an rppd of the loads' value. A mirror here put a slow
* pole on its gates. The common-gate devices' threshold mismatch
* reaches the loads as dVth / 44 kOhm, so they are 64 um2.
XMC1 xa vcg dx vss sg13_lv_nmos w=16u l=4u ng=2
XMC2 ya vcg dy vss sg13_lv_nmos w=16u l=4u ng=2
XRS1 dx vss vss rppd w=1u l=171u
XRS2 dy vss vss rppd w=1u l=171u

* common-gate bias: a replica over 2.5 times the sink resistance, so each
* sink carries the lower pair's whole tail and the folded current stays
* positive at any imbalance
XMB5 vcg pbias vdd vdd sg13_lv_pmos w=8u l=2u
XMB6 vcg vcg scg vss sg13_lv_nmos w=16u l=4u ng=2
XRCG scg vss vss rppd w=1u l=428u

* first loads, 44 kOhm: 0.55 V drop at typ, gain 3.5. At fast_hot the drop
* grows to 0.62 V while the upper pair's sources rise to 0.56 V, which
* leaves that pair about 0.15 V, the least of any corner.
XRL1 vdd xa vss rppd w=1u l=171u
XRL2 vdd ya vss rppd w=1u l=171u

* second stage, 10 uA tail, gain 7; 32 um2 keeps its offset at a fifth of
* a millivolt at the input
XMT2 tail2 nbias vss vss sg13_lv_nmos w=4u l=2u
XM21 xb xa tail2 vss sg13_lv_nmos w=16u l=2u ng=4
XM22 yb ya tail2 vss sg13_lv_nmos w=16u l=2u ng=4
* narrow loads for a quarter of the wide ones' capacitance, because their
* mismatch is divided by the first gain
XRL3 vdd xb vss rppd w=0.5u l=171u
XRL4 vdd yb vss rppd w=0.5u l=171u

* StrongARM latch, precharged high while clk is low, so it draws no current
* then
XML0 tl clk vss vss sg13_lv_nmos w=4u l=0.13u
XML1 pl xb tl vss sg13_lv_nmos w=4u l=0.5u ng=2
XML2 ql yb tl vss sg13_lv_nmos w=4u l=0.5u ng=2
XML3 lata latb pl vss sg13_lv_nmos w=2u l=0.13u
XML4 latb lata ql vss sg13_lv_nmos w=2u l=0.13u
XML5 lata latb vdd vdd sg13_lv_pmos w=2u l=0.13u
XML6 latb lata vdd vdd sg13_lv_pmos w=2u l=0.13u
XMR1 lata clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR2 latb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR3 pl clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR4 ql clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* The latch nodes drive only an inverter each. The SR latch sat on them at
* first and kicked its own flip back onto them while they regenerated, which
* favoured the state held from the edge before.
XMI1 seta lata vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI2 seta lata vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI3 setb latb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI4 setb latb vss vss sg13_lv_nmos w=0.5u l=0.13u

* NOR SR latch holds the decision through the precharge
XMS1 ns1 setb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMS2 q qb ns1 vdd sg13_lv_pmos w=2u l=0.13u
XMS3 q setb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMS4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMS5 ns2 seta vdd vdd sg13_lv_pmos w=2u l=0.13u
XMS6 qb q ns2 vdd sg13_lv_pmos w=2u l=0.13u
XMS7 qb seta vss vss sg13_lv_nmos w=0.5u l=0.13u
XMS8 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u

* output buffer, and its copy on qb for equal loads
XMB4 qn q vdd vdd sg13_lv_pmos w=1u l=0.13u
XMB5 qn q vss vss sg13_lv_nmos w=0.5u l=0.13u
XMB8 qbn qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMB9 qbn qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMB6 outp qn vdd vdd sg13_lv_pmos w=2u l=0.13u
XMB7 outp qn vss vss sg13_lv_nmos w=1u l=0.13u
.ends klavo_comp
