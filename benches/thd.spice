Klavo thd: 500 mVpp differential at 100 kHz through the filter at the 1 MHz setting
.include cells/klavo_core.spice
.include cells/klavo_lpf.spice
.param code=0 band=0 adc_sw=1
.include benches/lpf_tb.inc

XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 band settle vdd 0 klavo_lpf
* ADC model on the output; adc_clk high closes the switch
XADC outp outn adc_clk vddb 0 adc_load

* 500 mVpp differential, 1 kOhm a side. The tone starts at 6 us, after settle
* has released the gates at 5 us. A tone that runs through the release leaves
* each gate holding the signal of that instant as an offset (about 70 mV
* differential at slow_cold), which decays only over milliseconds.
VIP sp cm dc 0 ac 0.5 sin(0 125m 100k 6u)
VIN sn cm dc 0 ac -0.5 sin(0 -125m 100k 6u)
RIP sp inp 1k
RIN sn inn 1k

* ADC clock, 10 MHz with 1 ns edges, from 4 us on, 1 us before the release;
* until then the switch stays closed, as at the operating point. Each edge
* costs the solver about 35 short steps, and before the release the gates are
* held, so earlier edges change nothing that the window sees (design notes,
* "Run time of the clocked transients").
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
* operating point, released at 5 us. The post script takes the last period
* (10 to 20 us), 4 to 14 us into the tone, before the pseudo-resistors
* rectify. The max step of 10 ns holds between the clock's edges; 5 ns with
* reltol 1e-5 moved THD by 0.02 dB.
alterparam settle_dc = 1
reset
optran 1 1 1 0 0 0
save v(outp) v(outn)
destroy all
tran 2n 20u 0 10n
if length(time) > 0
  wrdata thd.txt v(outp)-v(outn)
else
  echo "error: the transient did not run, so the deck stops"
  quit 1
end
.endc
.end
