Klavo ac: cutoff at codes 0, 64 and 127 in band 0, Q and pass-band gain at the 400 kHz, 1 MHz and 2 MHz settings
.include cells/klavo_core.spice
.include cells/klavo_lpf.spice
.param code=0 band=0 adc_sw=1
.include benches/lpf_tb.inc

XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 band settle vdd 0 klavo_lpf
* ADC model on the output; adc_clk high closes the switch
XADC outp outn adc_clk vddb 0 adc_load

* input: 1 V differential, 1 kOhm a side
VIP sp cm dc 0 ac 0.5
VIN sn cm dc 0 ac -0.5
RIP sp inp 1k
RIN sn inn 1k

* switch held open or closed
VCLK adc_clk 0 {vdd*adc_sw}

.control
* Newton, then gmin and source stepping, with the transient op switched off
* (zero times). Its end state can leave a floating gate off its line and
* still pass, so an operating point that does not converge must stop the run.
* A failed analysis leaves the vectors of the one before it in place, so
* every analysis starts with no plot but const, and the deck prints nothing
* and quits where it made none (a missing vector reads as false in an if).
optran 1 1 1 0 0 0
echo "operating points: no transient op"
destroy all
op
if length(v(adc_req)) > 0
  let adc_now = v(adc_req)
  set adc_asked = "$&adc_now"
else
  echo "error: the first operating point did not converge, so the deck stops"
  quit 1
end

* range in band 0, and the middle of the code; a measure that fails voids the
* run, so no code can inherit the one before it
foreach edge 0 64 127
  alterparam band = 0
  alterparam code = $edge
  reset
  optran 1 1 1 0 0 0
  destroy all
  ac dec 25 50k 30Meg
  if length(v(outp)) > 0
    let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    let level = h[0] - 3
    meas ac f0_edge when h=$&level fall=1
  end
  if length(f0_edge) > 0
    let f0_khz = f0_edge / 1e3
    echo "f0_code{$edge}_khz = $&f0_khz"
  else
    echo "error: the ac analysis or its cutoff at code $edge failed, so the deck stops"
    quit 1
  end
end
.endc

* the three settings: band, code and the response for the Q fit and the gain
.control
set target = 1e6
.endc
.include benches/find_code.ctl
.control
echo "band_1mhz = $found_band"
echo "code_1mhz = $found_code"
destroy all
ac dec 50 5k 30Meg
if length(v(outp)) > 0
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata ac_1mhz.txt h
else
  echo "error: the ac analysis at the 1 MHz setting did not run, so the deck stops"
  quit 1
end
set target = 400e3
.endc
.include benches/find_code.ctl
.control
echo "band_400khz = $found_band"
echo "code_400khz = $found_code"
destroy all
ac dec 50 5k 30Meg
if length(v(outp)) > 0
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata ac_400khz.txt h
else
  echo "error: the ac analysis at the 400 kHz setting did not run, so the deck stops"
  quit 1
end
set target = 2e6
.endc
.include benches/find_code.ctl
.control
echo "band_2mhz = $found_band"
echo "code_2mhz = $found_code"
destroy all
ac dec 50 5k 30Meg
if length(v(outp)) > 0
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata ac_2mhz.txt h
else
  echo "error: the ac analysis at the 2 MHz setting did not run, so the deck stops"
  quit 1
end
.endc
.end
