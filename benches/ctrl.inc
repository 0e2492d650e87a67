* klavo_ctrl in Icarus through d_cosim, with analog pins on both sides

.subckt klavo_ctrl_tb clk rst_n load band_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 band code0 code1 code2 code3 code4 code5 code6 settle vdd vss

* inputs, sensed against vss at mid-supply
* A single threshold avoids an unknown state on slow edges, which Icarus would
* take as a second clock edge.
aadc [%vd(code_in6 vss) %vd(code_in5 vss) %vd(code_in4 vss) %vd(code_in3 vss)
+ %vd(code_in2 vss) %vd(code_in1 vss) %vd(code_in0 vss) %vd(band_in vss)
+ %vd(load vss) %vd(rst_n vss) %vd(clk vss)]
+ [din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0] klavo_ctrl_adc
.model klavo_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2}

* logic
* The first bit of each vector is its most significant one (digital_in[10] and
* digital_out[8] of klavo_ctrl_cosim).
* Each deck carries the model card klavo_ctrl_logic and names the compiled
* logic "$ROOT/build/rtl/klavo_ctrl.vvp", which signoff links into the run
* folder. ngspice neither expands $ROOT in a model card nor keeps its case, so
* a plain run from the project root strips the prefix from the deck first:
*   sed 's|\$ROOT/||g' DECK | ngspice -b
alogic [din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0]
+ [dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] klavo_ctrl_logic

* outputs
adac [dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [level_settle level_band level6 level5 level4 level3 level2 level1 level0] klavo_ctrl_dac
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

.ends klavo_ctrl_tb
