* Whole-filter AC fixture for the trim search: 1 V differential through
* 1 kOhm a side, the ADC load with its switch held by adc_sw. The caller sets
* .param code, band and adc_sw. The blocks come from the netlist that signoff
* hands the trim bench, so the core is its extraction wherever it is drawn.
.include cells/klavo_lpf.spice
.include benches/lpf_tb.inc

XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 band settle vdd 0 klavo_lpf
XADC outp outn adc_clk vddb 0 adc_load
VCLK adc_clk 0 {vdd*adc_sw}

VIP sp cm dc 0 ac 0.5
VIN sn cm dc 0 ac -0.5
RIP sp inp 1k
RIN sn inn 1k
