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
* The clock is a digital node that runs throughout: its edges reach the logic
* as events and cost the solver no time points. Rising edges fall on every
* multiple of 100 ns, from 100 ns on.
VCTL clock_control 0 0
ACLK clock_control clk host_clock
.model host_clock d_osc(cntl_array=[-1 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12)

* reset released in step with the clock, loads of one cycle every 100 us
* A load leaves 51.2 us of settle, the gate sample 20 us later and about 30 us
* of settled nodes before the next one. Each load pulse is centred on a rising
* edge.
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

* max step 0.5 us, the output grid; the truncation error sets the steps within
* it. Halving it with reltol tightened tenfold moves the figures by less than a
* tenth of their margins (design notes, "The startup bench's clock").
destroy all
tran 0.5u 420u 0 0.5u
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
