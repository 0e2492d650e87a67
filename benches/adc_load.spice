* adc_load: the ADC's sampling front end, a bench part
* One kit NMOS switch and 0.5 pF a side, no reset between samples. The gate
* comes from the clock pin through two inverters, so it has real edges. The
* switch is the ADC's own, so its weak turn-on at 1.08 V and -20 C is kept.
.subckt adc_load inp inn clk vdd vss
XI1 clk clk_b vdd vss adc_inv w=0.5u
XI2 clk_b gate vdd vss adc_inv w=2u
XSP inp gate sp vss sg13_lv_nmos w=4u l=0.13u
XSN inn gate sn vss sg13_lv_nmos w=4u l=0.13u
* Hold capacitors from the kit's MIM model card itself (the same capacitance,
* corners and temperature law as cap_cmim), without the 55 mOhm series
* resistor of the kit's subcircuit. With the switch open the hold node's DC
* conductance is a few pS, and beside 18 S the elimination kept only about
* three of its digits: the node's solution carried an error of tens of
* microvolts against a 5 uV tolerance, so no operating point converged at
* ss, 1.32 V, -20 C (design notes, "Hold capacitors that stopped the
* operating point").
* The resistor acts only above 5 THz.
CP sp vss cmim_core l=18.2 w=18.2 scale=1
CN sn vss cmim_core l=18.2 w=18.2 scale=1
* 1 TOhm across each hold capacitor, about a real one's leakage. With the
* switch open the hold node has no other DC path, and at slow_cold neither
* Newton nor gmin stepping can place it.
RLEAKP sp vss 1T noisy=0
RLEAKN sn vss 1T noisy=0
.ends adc_load

.subckt adc_inv in out vdd vss w=1u
XMN out in vss vss sg13_lv_nmos w={w} l=0.13u
XMP out in vdd vdd sg13_lv_pmos w={2*w} l=0.13u
.ends adc_inv
