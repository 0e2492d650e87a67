Klavo startup: supply ramp with the trim register in reset, then code steps to 0, 127 and 18
.include cells/klavo_core.spice
.include benches/adc_load.spice
.include $ROOT/benches/ctrl.inc
.model klavo_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/klavo_ctrl.vvp"]

* supplies ramp from 0 V in 10 us; the input common mode follows
VDD vdd 0 pwl(0 0 10u {vdd})
VDDB vddb 0 pwl(0 0 10u {vdd})
VCM cm 0 pwl(0 0 10u {vdd/2})
IREF iref 0 1u

* klavo_lpf's blocks placed one by one, so that every gate probe reaches the
* core's extraction
XCORE inp inn ap an outp outn vbn vbp vprn vprp vprnc vprpc settle vdd 0 klavo_core
XDAC iref d0 d1 d2 d3 d4 d5 d6 band itune ipr vdd 0 klavo_dac
XBIAS itune ipr vbn vbp vprn vprp vprnc vprpc vdd 0 klavo_bias
XCMFB ap an outp outn vbn vbp vdd 0 klavo_cmfb
XWIT itune 0 cparasitic c=20f
XWIP ipr 0 cparasitic c=20f
XADC outp outn vddb vddb 0 adc_load
RIP cm inp 1k
RIN cm inn 1k

* host: 10 MHz clock, the fastest allowed, so settle is at its shortest.
* The clock runs in bursts of 540 cycles around the reset release and each
* load, which covers the 512 cycles of settle; between bursts the register
* holds and the clock's edges would only slow the run.
* The clock is a triangle rather than a pulse, because every corner of a sharp
* pulse is a breakpoint that costs the solver about ten short steps. The
* register sees a rising edge where the triangle crosses vdd/2, at 19.5 us and
* every 100 ns after it within a burst.
VCLK1 clock_1 0 pulse(0 {vdd} 19.475u 50n 50n 0 100n 540)
VCLK2 clock_2 clock_1 pulse(0 {vdd} 119.475u 50n 50n 0 100n 540)
VCLK3 clock_3 clock_2 pulse(0 {vdd} 219.475u 50n 50n 0 100n 540)
VCLK4 clock_source clock_3 pulse(0 {vdd} 319.475u 50n 50n 0 100n 540)
RCLK clock_source clk 1k

* reset released in step with the clock, loads of one cycle every 100 us
* A load leaves 51.2 us of settle, the gate sample 20 us later and about 30 us
* of settled nodes before the next one. An edge is seen up to one max step
* (25 ns) late, so each load pulse is centred on a rising crossing.
VRST reset_source 0 pwl(0 0 20.05u 0 20.052u {vdd})
RRST reset_source rst_n 1k
VLOAD load_source 0 pwl(0 0 120.05u 0 120.052u {vdd} 120.15u {vdd} 120.152u 0
+ 220.05u 0 220.052u {vdd} 220.15u {vdd} 220.152u 0 320.05u 0 320.052u {vdd} 320.15u {vdd} 320.152u 0)
RLOAD load_source load 1k

* code_in: 0 for the first load, 127 for the second, 18 for the third, all in band 0
RBANDIN 0 band_in 1k
VONE one_source 0 pwl(0 0 200u 0 200.002u {vdd})
VPART part_source 0 pwl(0 0 200u 0 200.002u {vdd} 300u {vdd} 300.002u 0)
RC0 part_source code_in0 1k
RC1 one_source code_in1 1k
RC2 part_source code_in2 1k
RC3 part_source code_in3 1k
RC4 one_source code_in4 1k
RC5 part_source code_in5 1k
RC6 part_source code_in6 1k

XCTRL clk rst_n load band_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ band d0 d1 d2 d3 d4 d5 d6 settle vddb 0 klavo_ctrl_tb

.control
* A missing file would leave d_cosim waiting forever, so stop here instead.
setcs compiled = `ls $ROOT/build/rtl/klavo_ctrl.vvp 2>/dev/null | wc -l`
if $compiled = 0
  echo Error: build/rtl/klavo_ctrl.vvp is missing and make rtl builds it
  quit 1
end

* The max step of 25 ns puts a time point strictly inside every clock half
* period, so the bridge misses no edge of the triangle. With 50 ns the time
* points can land on the crossings alone, and a whole burst goes uncounted.
destroy all
tran 0.5u 420u 0 25n
if length(time) > 0
else
  echo "error: the transient did not run, so the deck stops"
  quit 1
end

* on a 0.5 us grid: the nodes, and every floating gate with its own bias line
linearize
set wr_singlescale
wrdata startup-nodes.txt v(vdd) v(cm) v(settle) v(load) v(ap) v(an) v(outp) v(outn)
* probes typed by benches/gen_probes.py
wrdata startup-xgm1-x1.txt v(vbn) v(xcore.xgm1.x1.gn) v(vbp) v(xcore.xgm1.x1.gp)
wrdata startup-xgm1-x2.txt v(vbn) v(xcore.xgm1.x2.gn) v(vbp) v(xcore.xgm1.x2.gp)
wrdata startup-xgm1-x3.txt v(vbn) v(xcore.xgm1.x3.gn) v(vbp) v(xcore.xgm1.x3.gp)
wrdata startup-xgm1-x4.txt v(vbn) v(xcore.xgm1.x4.gn) v(vbp) v(xcore.xgm1.x4.gp)
wrdata startup-xgm1-x5.txt v(vbn) v(xcore.xgm1.x5.gn) v(vbp) v(xcore.xgm1.x5.gp)
wrdata startup-xgm1-x6.txt v(vbn) v(xcore.xgm1.x6.gn) v(vbp) v(xcore.xgm1.x6.gp)
wrdata startup-xgm2-x1.txt v(vbn) v(xcore.xgm2.x1.gn) v(vbp) v(xcore.xgm2.x1.gp)
wrdata startup-xgm2-x2.txt v(vbn) v(xcore.xgm2.x2.gn) v(vbp) v(xcore.xgm2.x2.gp)
wrdata startup-xgm2-x3.txt v(vbn) v(xcore.xgm2.x3.gn) v(vbp) v(xcore.xgm2.x3.gp)
wrdata startup-xgm2-x4.txt v(vbn) v(xcore.xgm2.x4.gn) v(vbp) v(xcore.xgm2.x4.gp)
wrdata startup-xgm2-x5.txt v(vbn) v(xcore.xgm2.x5.gn) v(vbp) v(xcore.xgm2.x5.gp)
wrdata startup-xgm2-x6.txt v(vbn) v(xcore.xgm2.x6.gn) v(vbp) v(xcore.xgm2.x6.gp)
wrdata startup-xgm3-x1.txt v(vbn) v(xcore.xgm3.x1.gn) v(vbp) v(xcore.xgm3.x1.gp)
wrdata startup-xgm3-x2.txt v(vbn) v(xcore.xgm3.x2.gn) v(vbp) v(xcore.xgm3.x2.gp)
wrdata startup-xgm3-x3.txt v(vbn) v(xcore.xgm3.x3.gn) v(vbp) v(xcore.xgm3.x3.gp)
wrdata startup-xgm3-x4.txt v(vbn) v(xcore.xgm3.x4.gn) v(vbp) v(xcore.xgm3.x4.gp)
wrdata startup-xgm3-x5.txt v(vbn) v(xcore.xgm3.x5.gn) v(vbp) v(xcore.xgm3.x5.gp)
wrdata startup-xgm3-x6.txt v(vbn) v(xcore.xgm3.x6.gn) v(vbp) v(xcore.xgm3.x6.gp)
wrdata startup-xgm4-x1.txt v(vbn) v(xcore.xgm4.x1.gn) v(vbp) v(xcore.xgm4.x1.gp)
wrdata startup-xgm4-x2.txt v(vbn) v(xcore.xgm4.x2.gn) v(vbp) v(xcore.xgm4.x2.gp)
wrdata startup-xgm4-x3.txt v(vbn) v(xcore.xgm4.x3.gn) v(vbp) v(xcore.xgm4.x3.gp)
wrdata startup-xgm4-x4.txt v(vbn) v(xcore.xgm4.x4.gn) v(vbp) v(xcore.xgm4.x4.gp)
wrdata startup-xgm4-x5.txt v(vbn) v(xcore.xgm4.x5.gn) v(vbp) v(xcore.xgm4.x5.gp)
wrdata startup-xgm4-x6.txt v(vbn) v(xcore.xgm4.x6.gn) v(vbp) v(xcore.xgm4.x6.gp)
* end of typed probes
.endc
.end
