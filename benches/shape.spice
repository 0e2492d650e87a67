Klavo shape: response at settings across both bands, for Q and pass-band gain against the cutoff
.include cells/klavo_core.spice
.include cells/klavo_lpf.spice
.param code=0 band=0 adc_sw=1
.include benches/lpf_tb.inc

XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 band settle vdd 0 klavo_lpf
XADC outp outn adc_clk vddb 0 adc_load

VIP sp cm dc 0 ac 0.5
VIN sn cm dc 0 ac -0.5
RIP sp inp 1k
RIN sn inn 1k
VCLK adc_clk 0 {vdd*adc_sw}

* every eighth code and code 127 in both bands, switch closed
.control
set settings = 0
foreach shape_band 1 0
  foreach shape_code 0 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 127
    alterparam band = $shape_band
    alterparam code = $shape_code
    reset
    optran 1 1 1 0 0 0
    destroy all
    ac dec 50 5k 30Meg
    if length(v(outp)) > 0
      let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
      wrdata shape_band{$shape_band}_code{$shape_code}.txt h
      let shape_count = $settings + 1
      set settings = "$&shape_count"
    else
      echo "error: the ac analysis at band $shape_band, code $shape_code did not run, so the deck stops"
      quit 1
    end
  end
end
echo "settings = $settings"
.endc
.end
