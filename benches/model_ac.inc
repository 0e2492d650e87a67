* Whole-filter AC fixture of the model bench: as the trim search's, with the
* core taken from the bench's netlist (its extraction where it is drawn).
.include cells/klavo_lpf.spice
.include benches/lpf_tb.inc

XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 band settle vdd 0 klavo_lpf
XADC outp outn adc_clk vddb 0 adc_load
VCLK adc_clk 0 {vdd*adc_sw}

VIP sp cm dc 0 ac 0.5
VIN sn cm dc 0 ac -0.5
RIP sp inp 1k
RIN sn inn 1k
