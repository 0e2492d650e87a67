Klavo rectify-filter: the whole filter's cutoff after its gates settle under the rated tone
.include cells/klavo_core.spice
.include cells/klavo_lpf.spice
.param code=0 adc_sw=1 tone=125m probe_low=700k probe_high=1.4Meg
.include benches/lpf_tb.inc

XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 settle vdd 0 klavo_lpf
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
op
let adc_now = v(adc_req)
set adc_asked = "$&adc_now"
set target = 1e6
.endc
.include benches/find_code.ctl
.control
echo "code_1mhz = $found_code"

* small-signal response at the same code
ac dec 50 10k 30Meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata rectify_filter_ac.txt h

* Probes on a 5 kHz grid, off every harmonic of 100 kHz, so a 200 us window
* holds whole periods of all three tones and no harmonic lands on a probe.
let low_hz = 10e3 * floor(0.7 * $found_f0 / 10e3) + 5e3
let high_hz = 10e3 * floor(1.4 * $found_f0 / 10e3) + 5e3
echo "probe_low_hz = $&low_hz"
echo "probe_high_hz = $&high_hz"
alterparam probe_low = $&low_hz
alterparam probe_high = $&high_hz

* Both runs start from the operating point with settle low, because the
* kick of a settle release moves the cutoff by a few percent for a
* millisecond. The probes alone give the reference, so that whatever the
* gates still do without the tone cancels.
set wr_singlescale
alterparam tone = 0
reset
save v(outp) v(outn) v(inp) v(inn)
tran 10n 6m 0 20n
wrdata rectify_filter_reference.txt v(outp)-v(outn) v(inp)-v(inn)
alterparam tone = 125m
reset
save v(outp) v(outn) v(inp) v(inn)
tran 10n 6m 0 20n
wrdata rectify_filter.txt v(outp)-v(outn) v(inp)-v(inn)
.endc
.end
