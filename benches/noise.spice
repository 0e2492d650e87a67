Klavo noise: input-referred noise at the 1 MHz setting, switch closed
.include cells/klavo_core.spice
.include cells/klavo_lpf.spice
.param code=0 band=0 adc_sw=1
.include benches/lpf_tb.inc

XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 band settle vdd 0 klavo_lpf
* ADC model on the output; adc_clk high closes the switch
XADC outp outn adc_clk vddb 0 adc_load

* the source's own resistors are kept out of the noise figure
VIP sp cm dc 0 ac 1
RIP sp inp 1k noisy=0
RIN cm inn 1k noisy=0

VCLK adc_clk 0 {vdd}

.control
optran 1 1 1 0 0 0
echo "operating points: no transient op"
* a failed analysis leaves the vectors of the one before it, so each starts
* with no plot but const and is checked before anything is printed
destroy all
op
if length(v(outp)) > 0
else
  echo "error: the first operating point did not converge, so the deck stops"
  quit 1
end
set adc_asked = 1
set target = 1e6
.endc
.include benches/find_code.ctl
.control
echo "band_1mhz = $found_band"
echo "code_1mhz = $found_code"
destroy all
noise v(outp, outn) VIP dec 20 10k 1Meg 1

* the integrated plot is current now: the total and each device's share
if length(inoise_total) = 1
  let in_uvrms = inoise_total * 1e6
  echo "in_uvrms = $&in_uvrms"
  print all > noise_breakdown.txt
else
  echo "error: the noise analysis did not run, so the deck stops"
  quit 1
end
.endc
.end
