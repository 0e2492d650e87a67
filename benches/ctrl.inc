* klavo_ctrl in Icarus through d_cosim, with analog pins on both sides

* every input pin's bridge, the clock's of klavo_ctrl_tune_tb included. A
* single threshold avoids an unknown state on slow edges, which Icarus would
* take as a second clock edge.
.model klavo_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2}

* klavo_ctrl_logic_tb takes the host clock as a digital node, dclk; every other
* pin is analog. A digital clock costs the transient no time points: its edges
* reach the logic as events, and only a change of the outputs asks the solver
* for a step. klavo_ctrl_tune_tb and klavo_ctrl_tb below put a pin of either
* kind in front of it.
.subckt klavo_ctrl_logic_tb dclk rst_n load band_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ tune target_p0 target_p1 target_p2 target_p3 target_p4 comp_out
+ band code0 code1 code2 code3 code4 code5 code6 settle
+ busy range_flag m_reset m_step m_centre comp_clk vdd vss

* inputs, sensed against vss at mid-supply
aadc [%vd(comp_out vss) %vd(target_p4 vss) %vd(target_p3 vss) %vd(target_p2 vss)
+ %vd(target_p1 vss) %vd(target_p0 vss) %vd(tune vss)
+ %vd(code_in6 vss) %vd(code_in5 vss) %vd(code_in4 vss) %vd(code_in3 vss)
+ %vd(code_in2 vss) %vd(code_in1 vss) %vd(code_in0 vss) %vd(band_in vss)
+ %vd(load vss) %vd(rst_n vss)]
+ [din17 din16 din15 din14 din13 din12 din11
+ din10 din9 din8 din7 din6 din5 din4 din3 din2 din1] klavo_ctrl_adc

* logic
* The first bit of each vector is its most significant one (digital_in[17] and
* digital_out[14] of klavo_ctrl_cosim).
* Each deck carries the model card klavo_ctrl_logic and names the compiled
* logic "$ROOT/build/rtl/klavo_ctrl.vvp", which signoff links into the run
* folder. ngspice neither expands $ROOT in a model card nor keeps its case, so
* a plain run from the project root strips the prefix from the deck first:
*   sed 's|\$ROOT/||g' DECK | ngspice -b
alogic [din17 din16 din15 din14 din13 din12 din11
+ din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 dclk]
+ [dout14 dout13 dout12 dout11 dout10 dout9
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] klavo_ctrl_logic

* outputs
adac [dout14 dout13 dout12 dout11 dout10 dout9
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [level_comp_clk level_m_centre level_m_step level_m_reset level_range_flag level_busy
+ level_settle level_band level6 level5 level4 level3 level2 level1 level0] klavo_ctrl_dac
.model klavo_ctrl_dac dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* drivers on the supply pins
* The high level follows v(vdd, vss), so the outputs stay within the rails
* while the supply ramps up with the logic in reset.
bsettle drive_settle vss v = v(level_settle) * v(vdd, vss) / {vdd}
bband drive_band vss v = v(level_band) * v(vdd, vss) / {vdd}
bcode0 drive0 vss v = v(level0) * v(vdd, vss) / {vdd}
bcode1 drive1 vss v = v(level1) * v(vdd, vss) / {vdd}
bcode2 drive2 vss v = v(level2) * v(vdd, vss) / {vdd}
bcode3 drive3 vss v = v(level3) * v(vdd, vss) / {vdd}
bcode4 drive4 vss v = v(level4) * v(vdd, vss) / {vdd}
bcode5 drive5 vss v = v(level5) * v(vdd, vss) / {vdd}
bcode6 drive6 vss v = v(level6) * v(vdd, vss) / {vdd}
bbusy drive_busy vss v = v(level_busy) * v(vdd, vss) / {vdd}
brange drive_range_flag vss v = v(level_range_flag) * v(vdd, vss) / {vdd}
bmreset drive_m_reset vss v = v(level_m_reset) * v(vdd, vss) / {vdd}
bmstep drive_m_step vss v = v(level_m_step) * v(vdd, vss) / {vdd}
bmcentre drive_m_centre vss v = v(level_m_centre) * v(vdd, vss) / {vdd}
bcompclk drive_comp_clk vss v = v(level_comp_clk) * v(vdd, vss) / {vdd}

* source resistance
rsettle drive_settle settle 1k
rband drive_band band 1k
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
rcode5 drive5 code5 1k
rcode6 drive6 code6 1k
rbusy drive_busy busy 1k
rrange drive_range_flag range_flag 1k
rmreset drive_m_reset m_reset 1k
rmstep drive_m_step m_step 1k
rmcentre drive_m_centre m_centre 1k
rcompclk drive_comp_clk comp_clk 1k

.ends klavo_ctrl_logic_tb

* the search's bench: the host clock as an analog pin, sensed like the others
.subckt klavo_ctrl_tune_tb clk rst_n load band_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ tune target_p0 target_p1 target_p2 target_p3 target_p4 comp_out
+ band code0 code1 code2 code3 code4 code5 code6 settle
+ busy range_flag m_reset m_step m_centre comp_clk vdd vss
aclk [%vd(clk vss)] [dclk] klavo_ctrl_adc
xlogic dclk rst_n load band_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ tune target_p0 target_p1 target_p2 target_p3 target_p4 comp_out
+ band code0 code1 code2 code3 code4 code5 code6 settle
+ busy range_flag m_reset m_step m_centre comp_clk vdd vss klavo_ctrl_logic_tb
.ends klavo_ctrl_tune_tb

* the register alone, clocked by a digital node, with the search's inputs tied
* low and its outputs open
.subckt klavo_ctrl_tb dclk rst_n load band_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ band code0 code1 code2 code3 code4 code5 code6 settle vdd vss
xregister dclk rst_n load band_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ vss vss vss vss vss vss vss
+ band code0 code1 code2 code3 code4 code5 code6 settle
+ busy range_flag m_reset m_step m_centre comp_clk vdd vss klavo_ctrl_logic_tb
.ends klavo_ctrl_tb
