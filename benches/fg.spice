Klavo fg: high-pass corner of every floating gate at codes 0, 127 and the 1 MHz setting
.include cells/klavo_core.spice
.include cells/klavo_lpf.spice
.param code=0 adc_sw=1
.include benches/lpf_tb.inc

XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 settle vdd 0 klavo_lpf
* ADC model on the output; adc_clk high closes the switch
XADC outp outn adc_clk vddb 0 adc_load

VIP sp cm dc 0 ac 0.5
VIN sn cm dc 0 ac -0.5
RIP sp inp 1k
RIN sn inn 1k
VCLK adc_clk 0 {vdd*adc_sw}

* Each gate is written with the nodes that its input capacitor hangs on, from
* 1 Hz to 1 MHz; klavo.benchpost fg finds where each ratio falls 3 dB below its
* 1 MHz value.
.control
optran 1 1 1 2u 20m 0
op
set adc_asked = 1
set wr_singlescale
foreach fg_code 0 127
  alterparam code = $fg_code
  reset
  optran 1 1 1 2u 20m 0
  ac dec 10 1 1Meg
  wrdata fg-{$fg_code}-nodes.txt v(inp) v(inn) v(xdut.ap) v(xdut.an) v(outp) v(outn)
  foreach cell xgm1 xgm2 xgm3 xgm4
    foreach inverter x1 x2 x3 x4 x5 x6
      wrdata fg-{$fg_code}-{$cell}-{$inverter}.txt v(xdut.xcore.{$cell}.{$inverter}.gn) v(xdut.xcore.{$cell}.{$inverter}.gp)
    end
  end
end
set target = 1e6
.endc
.include benches/find_code.ctl
.control
echo "code_1mhz = $found_code"
ac dec 10 1 1Meg
wrdata fg-setting-nodes.txt v(inp) v(inn) v(xdut.ap) v(xdut.an) v(outp) v(outn)
foreach cell xgm1 xgm2 xgm3 xgm4
  foreach inverter x1 x2 x3 x4 x5 x6
    wrdata fg-setting-{$cell}-{$inverter}.txt v(xdut.xcore.{$cell}.{$inverter}.gn) v(xdut.xcore.{$cell}.{$inverter}.gp)
  end
end
.endc
.end
