Klavo fg: high-pass corner of every floating gate at codes 0, 127 and the 1 MHz setting
.include cells/klavo_core.spice
.param code=0 band=0 adc_sw=1
.include benches/lpf_tb.inc

* klavo_lpf's blocks placed one by one, so that every gate probe reaches the
* core's extraction
XCORE inp inn ap an outp outn vbn vbp vprn vprp vprnc vprpc settle vdd 0 klavo_core
XDAC iref d0 d1 d2 d3 d4 d5 d6 band itune ipr vdd 0 klavo_dac
XBIAS itune ipr vbn vbp vprn vprp vprnc vprpc vdd 0 klavo_bias
XCMFB ap an outp outn vbn vbp vdd 0 klavo_cmfb
XWIT itune 0 cparasitic c=20f
XWIP ipr 0 cparasitic c=20f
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
optran 1 1 1 0 0 0
echo "operating points: no transient op"
* a failed analysis leaves the vectors of the one before it, so each starts
* with no plot but const and is checked before anything is written
destroy all
op
if length(v(outp)) > 0
else
  echo "error: the first operating point did not converge, so the deck stops"
  quit 1
end
set adc_asked = 1
set wr_singlescale
foreach fg_label 0 127
  alterparam code = $fg_label
  reset
  optran 1 1 1 0 0 0
  destroy all
  ac dec 10 1 1Meg
  if length(v(outp)) > 0
  else
    echo "error: the ac analysis at code $fg_label did not run, so the deck stops"
    quit 1
  end
  wrdata fg-{$fg_label}-nodes.txt v(inp) v(inn) v(ap) v(an) v(outp) v(outn)
  * probes typed by benches/gen_probes.py
  wrdata fg-{$fg_label}-xgm1-x1.txt v(xcore.xgm1.x1.gn) v(xcore.xgm1.x1.gp)
  wrdata fg-{$fg_label}-xgm1-x2.txt v(xcore.xgm1.x2.gn) v(xcore.xgm1.x2.gp)
  wrdata fg-{$fg_label}-xgm1-x3.txt v(xcore.xgm1.x3.gn) v(xcore.xgm1.x3.gp)
  wrdata fg-{$fg_label}-xgm1-x4.txt v(xcore.xgm1.x4.gn) v(xcore.xgm1.x4.gp)
  wrdata fg-{$fg_label}-xgm1-x5.txt v(xcore.xgm1.x5.gn) v(xcore.xgm1.x5.gp)
  wrdata fg-{$fg_label}-xgm1-x6.txt v(xcore.xgm1.x6.gn) v(xcore.xgm1.x6.gp)
  wrdata fg-{$fg_label}-xgm2-x1.txt v(xcore.xgm2.x1.gn) v(xcore.xgm2.x1.gp)
  wrdata fg-{$fg_label}-xgm2-x2.txt v(xcore.xgm2.x2.gn) v(xcore.xgm2.x2.gp)
  wrdata fg-{$fg_label}-xgm2-x3.txt v(xcore.xgm2.x3.gn) v(xcore.xgm2.x3.gp)
  wrdata fg-{$fg_label}-xgm2-x4.txt v(xcore.xgm2.x4.gn) v(xcore.xgm2.x4.gp)
  wrdata fg-{$fg_label}-xgm2-x5.txt v(xcore.xgm2.x5.gn) v(xcore.xgm2.x5.gp)
  wrdata fg-{$fg_label}-xgm2-x6.txt v(xcore.xgm2.x6.gn) v(xcore.xgm2.x6.gp)
  wrdata fg-{$fg_label}-xgm3-x1.txt v(xcore.xgm3.x1.gn) v(xcore.xgm3.x1.gp)
  wrdata fg-{$fg_label}-xgm3-x2.txt v(xcore.xgm3.x2.gn) v(xcore.xgm3.x2.gp)
  wrdata fg-{$fg_label}-xgm3-x3.txt v(xcore.xgm3.x3.gn) v(xcore.xgm3.x3.gp)
  wrdata fg-{$fg_label}-xgm3-x4.txt v(xcore.xgm3.x4.gn) v(xcore.xgm3.x4.gp)
  wrdata fg-{$fg_label}-xgm3-x5.txt v(xcore.xgm3.x5.gn) v(xcore.xgm3.x5.gp)
  wrdata fg-{$fg_label}-xgm3-x6.txt v(xcore.xgm3.x6.gn) v(xcore.xgm3.x6.gp)
  wrdata fg-{$fg_label}-xgm4-x1.txt v(xcore.xgm4.x1.gn) v(xcore.xgm4.x1.gp)
  wrdata fg-{$fg_label}-xgm4-x2.txt v(xcore.xgm4.x2.gn) v(xcore.xgm4.x2.gp)
  wrdata fg-{$fg_label}-xgm4-x3.txt v(xcore.xgm4.x3.gn) v(xcore.xgm4.x3.gp)
  wrdata fg-{$fg_label}-xgm4-x4.txt v(xcore.xgm4.x4.gn) v(xcore.xgm4.x4.gp)
  wrdata fg-{$fg_label}-xgm4-x5.txt v(xcore.xgm4.x5.gn) v(xcore.xgm4.x5.gp)
  wrdata fg-{$fg_label}-xgm4-x6.txt v(xcore.xgm4.x6.gn) v(xcore.xgm4.x6.gp)
  * end of typed probes
end
set target = 1e6
.endc
.include benches/find_code.ctl
.control
echo "band_1mhz = $found_band"
echo "code_1mhz = $found_code"
set fg_label = setting
destroy all
ac dec 10 1 1Meg
if length(v(outp)) > 0
else
  echo "error: the ac analysis at the 1 MHz setting did not run, so the deck stops"
  quit 1
end
wrdata fg-{$fg_label}-nodes.txt v(inp) v(inn) v(ap) v(an) v(outp) v(outn)
* probes typed by benches/gen_probes.py
wrdata fg-{$fg_label}-xgm1-x1.txt v(xcore.xgm1.x1.gn) v(xcore.xgm1.x1.gp)
wrdata fg-{$fg_label}-xgm1-x2.txt v(xcore.xgm1.x2.gn) v(xcore.xgm1.x2.gp)
wrdata fg-{$fg_label}-xgm1-x3.txt v(xcore.xgm1.x3.gn) v(xcore.xgm1.x3.gp)
wrdata fg-{$fg_label}-xgm1-x4.txt v(xcore.xgm1.x4.gn) v(xcore.xgm1.x4.gp)
wrdata fg-{$fg_label}-xgm1-x5.txt v(xcore.xgm1.x5.gn) v(xcore.xgm1.x5.gp)
wrdata fg-{$fg_label}-xgm1-x6.txt v(xcore.xgm1.x6.gn) v(xcore.xgm1.x6.gp)
wrdata fg-{$fg_label}-xgm2-x1.txt v(xcore.xgm2.x1.gn) v(xcore.xgm2.x1.gp)
wrdata fg-{$fg_label}-xgm2-x2.txt v(xcore.xgm2.x2.gn) v(xcore.xgm2.x2.gp)
wrdata fg-{$fg_label}-xgm2-x3.txt v(xcore.xgm2.x3.gn) v(xcore.xgm2.x3.gp)
wrdata fg-{$fg_label}-xgm2-x4.txt v(xcore.xgm2.x4.gn) v(xcore.xgm2.x4.gp)
wrdata fg-{$fg_label}-xgm2-x5.txt v(xcore.xgm2.x5.gn) v(xcore.xgm2.x5.gp)
wrdata fg-{$fg_label}-xgm2-x6.txt v(xcore.xgm2.x6.gn) v(xcore.xgm2.x6.gp)
wrdata fg-{$fg_label}-xgm3-x1.txt v(xcore.xgm3.x1.gn) v(xcore.xgm3.x1.gp)
wrdata fg-{$fg_label}-xgm3-x2.txt v(xcore.xgm3.x2.gn) v(xcore.xgm3.x2.gp)
wrdata fg-{$fg_label}-xgm3-x3.txt v(xcore.xgm3.x3.gn) v(xcore.xgm3.x3.gp)
wrdata fg-{$fg_label}-xgm3-x4.txt v(xcore.xgm3.x4.gn) v(xcore.xgm3.x4.gp)
wrdata fg-{$fg_label}-xgm3-x5.txt v(xcore.xgm3.x5.gn) v(xcore.xgm3.x5.gp)
wrdata fg-{$fg_label}-xgm3-x6.txt v(xcore.xgm3.x6.gn) v(xcore.xgm3.x6.gp)
wrdata fg-{$fg_label}-xgm4-x1.txt v(xcore.xgm4.x1.gn) v(xcore.xgm4.x1.gp)
wrdata fg-{$fg_label}-xgm4-x2.txt v(xcore.xgm4.x2.gn) v(xcore.xgm4.x2.gp)
wrdata fg-{$fg_label}-xgm4-x3.txt v(xcore.xgm4.x3.gn) v(xcore.xgm4.x3.gp)
wrdata fg-{$fg_label}-xgm4-x4.txt v(xcore.xgm4.x4.gn) v(xcore.xgm4.x4.gp)
wrdata fg-{$fg_label}-xgm4-x5.txt v(xcore.xgm4.x5.gn) v(xcore.xgm4.x5.gp)
wrdata fg-{$fg_label}-xgm4-x6.txt v(xcore.xgm4.x6.gn) v(xcore.xgm4.x6.gp)
* end of typed probes
.endc
.end
