klavo_ctrl through d_cosim: settle time, band and code after reset and two loads, then a search

.include $ROOT/benches/ctrl.inc
.model klavo_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/klavo_ctrl.vvp"]
.param vdd=1.2

* supply and host
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 48n 100n)
rclock clock_source clk 1k
vreset reset_source 0 pwl(0 0 1.025u 0 1.027u {vdd})
rreset reset_source rst_n 1k
vload load_source 0 pwl(0 0 70.025u 0 70.027u {vdd} 70.125u {vdd} 70.127u 0
+ 140.025u 0 140.027u {vdd} 140.125u {vdd} 140.127u 0)
rload load_source load 1k
vcode code_source 0 pwl(0 0 100u 0 100.002u {vdd})
rband code_source band_in 1k
rcode0 code_source code_in0 1k
rcode1 code_source code_in1 1k
rcode2 code_source code_in2 1k
rcode3 code_source code_in3 1k
rcode4 code_source code_in4 1k
rcode5 code_source code_in5 1k
rcode6 code_source code_in6 1k

* tune at 220 us with target_p = 8
vtune tune_source 0 pwl(0 0 220.025u 0 220.027u {vdd} 220.125u {vdd} 220.127u 0)
rtune tune_source tune 1k
vwindow window_source 0 {vdd}
rwindow window_source target_p3 1k
rp0 target_p0 0 1k
rp1 target_p1 0 1k
rp2 target_p2 0 1k
rp4 target_p4 0 1k

xctrl clk rst_n load band_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ tune target_p0 target_p1 target_p2 target_p3 target_p4 comp_out
+ band code0 code1 code2 code3 code4 code5 code6 settle
+ busy range_flag m_reset m_step m_centre comp_clk vdd 0 klavo_ctrl_tune_tb

* comparator stand-in
* The master's cutoff is taken as code + 16 in band 0 and a quarter of it in
* band 1, against a target of 59.6 raised by half a step while m_centre is
* high, so the search must end on band 0, code 44. A flop clocked by comp_clk
* holds the decision like the comparator's latch.
bdecide decide 0 v = (v(value) + 16) * (1 - 0.75 * v(band) / {vdd}) > 59.6 + 0.5 * v(m_centre) / {vdd} ? {vdd} : 0
adecide [decide comp_clk] [decide_d comp_clk_d] demo_adc
.model demo_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
alatch decide_d comp_clk_d null null latched latched_n demo_latch
.model demo_latch d_dff
alevel [latched] [comp_level] demo_dac
.model demo_dac dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rcomp comp_level comp_out 1k
ccomp comp_out 0 20f

* pin loads
csettle settle 0 20f
cband band 0 20f
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
ccode6 code6 0 20f
cbusy busy 0 20f
crange range_flag 0 20f
cmreset m_reset 0 50f
cmstep m_step 0 50f
cmcentre m_centre 0 20f
ccompclk comp_clk 0 20f

* code as a number
bvalue value 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6)) / {vdd}

.control
* A missing file would leave d_cosim waiting forever, so stop here instead.
* setcs keeps the path's case, which let and set would lower
setcs compiled = `ls $ROOT/build/rtl/klavo_ctrl.vvp 2>/dev/null | wc -l`
if $compiled = 0
  echo Error: build/rtl/klavo_ctrl.vvp is missing and make rtl builds it
  quit 1
end

save v(vdd) v(rst_n) v(load) v(settle) v(band) v(value) v(tune) v(busy) v(range_flag) v(m_reset) v(comp_clk)
+ v(m_centre)
tran 10n 800u
if length(time) > 0
else
  echo "error: the transient did not run, so the deck stops"
  quit 1
end

* figures
meas tran supply find v(vdd) at = 1u
let half = supply / 2
meas tran release when v(rst_n) = $&half rise = 1
meas tran load_zero when v(load) = $&half rise = 1
meas tran load_full when v(load) = $&half rise = 2
meas tran end_reset when v(settle) = $&half fall = 1
meas tran end_zero when v(settle) = $&half fall = 2
meas tran end_full when v(settle) = $&half fall = 3
meas tran code_reset find v(value) at = 60u
meas tran code_after_zero find v(value) at = 130u
meas tran code_after_full find v(value) at = 210u
meas tran band_reset find v(band) at = 60u
meas tran band_after_zero find v(band) at = 130u
meas tran band_after_full find v(band) at = 210u
let settle_reset_us = (end_reset - release) * 1e6
let settle_zero_us = (end_zero - load_zero) * 1e6
let settle_full_us = (end_full - load_full) * 1e6
print settle_reset_us settle_zero_us settle_full_us

* the search
meas tran tune_at when v(tune) = $&half rise = 1
meas tran busy_rise when v(busy) = $&half rise = 1
meas tran busy_fall when v(busy) = $&half fall = 1
meas tran window_start when v(m_reset) = $&half fall = 1
meas tran window_end when v(comp_clk) = $&half rise = 1
meas tran centring when v(m_centre) = $&half rise = 1
meas tran code_found find v(value) at = 790u
meas tran band_found find v(band) at = 790u
meas tran range_found find v(range_flag) at = 790u
let search_us = (busy_fall - busy_rise) * 1e6
let window_ns = (window_end - window_start) * 1e9
print search_us window_ns code_found band_found range_found
.endc
.end
