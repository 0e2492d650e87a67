Klavo idd: supply current at the 1 MHz setting, ADC switch clocked
.include cells/klavo_core.spice
.include cells/klavo_lpf.spice
.param code=0 band=0 adc_sw=1
.include benches/lpf_tb.inc

XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 band settle vdd 0 klavo_lpf
* ADC model on the output; adc_clk high closes the switch
XADC outp outn adc_clk vddb 0 adc_load

* inputs idle at mid-supply, 1 kOhm a side
VIP sp cm dc 0 ac 0.5
VIN sn cm dc 0 ac -0.5
RIP sp inp 1k
RIN sn inn 1k

VCLK clk_s 0 dc {vdd*adc_sw} pulse(0 {vdd} 0 1n 1n 49n 100n)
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
* operating point, released at 5 us
alterparam settle_dc = 1
reset
optran 1 1 1 0 0 0
save i(VDD)
destroy all
tran 2n 10u 0 5n
* the supply of the IP alone: the clock and the ADC's inverters run on vddb
meas tran supply avg i(VDD) from=6u to=10u
if length(supply) > 0
  let idd_ua = -supply * 1e6
  echo "idd_ua = $&idd_ua"
else
  echo "error: the transient or its mean current failed, so the deck stops"
  quit 1
end
.endc
.end
