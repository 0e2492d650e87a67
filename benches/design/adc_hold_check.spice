ADC hold node design check: the operating point with the switch open, against the hold capacitor's series resistance

* Run from this folder with `ngspice -b adc_hold_check.spice`. The ADC model
* alone at ss, 1.32 V, -20 C with best-case passives, the crossing where the
* whole filter's operating point failed with the switch open. Its hold
* capacitors are the kit's MIM card behind a series resistor rs: 55 mOhm, as
* inside the kit's cap_cmim, then 55 Ohm and 55 kOhm. Only the first leaves
* the hold node's 2 pS beside 18 S, and only there does Newton alone fail.
* "newton = 1" means that Newton converged without gmin or source stepping.
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_ss
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib" res_bcs
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib" cap_bcs
.temp -20
.param vdd=1.32 rs=55m
.option method=gear reltol=1e-4 abstol=1e-9

* benches/adc_load.spice with the series resistor put back
.subckt adc_hold inp inn clk vdd vss
XI1 clk clk_b vdd vss adc_inv w=0.5u
XI2 clk_b gate vdd vss adc_inv w=2u
XSP inp gate sp vss sg13_lv_nmos w=4u l=0.13u
XSN inn gate sn vss sg13_lv_nmos w=4u l=0.13u
RSP sp spc {rs}
RSN sn snc {rs}
CP spc vss cmim_core l=18.2 w=18.2 scale=1
CN snc vss cmim_core l=18.2 w=18.2 scale=1
RLEAKP sp vss 1T noisy=0
RLEAKN sn vss 1T noisy=0
.ends adc_hold
.subckt adc_inv in out vdd vss w=1u
XMN out in vss vss sg13_lv_nmos w={w} l=0.13u
XMP out in vdd vdd sg13_lv_pmos w={2*w} l=0.13u
.ends adc_inv

VDD vdd 0 {vdd}
* the filter's output at mid-supply, the switch open
VOUT out 0 {vdd/2}
XADC out out 0 vdd 0 adc_hold

.control
* The OSDI models load here, so the deck needs no .spiceinit of its own.
pre_set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
optran 1 1 1 0 0 0
* the kit's resistor with gmin and source stepping, as the decks run
destroy all
op
if length(v(xadc.sp)) > 0
  echo "rs 55m with stepping: hold node $&v(xadc.sp) V"
else
  echo "rs 55m with stepping: no operating point"
end
rusage totiter
* Newton alone: no gmin or source steps, so a failure shows as such
foreach rs_label 55m 55 55k
  alterparam rs = $rs_label
  reset
  option gminsteps=0 srcsteps=0
  destroy all
  op
  if length(v(xadc.sp)) > 0
    echo "rs $rs_label: newton = 1, hold node $&v(xadc.sp) V"
  else
    echo "rs $rs_label: newton = 0"
  end
end
.endc
.end
