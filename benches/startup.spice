Klavo startup: supply ramp with the trim register in reset, then code steps to 0, 127 and 18
.include cells/klavo_core.spice
.include cells/klavo_lpf.spice
.include benches/adc_load.spice
.include $ROOT/benches/ctrl.inc
.model klavo_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/klavo_ctrl.vvp"]

* supplies ramp from 0 V in 10 us; the input common mode follows
VDD vdd 0 pwl(0 0 10u {vdd})
VDDB vddb 0 pwl(0 0 10u {vdd})
VCM cm 0 pwl(0 0 10u {vdd/2})
IREF iref 0 1u

XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 settle vdd 0 klavo_lpf
XADC outp outn vddb vddb 0 adc_load
RIP cm inp 1k
RIN cm inn 1k

* host: 10 MHz clock, the fastest allowed, so settle is at its shortest.
* The clock runs in bursts of 700 cycles around the reset release and each
* load, which covers the 512 cycles of settle; between bursts the register
* holds and the clock's edges would only slow the run.
VCLK1 clock_1 0 pulse(0 {vdd} 19.5u 2n 2n 48n 100n 700)
VCLK2 clock_2 clock_1 pulse(0 {vdd} 199.5u 2n 2n 48n 100n 700)
VCLK3 clock_3 clock_2 pulse(0 {vdd} 349.5u 2n 2n 48n 100n 700)
VCLK4 clock_source clock_3 pulse(0 {vdd} 499.5u 2n 2n 48n 100n 700)
RCLK clock_source clk 1k

* reset released in step with the clock, loads of one cycle
VRST reset_source 0 pwl(0 0 20.05u 0 20.052u {vdd})
RRST reset_source rst_n 1k
VLOAD load_source 0 pwl(0 0 200.025u 0 200.027u {vdd} 200.125u {vdd} 200.127u 0
+ 350.025u 0 350.027u {vdd} 350.125u {vdd} 350.127u 0 500.025u 0 500.027u {vdd} 500.125u {vdd} 500.127u 0)
RLOAD load_source load 1k

* code_in: 0 for the first load, 127 for the second, 18 for the third
VONE one_source 0 pwl(0 0 300u 0 300.002u {vdd})
VPART part_source 0 pwl(0 0 300u 0 300.002u {vdd} 450u {vdd} 450.002u 0)
RC0 part_source code_in0 1k
RC1 one_source code_in1 1k
RC2 part_source code_in2 1k
RC3 part_source code_in3 1k
RC4 one_source code_in4 1k
RC5 part_source code_in5 1k
RC6 part_source code_in6 1k

XCTRL clk rst_n load code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ d0 d1 d2 d3 d4 d5 d6 settle vddb 0 klavo_ctrl_tb

.control
* A missing file would leave d_cosim waiting forever, so stop here instead.
setcs compiled = `ls $ROOT/build/rtl/klavo_ctrl.vvp 2>/dev/null | wc -l`
if $compiled = 0
  echo Error: build/rtl/klavo_ctrl.vvp is missing and make rtl builds it
  quit 1
end

tran 0.5u 650u 0 50n

* on a 0.5 us grid: the nodes, and every floating gate with its own bias line
linearize
set wr_singlescale
wrdata startup-nodes.txt v(vdd) v(cm) v(settle) v(load) v(xdut.ap) v(xdut.an) v(outp) v(outn)
foreach cell xgm1 xgm2 xgm3 xgm4
  foreach inverter x1 x2 x3 x4 x5 x6
    wrdata startup-{$cell}-{$inverter}.txt v(xdut.vbn) v(xdut.xcore.{$cell}.{$inverter}.gn) v(xdut.vbp) v(xdut.xcore.{$cell}.{$inverter}.gp)
  end
end
.endc
.end
