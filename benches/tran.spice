Klavo tran: 100 kHz and 4 MHz tones through the filter at the 1 MHz setting
.include cells/klavo_core.spice
.include cells/klavo_lpf.spice
.param code=0 band=0 adc_sw=1
.include benches/lpf_tb.inc

XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 band settle vdd 0 klavo_lpf
* ADC model on the output; adc_clk high closes the switch
XADC outp outn adc_clk vddb 0 adc_load

* two tones of 100 mVpp differential each, 1 kOhm a side
VIP1 sp1 cm dc 0 ac 0.5 sin(0 25m 100k)
VIP2 sp sp1 dc 0 sin(0 25m 4Meg)
VIN1 sn1 cm dc 0 ac -0.5 sin(0 -25m 100k)
VIN2 sn sn1 dc 0 sin(0 -25m 4Meg)
RIP sp inp 1k
RIN sn inn 1k

* ADC clock, 10 MHz with 1 ns edges; its dc level holds the switch for the
* search. It starts at 4 us, 1 us before the release, and until then the
* switch stays closed, as at the operating point (design notes, "Run time of
* the clocked transients").
VCLK clk_s 0 dc {vdd*adc_sw} pulse({vdd} 0 4u 1n 1n 49n 100n)
RCLK clk_s adc_clk 1k

.control
optran 1 1 1 0 0 0
echo "operating points: no transient op"
* a failed analysis leaves the vectors of the one before it, so each starts
* with no plot but const and is checked before anything is printed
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

* the transient starts from the settled state: settle high through its
* operating point, released at 5 us. The post script reads both tones over
* the last 10 us (10 to 20 us).
alterparam settle_dc = 1
reset
optran 1 1 1 0 0 0
save v(outp) v(outn) v(inp) v(inn)
destroy all
tran 2n 20u 0 5n
if length(time) > 0
  set wr_singlescale
  wrdata tran.txt v(outp)-v(outn) v(inp)-v(inn)
else
  echo "error: the transient did not run, so the deck stops"
  quit 1
end
.endc
.end
