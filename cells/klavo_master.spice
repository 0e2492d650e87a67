* klavo_master: the tuning loop's master integrator, its reference divider and comparator
.subckt klavo_master inp_ref inn_ref vk_p vk_n vbn vbp vprn vprp vprnc vprpc settle m_reset m_step m_centre comp_clk comp_out vcm vdd vss

* control complements
XINVR m_reset m_reset_b vdd vss klavo_master_inv
XINVS m_step m_step_b vdd vss klavo_master_inv
XINVC m_centre m_centre_b vdd vss klavo_master_inv

* transconductor: the core's cell on the core's lines
XGM inp inn outp outn vbn vbp vprn vprp vprnc vprpc settle vdd vss klavo_gm

* input hold and step
* The step has priority: while m_reset and m_step are both high the inputs sit
* on the taps and the outputs stay held, so the taps' RC is over before the
* integration starts. The switches carry only the gates' coupling charge.
* 4 um / 8 um, because at slow_cold 1 um / 2 um gave the step a 57 ns time
* constant against two clocks of 100 ns.
XHOLDP inp vcm m_step_b m_step vdd vss klavo_master_tg wn=4u wp=8u
XHOLDN inn vcm m_step_b m_step vdd vss klavo_master_tg wn=4u wp=8u
XSTEPP inp inp_ref m_step m_step_b vdd vss klavo_master_tg wn=4u wp=8u
XSTEPN inn inn_ref m_step m_step_b vdd vss klavo_master_tg wn=4u wp=8u

* output reset
* The shunt carries g V_R (about 2.7 uA) for the two clocks of the step before
* the reset opens, and what it drops counts as if it had been integrated:
* R g / (2 K) of the balance, 0.2 % at typ (316 Ohm) and 1 % at slow_cold
* (1.9 kOhm, 0.54 V of gate drive). Its channel charge splits evenly between
* the plates, so it moves only their common mode.
XRSTD outp outn m_reset m_reset_b vdd vss klavo_master_tg wn=16u wp=32u
XRSTP outp vcm m_reset m_reset_b vdd vss klavo_master_tg wn=1u wp=2u
XRSTN outn vcm m_reset m_reset_b vdd vss klavo_master_tg wn=1u wp=2u

* sense resistors, drawn like the CMFB's on node B: one cell's share
* of a node's conductance, so that inverters 4 and 5 leave the master the
* same net output conductance as a filter node (without them it is about
* -0.12 g and the outputs regenerate within the integration)
XRSP outp vcm vss rppd w=0.5u l=204u
XRSN outn vcm vss rppd w=0.5u l=204u

* reference divider, 4 uA, symmetric about vcm
* Taps at vcm +- V_R/2 (17 mV, one unit), +- K V_R/2 (K = 7, seven units)
* and +- K (1 + s/2) V_R/2 with s = 1.1 %, the low band's code step near the
* 1 MHz setting. The units are equal segments of one width, so K rests on
* their ratio; the 166 Ohm centring segment is 0.04 of a unit, where its
* matching hardly matters.
XRTOP vdd vkc_p vss rppd w=0.5u l=230u
XRCP vkc_p vk_p vss rppd w=2u l=1u
XRKP1 vk_p tap_p1 vss rppd w=2u l=33u
XRKP2 tap_p1 tap_p2 vss rppd w=2u l=33u
XRKP3 tap_p2 tap_p3 vss rppd w=2u l=33u
XRKP4 tap_p3 tap_p4 vss rppd w=2u l=33u
XRKP5 tap_p4 tap_p5 vss rppd w=2u l=33u
XRKP6 tap_p5 inp_ref vss rppd w=2u l=33u
XRRP inp_ref vcm vss rppd w=2u l=33u
XRRN vcm inn_ref vss rppd w=2u l=33u
XRKN6 inn_ref tap_n5 vss rppd w=2u l=33u
XRKN5 tap_n5 tap_n4 vss rppd w=2u l=33u
XRKN4 tap_n4 tap_n3 vss rppd w=2u l=33u
XRKN3 tap_n3 tap_n2 vss rppd w=2u l=33u
XRKN2 tap_n2 tap_n1 vss rppd w=2u l=33u
XRKN1 tap_n1 vk_n vss rppd w=2u l=33u
XRCN vk_n vkc_n vss rppd w=2u l=1u
XRBOT vkc_n vss vss rppd w=0.5u l=230u

* threshold select, into the comparator's gates only
XTHRP refp vk_p m_centre_b m_centre vdd vss klavo_master_tg wn=0.5u wp=1u
XTHRN refn vk_n m_centre_b m_centre vdd vss klavo_master_tg wn=0.5u wp=1u
XCTRP refp vkc_p m_centre m_centre_b vdd vss klavo_master_tg wn=0.5u wp=1u
XCTRN refn vkc_n m_centre m_centre_b vdd vss klavo_master_tg wn=0.5u wp=1u

XCOMP outp outn refp refn comp_clk comp_out vdd vss klavo_comp

* C_M: 36 of the core's units a side and a trim capacitor of 0.58 unit
* With the cell's own gate couplings, drains, switches, resistors and the
* comparator's inputs the ac analysis at typ reads about 11.2 pF, so
* K C_M = 78 pF, the g that the filter needs for 1 MHz over the 1 us of the
* integration. The trim capacitor takes back the comparator's input
* capacitance, 0.55 pF a side, which 39 units left on the balance.
XCMPT outp vss cap_cmim w=9.8u l=9.8u
XCMNT outn vss cap_cmim w=9.8u l=9.8u
XCMP0 outp vss cap_cmim w=12.9u l=12.9u
XCMP1 outp vss cap_cmim w=12.9u l=12.9u
XCMP2 outp vss cap_cmim w=12.9u l=12.9u
XCMP3 outp vss cap_cmim w=12.9u l=12.9u
XCMP4 outp vss cap_cmim w=12.9u l=12.9u
XCMP5 outp vss cap_cmim w=12.9u l=12.9u
XCMP6 outp vss cap_cmim w=12.9u l=12.9u
XCMP7 outp vss cap_cmim w=12.9u l=12.9u
XCMP8 outp vss cap_cmim w=12.9u l=12.9u
XCMP9 outp vss cap_cmim w=12.9u l=12.9u
XCMP10 outp vss cap_cmim w=12.9u l=12.9u
XCMP11 outp vss cap_cmim w=12.9u l=12.9u
XCMP12 outp vss cap_cmim w=12.9u l=12.9u
XCMP13 outp vss cap_cmim w=12.9u l=12.9u
XCMP14 outp vss cap_cmim w=12.9u l=12.9u
XCMP15 outp vss cap_cmim w=12.9u l=12.9u
XCMP16 outp vss cap_cmim w=12.9u l=12.9u
XCMP17 outp vss cap_cmim w=12.9u l=12.9u
XCMP18 outp vss cap_cmim w=12.9u l=12.9u
XCMP19 outp vss cap_cmim w=12.9u l=12.9u
XCMP20 outp vss cap_cmim w=12.9u l=12.9u
XCMP21 outp vss cap_cmim w=12.9u l=12.9u
XCMP22 outp vss cap_cmim w=12.9u l=12.9u
XCMP23 outp vss cap_cmim w=12.9u l=12.9u
XCMP24 outp vss cap_cmim w=12.9u l=12.9u
XCMP25 outp vss cap_cmim w=12.9u l=12.9u
XCMP26 outp vss cap_cmim w=12.9u l=12.9u
XCMP27 outp vss cap_cmim w=12.9u l=12.9u
XCMP28 outp vss cap_cmim w=12.9u l=12.9u
XCMP29 outp vss cap_cmim w=12.9u l=12.9u
XCMP30 outp vss cap_cmim w=12.9u l=12.9u
XCMP31 outp vss cap_cmim w=12.9u l=12.9u
XCMP32 outp vss cap_cmim w=12.9u l=12.9u
XCMP33 outp vss cap_cmim w=12.9u l=12.9u
XCMP34 outp vss cap_cmim w=12.9u l=12.9u
XCMP35 outp vss cap_cmim w=12.9u l=12.9u
XCMN0 outn vss cap_cmim w=12.9u l=12.9u
XCMN1 outn vss cap_cmim w=12.9u l=12.9u
XCMN2 outn vss cap_cmim w=12.9u l=12.9u
XCMN3 outn vss cap_cmim w=12.9u l=12.9u
XCMN4 outn vss cap_cmim w=12.9u l=12.9u
XCMN5 outn vss cap_cmim w=12.9u l=12.9u
XCMN6 outn vss cap_cmim w=12.9u l=12.9u
XCMN7 outn vss cap_cmim w=12.9u l=12.9u
XCMN8 outn vss cap_cmim w=12.9u l=12.9u
XCMN9 outn vss cap_cmim w=12.9u l=12.9u
XCMN10 outn vss cap_cmim w=12.9u l=12.9u
XCMN11 outn vss cap_cmim w=12.9u l=12.9u
XCMN12 outn vss cap_cmim w=12.9u l=12.9u
XCMN13 outn vss cap_cmim w=12.9u l=12.9u
XCMN14 outn vss cap_cmim w=12.9u l=12.9u
XCMN15 outn vss cap_cmim w=12.9u l=12.9u
XCMN16 outn vss cap_cmim w=12.9u l=12.9u
XCMN17 outn vss cap_cmim w=12.9u l=12.9u
XCMN18 outn vss cap_cmim w=12.9u l=12.9u
XCMN19 outn vss cap_cmim w=12.9u l=12.9u
XCMN20 outn vss cap_cmim w=12.9u l=12.9u
XCMN21 outn vss cap_cmim w=12.9u l=12.9u
XCMN22 outn vss cap_cmim w=12.9u l=12.9u
XCMN23 outn vss cap_cmim w=12.9u l=12.9u
XCMN24 outn vss cap_cmim w=12.9u l=12.9u
XCMN25 outn vss cap_cmim w=12.9u l=12.9u
XCMN26 outn vss cap_cmim w=12.9u l=12.9u
XCMN27 outn vss cap_cmim w=12.9u l=12.9u
XCMN28 outn vss cap_cmim w=12.9u l=12.9u
XCMN29 outn vss cap_cmim w=12.9u l=12.9u
XCMN30 outn vss cap_cmim w=12.9u l=12.9u
XCMN31 outn vss cap_cmim w=12.9u l=12.9u
XCMN32 outn vss cap_cmim w=12.9u l=12.9u
XCMN33 outn vss cap_cmim w=12.9u l=12.9u
XCMN34 outn vss cap_cmim w=12.9u l=12.9u
XCMN35 outn vss cap_cmim w=12.9u l=12.9u
.ends klavo_master

* transmission gate
.subckt klavo_master_tg a b on on_b vdd vss wn=1u wp=2u
XMN a on b vss sg13_lv_nmos w={wn} l=0.13u
XMP a on_b b vdd sg13_lv_pmos w={wp} l=0.13u
.ends klavo_master_tg

.subckt klavo_master_inv in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP out in vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends klavo_master_inv
