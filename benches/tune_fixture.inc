* Klavo tune fixture: the whole filter, the master and klavo_ctrl running one search.
* The caller sets .param target_p, f_clk and t_tune, and includes the blocks'
* netlist and benches/ctrl.inc with its logic model before this file.

* supplies ramp from 0 V in 10 us with the register in reset, so the
* operating point needs no logic levels
VDD vdd 0 pwl(0 0 10u {vdd})
VDDB vddb 0 pwl(0 0 10u {vdd})
VCM cm 0 pwl(0 0 10u {vdd/2})
IREF iref 0 1u

* the filter's blocks one by one, and the master on the same lines
XCORE inp inn ap an outp outn vbn vbp vprn vprp vprnc vprpc settle vdd 0 klavo_core
XDAC iref d0 d1 d2 d3 d4 d5 d6 band itune ipr vdd 0 klavo_dac
XBIAS itune ipr vbn vbp vprn vprp vprnc vprpc vdd 0 klavo_bias
XCMFB ap an outp outn vbn vbp vdd 0 klavo_cmfb
XWIT itune 0 cparasitic c=20f
XWIP ipr 0 cparasitic c=20f
XMASTER inp_ref inn_ref vk_p vk_n vbn vbp vprn vprp vprnc vprpc settle m_reset m_step m_centre
+ comp_clk comp_out vcm vdd 0 klavo_master
RIP cm inp 1k
RIN cm inn 1k

* host clock as a triangle: a sharp pulse costs the solver about ten short
* steps at each corner, and the register only needs the crossing of vdd/2
VCLK clock_source 0 pulse(0 {vdd} {20u - 0.25/f_clk} {0.5/f_clk} {0.5/f_clk} 0 {1/f_clk})
RCLK clock_source clk 1k

* reset released between edges, tune for one cycle at t_tune
VRST reset_source 0 pwl(0 0 {20u + 2/f_clk} 0 {20u + 2/f_clk + 2n} {vdd})
RRST reset_source rst_n 1k
VTUNE tune_source 0 pwl(0 0 {t_tune} 0 {t_tune + 2n} {vdd} {t_tune + 1/f_clk} {vdd} {t_tune + 1/f_clk + 2n} 0)
RTUNE tune_source tune 1k
RLOAD 0 load 1k
RBANDIN 0 band_in 1k
RC0 0 code_in0 1k
RC1 0 code_in1 1k
RC2 0 code_in2 1k
RC3 0 code_in3 1k
RC4 0 code_in4 1k
RC5 0 code_in5 1k
RC6 0 code_in6 1k

* target_p, static
.param p0={target_p-2*floor(target_p/2)} p1={floor(target_p/2)-2*floor(target_p/4)}
.param p2={floor(target_p/4)-2*floor(target_p/8)} p3={floor(target_p/8)-2*floor(target_p/16)}
.param p4={floor(target_p/16)-2*floor(target_p/32)}
VP0 target_p0 0 {vdd*p0}
VP1 target_p1 0 {vdd*p1}
VP2 target_p2 0 {vdd*p2}
VP3 target_p3 0 {vdd*p3}
VP4 target_p4 0 {vdd*p4}

XCTRL clk rst_n load band_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ tune target_p0 target_p1 target_p2 target_p3 target_p4 comp_out
+ band d0 d1 d2 d3 d4 d5 d6 settle busy range_flag m_reset m_step m_centre comp_clk vddb 0 klavo_ctrl_tune_tb
