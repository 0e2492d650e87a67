* klavo_dac: 7-bit binary PMOS current-steering DAC

.subckt klavo_dac iref d0 d1 d2 d3 d4 d5 d6 band itune ipr vdd vss

* A unit is two 1u/10u PMOS in series (W/L 1/20, gm/ID 11 at 62.5 nA), and weight
* k is the same stack at w = k um with ng = k. Pelgrom with A_VT = 2.2 mV um over
* 20 um2 gives sigma(I)/I = 0.6 % a unit (0.65 % in 200 draws at typ), so the
* code 63 to 64 step has sigma sqrt(127) x 0.65 % = 0.07 LSB.
*
* We use long channels rather than a cascode, because a cascode bias branch would
* not fit in the 8 uA budget. The current moves by 0.3 % over itune = 0.25 to
* 0.7 V at slow_cold.
*
* Every steering switch conducts with its gate at vss. Into the dump, and into
* itune below about 0.45 V, it saturates and holds its steer node near one VSG,
* so a unit sees the same VSD whichever way it is steered.

* reference diode, 16 units (1 uA, gm/ID 11, L 2 x 10 um)
XREFA refmid iref vdd vdd sg13_lv_pmos w=16u l=10u ng=16
XREFB iref iref refmid vdd sg13_lv_pmos w=16u l=10u ng=16

* low band: 48 more diode units switched in, so that every unit carries a
* quarter of its band 0 current. The switch sits at the bottom of the stack,
* where it only adds a few millivolts of VSD to the diode's own. It is small
* and long because its leakage in band 0 is taken from the diode: a 24u/0.5u
* switch cost 1.3 % of itune at fast_hot, this one 0.45 %, most of which is
* the extra units' gate leakage.
XLOWA lowmid iref vdd vdd sg13_lv_pmos w=48u l=10u ng=48
XLOWB lowsteer iref lowmid vdd sg13_lv_pmos w=48u l=10u ng=48
XLOWON iref band_n lowsteer vdd sg13_lv_pmos w=4u l=2u ng=4
XINVPB band_n band vdd vdd sg13_lv_pmos w=1u l=0.5u
XINVNB band_n band vss vss sg13_lv_nmos w=0.5u l=0.5u

* always-on base, 2 units (125 nA)
XBASEA basemid iref vdd vdd sg13_lv_pmos w=2u l=10u ng=2
XBASEB basesteer iref basemid vdd sg13_lv_pmos w=2u l=10u ng=2
XBASEON itune vss basesteer vdd sg13_lv_pmos w=1u l=0.5u ng=2

* pseudo-resistor replica current, 1 unit (62.5 nA)
XPRA prmid iref vdd vdd sg13_lv_pmos w=1u l=10u
XPRB prsteer iref prmid vdd sg13_lv_pmos w=1u l=10u
XPRON ipr vss prsteer vdd sg13_lv_pmos w=0.5u l=0.5u

* three more units into ipr in the low band, so ipr keeps 62.5 nA and the
* pseudo-resistors do not move with the band
XPRLA prlowmid iref vdd vdd sg13_lv_pmos w=3u l=10u ng=3
XPRLB prlowsteer iref prlowmid vdd sg13_lv_pmos w=3u l=10u ng=3
XPRLON ipr band_n prlowsteer vdd sg13_lv_pmos w=0.5u l=2u

* Switches are 0.5u/0.5u a unit (gm/ID 26 at 62.5 nA when saturated). The
* inverters are logic, with 0.5 um channels to keep leakage out of the supply.

* bit 0, 1 unit
XUA0 mid0 iref vdd vdd sg13_lv_pmos w=1u l=10u
XUB0 steer0 iref mid0 vdd sg13_lv_pmos w=1u l=10u
XON0 itune code0_n steer0 vdd sg13_lv_pmos w=0.5u l=0.5u
XDUMP0 vss d0 steer0 vdd sg13_lv_pmos w=0.5u l=0.5u
XINVP0 code0_n d0 vdd vdd sg13_lv_pmos w=1u l=0.5u
XINVN0 code0_n d0 vss vss sg13_lv_nmos w=0.5u l=0.5u

* bit 1, 2 units
XUA1 mid1 iref vdd vdd sg13_lv_pmos w=2u l=10u ng=2
XUB1 steer1 iref mid1 vdd sg13_lv_pmos w=2u l=10u ng=2
XON1 itune code1_n steer1 vdd sg13_lv_pmos w=1u l=0.5u ng=2
XDUMP1 vss d1 steer1 vdd sg13_lv_pmos w=1u l=0.5u ng=2
XINVP1 code1_n d1 vdd vdd sg13_lv_pmos w=1u l=0.5u
XINVN1 code1_n d1 vss vss sg13_lv_nmos w=0.5u l=0.5u

* bit 2, 4 units
XUA2 mid2 iref vdd vdd sg13_lv_pmos w=4u l=10u ng=4
XUB2 steer2 iref mid2 vdd sg13_lv_pmos w=4u l=10u ng=4
XON2 itune code2_n steer2 vdd sg13_lv_pmos w=2u l=0.5u ng=4
XDUMP2 vss d2 steer2 vdd sg13_lv_pmos w=2u l=0.5u ng=4
XINVP2 code2_n d2 vdd vdd sg13_lv_pmos w=1u l=0.5u
XINVN2 code2_n d2 vss vss sg13_lv_nmos w=0.5u l=0.5u

* bit 3, 8 units
XUA3 mid3 iref vdd vdd sg13_lv_pmos w=8u l=10u ng=8
XUB3 steer3 iref mid3 vdd sg13_lv_pmos w=8u l=10u ng=8
XON3 itune code3_n steer3 vdd sg13_lv_pmos w=4u l=0.5u ng=8
XDUMP3 vss d3 steer3 vdd sg13_lv_pmos w=4u l=0.5u ng=8
XINVP3 code3_n d3 vdd vdd sg13_lv_pmos w=1u l=0.5u
XINVN3 code3_n d3 vss vss sg13_lv_nmos w=0.5u l=0.5u

* bit 4, 16 units
XUA4 mid4 iref vdd vdd sg13_lv_pmos w=16u l=10u ng=16
XUB4 steer4 iref mid4 vdd sg13_lv_pmos w=16u l=10u ng=16
XON4 itune code4_n steer4 vdd sg13_lv_pmos w=8u l=0.5u ng=16
XDUMP4 vss d4 steer4 vdd sg13_lv_pmos w=8u l=0.5u ng=16
XINVP4 code4_n d4 vdd vdd sg13_lv_pmos w=1u l=0.5u
XINVN4 code4_n d4 vss vss sg13_lv_nmos w=0.5u l=0.5u

* bit 5, 32 units
XUA5 mid5 iref vdd vdd sg13_lv_pmos w=32u l=10u ng=32
XUB5 steer5 iref mid5 vdd sg13_lv_pmos w=32u l=10u ng=32
XON5 itune code5_n steer5 vdd sg13_lv_pmos w=16u l=0.5u ng=32
XDUMP5 vss d5 steer5 vdd sg13_lv_pmos w=16u l=0.5u ng=32
XINVP5 code5_n d5 vdd vdd sg13_lv_pmos w=1u l=0.5u
XINVN5 code5_n d5 vss vss sg13_lv_nmos w=0.5u l=0.5u

* bit 6, 64 units
XUA6 mid6 iref vdd vdd sg13_lv_pmos w=64u l=10u ng=64
XUB6 steer6 iref mid6 vdd sg13_lv_pmos w=64u l=10u ng=64
XON6 itune code6_n steer6 vdd sg13_lv_pmos w=32u l=0.5u ng=64
XDUMP6 vss d6 steer6 vdd sg13_lv_pmos w=32u l=0.5u ng=64
XINVP6 code6_n d6 vdd vdd sg13_lv_pmos w=1u l=0.5u
XINVN6 code6_n d6 vss vss sg13_lv_nmos w=0.5u l=0.5u

.ends klavo_dac
