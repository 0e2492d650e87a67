* klavo_comp: behavioural stand-in for the tuning comparator, until the transistor cell arrives
* Ideal: no offset, no kickback, no input capacitance, no supply current. It
* decides on the rising crossing of clk through vdd/2 and holds outp until
* the next rising crossing, like the SR latch of the real cell.
.subckt klavo_comp inp inn refp refn clk outp vdd vss

* sign of the difference, resolved to 10 uV
BSIGN sign vss V = 0.5 + 0.5 * tanh(((v(inp) - v(inn)) - (v(refp) - v(refn))) / 10u)
BCLK clk_norm vss V = v(clk, vss) / max(v(vdd, vss), 0.1)

AIN [sign clk_norm] [sign_d clk_d] comp_adc
ALATCH sign_d clk_d null null outp_d outp_b_d comp_dff
AOUT [outp_d] [outp_level] comp_dac
BOUT outp vss V = v(vdd, vss) * v(outp_level)

.model comp_adc adc_bridge(in_low=0.45 in_high=0.55)
.model comp_dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=100p fall_delay=100p)
.model comp_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)
.ends klavo_comp
