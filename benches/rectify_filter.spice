Klavo rectify-filter: the whole filter's cutoff after its gates settle under the rated tone
.include cells/klavo_core.spice
.include cells/klavo_lpf.spice
.param code=0 band=0 adc_sw=1 tone=125m probe_low=700k probe_high=1.4Meg
.include benches/lpf_tb.inc

XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 band settle vdd 0 klavo_lpf
* ADC model with its switch held closed, so the run needs no clock edges
XADC outp outn adc_clk vddb 0 adc_load
VCLK adc_clk 0 {vdd*adc_sw}

* 500 mVpp differential at 100 kHz, plus two probes of 40 mVpp differential
* either side of the cutoff, through 1 kOhm a side
VIP sp sp1 dc 0 ac 0.5 sin(0 {tone} 100k 6u)
VIP1 sp1 sp2 dc 0 sin(0 10m {probe_low} 6u)
VIP2 sp2 cm dc 0 sin(0 10m {probe_high} 6u)
VIN sn sn1 dc 0 ac -0.5 sin(0 {-tone} 100k 6u)
VIN1 sn1 sn2 dc 0 sin(0 -10m {probe_low} 6u)
VIN2 sn2 cm dc 0 sin(0 -10m {probe_high} 6u)
RIP sp inp 1k
RIN sn inn 1k

.control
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
set target = 1e6
.endc
.include benches/find_code.ctl
.control
echo "band_1mhz = $found_band"
echo "code_1mhz = $found_code"

* small-signal response at the same code
destroy all
ac dec 50 10k 30Meg
if length(v(outp)) > 0
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata rectify_filter_ac.txt h
else
  echo "error: the ac analysis at the 1 MHz setting did not run, so the deck stops"
  quit 1
end

* Probes on a 5 kHz grid, off every harmonic of 100 kHz, so a 200 us window
* holds whole periods of all three tones and no harmonic lands on a probe.
let low_hz = 10e3 * floor(0.7 * $found_f0 / 10e3) + 5e3
let high_hz = 10e3 * floor(1.4 * $found_f0 / 10e3) + 5e3
echo "probe_low_hz = $&low_hz"
echo "probe_high_hz = $&high_hz"
alterparam probe_low = $&low_hz
alterparam probe_high = $&high_hz

* Both runs start from an operating point solved with settle high and
* release the gates at 5 us, 1 us before the tones start. With settle low
* the point can't be solved to the current tolerance that the gates need
* (see benches/rectify.spice); the release's kick and the gates' walk to
* their quiescent points are over within about 2 ms, so only the last window
* counts. The probes alone give the reference, so that whatever the gates
* still do without the tone cancels.
set wr_singlescale
alterparam settle_dc = 1
alterparam tone = 0
reset
optran 1 1 1 0 0 0
option reltol=1e-6 abstol=1e-13
save v(outp) v(outn) v(inp) v(inn)
destroy all
tran 10n 4m 0 20n
if length(time) > 0
  wrdata rectify_filter_reference.txt v(outp)-v(outn) v(inp)-v(inn)
else
  echo "error: the transient did not run, so the deck stops"
  quit 1
end
alterparam tone = 125m
reset
optran 1 1 1 0 0 0
option reltol=1e-6 abstol=1e-13
save v(outp) v(outn) v(inp) v(inn)
destroy all
tran 10n 4m 0 20n
if length(time) > 0
  wrdata rectify_filter.txt v(outp)-v(outn) v(inp)-v(inn)
else
  echo "error: the transient did not run, so the deck stops"
  quit 1
end
.endc
.end
