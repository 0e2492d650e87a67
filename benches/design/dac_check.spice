klavo_dac design check: transfer in both bands, compliance, settling and supply current

* Run from any folder with DAC_HEADER naming a corner header (models, .temp,
* .param vdd and, for mismatch, .option seed) and DAC_NETLIST the DAC's
* schematic or its extraction.
.include $DAC_HEADER
.include $DAC_NETLIST

.param tcode = 2u
.param tedge = 10n
.csparam tcode = {tcode}
.csparam tedge = {tedge}
.option method=gear reltol=1e-5

vdd vdd 0 {vdd}

* host reference sink
iref iref 0 1u

* code pins, counting 0 to 127 at one code per tcode
vcode0 code0 0 dc 0 pulse(0 {vdd} {tcode} {tedge} {tedge} {tcode-tedge} {2*tcode})
vcode1 code1 0 dc 0 pulse(0 {vdd} {2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vcode2 code2 0 dc 0 pulse(0 {vdd} {4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vcode3 code3 0 dc 0 pulse(0 {vdd} {8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vcode4 code4 0 dc 0 pulse(0 {vdd} {16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vcode5 code5 0 dc 0 pulse(0 {vdd} {32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
vcode6 code6 0 dc 0 pulse(0 {vdd} {64*tcode} {tedge} {tedge} {64*tcode-tedge} {128*tcode})
rcode0 code0 d0 1k
rcode1 code1 d1 1k
rcode2 code2 d2 1k
rcode3 code3 d3 1k
rcode4 code4 d4 1k
rcode5 code5 d5 1k
rcode6 code6 d6 1k

* range bit, low for band 0 and high for the low band
vband bandpin 0 0
rband bandpin band 1k

xdac iref d0 d1 d2 d3 d4 d5 d6 band itune ipr vdd 0 klavo_dac

* bias block stand-in: 5 pF (at typ) and a 4u/2u NMOS diode on itune, a 1u/2u
* diode on ipr
vtune itune vbn 0
xcload vbn 0 cap_cmim w=57.7u l=57.7u
vdiode vbn diode 0
xdiode diode diode 0 0 sg13_lv_nmos w=4u l=2u
vpr ipr prdiode 0
xprdiode prdiode prdiode 0 0 sg13_lv_nmos w=1u l=2u

* Compliance forcing path. It stays at 1 TOhm except during the compliance
* sweep, where it drops to 1 kOhm and pulls vbn against the diode.
rforce vbn force 1e12
vforce force 0 0.45

.control
* The OSDI models load here, so the deck needs no .spiceinit of its own.
pre_set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set numdgt=6
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* compliance at codes 0 and 127
alter rforce = 1e3
set label = 0
foreach high 0 $supply
  alter vcode0 dc = $high
  alter vcode1 dc = $high
  alter vcode2 dc = $high
  alter vcode3 dc = $high
  alter vcode4 dc = $high
  alter vcode5 dc = $high
  alter vcode6 dc = $high
  save i(vtune) v(vbn)
  dc vforce 0.1 0.9 5m
  unlet inominal
  meas dc inominal find i(vtune) when v(vbn)=0.45
  let inside = (v(vbn) ge 0.25) * (v(vbn) le 0.7)
  let deviation = vecmax(inside * abs(i(vtune) / inominal - 1)) * 100
  set name = compliance_code{$label}_pct
  echo "$name = $&deviation"
  set label = 127
end
alter rforce = 1e12
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
alter vcode6 dc = 0

* transfer: one code per tcode, sampled at 90 % of each code, in band 0 and
* then in the low band, whose figures carry the prefix low_
set prefix = ""
set unit_scale = 1
foreach band_level 0 $supply
alter vband dc = $band_level
let step = 0.1 * tcode
let stop = 128 * tcode
save i(vtune) i(vpr) i(vdd) v(iref)
tran $&step $&stop 0 $&step
linearize i(vtune) i(vpr) i(vdd) v(iref)
let current = vector(128)
let replica = vector(128)
let code = 0
while code < 128
  let index = code * 10 + 9
  let current[code] = i(vtune)[index]
  let replica[code] = i(vpr)[index]
  let code = code + 1
end

let unit = 1u / 16 / $unit_scale
let lsb = (current[127] - current[0]) / 127
let dnl = (current[1,127] - current[0,126]) / lsb - 1
let codes = vector(128)
let inl = (current - current[0]) / lsb - codes
let dnl_max = vecmax(abs(dnl))
let dnl_min = vecmin(dnl)
let inl_max = vecmax(abs(inl))
let monotonic = vecmin(dnl) gt -1
let gain_error = (current[127] / (129 * unit) - 1) * 100
let offset_error = (current[0] / (2 * unit) - 1) * 100
let ipr_value = mean(replica) * 1e9
let ipr_spread = (vecmax(replica) - vecmin(replica)) / mean(replica) * 100

let code = 0
while code < 128
  let value = current[code] * 1e9
  set number = "$&code"
  set name = {$prefix}itune_code{$number}_na
  echo "$name = $&value"
  let code = code + 1
end
let lsb_na = lsb * 1e9
echo "{$prefix}lsb_na = $&lsb_na"
echo "{$prefix}dnl_max_lsb = $&dnl_max"
echo "{$prefix}dnl_min_lsb = $&dnl_min"
echo "{$prefix}inl_max_lsb = $&inl_max"
echo "{$prefix}monotonic = $&monotonic"
echo "{$prefix}gain_error_pct = $&gain_error"
echo "{$prefix}offset_error_pct = $&offset_error"
echo "{$prefix}ipr_na = $&ipr_value"
echo "{$prefix}ipr_spread_pct = $&ipr_spread"

* supply current at code 18, with itune and ipr taken out
let window = (time ge 18.5 * tcode) * (time le 18.95 * tcode)
let supply_current = -mean(window * i(vdd)) / mean(window)
let tune_current = mean(window * i(vtune)) / mean(window)
let replica_current = mean(window * i(vpr)) / mean(window)
let idd = (supply_current - tune_current - replica_current) * 1e6
let reference_pin = mean(window * v(iref)) / mean(window)
echo "{$prefix}idd_code18_ua = $&idd"
echo "{$prefix}iref_pin_v = $&reference_pin"

set prefix = low_
set unit_scale = 4
end
alter vband dc = 0

* settling, code 0 to 127 at 20 us and back at 60 us
let width = 40u - tedge
alter @vcode0[pulse] = [ 0 $supply 20u $&tedge $&tedge $&width 1 ]
alter @vcode1[pulse] = [ 0 $supply 20u $&tedge $&tedge $&width 1 ]
alter @vcode2[pulse] = [ 0 $supply 20u $&tedge $&tedge $&width 1 ]
alter @vcode3[pulse] = [ 0 $supply 20u $&tedge $&tedge $&width 1 ]
alter @vcode4[pulse] = [ 0 $supply 20u $&tedge $&tedge $&width 1 ]
alter @vcode5[pulse] = [ 0 $supply 20u $&tedge $&tedge $&width 1 ]
alter @vcode6[pulse] = [ 0 $supply 20u $&tedge $&tedge $&width 1 ]
save i(vtune) i(vdiode) v(vbn)
tran 10n 100u 0 10n

* the last time outside 1 % of the final value, after each edge
let edge_up = 20u + 0.5 * tedge
let edge_down = 60u + 0.5 * tedge
meas tran final_up find i(vtune) at=59.9u
meas tran final_down find i(vtune) at=99.9u
meas tran load_up find i(vdiode) at=59.9u
meas tran load_down find i(vdiode) at=99.9u
meas tran vbn_low find v(vbn) at=19.9u
meas tran vbn_high find v(vbn) at=59.9u
meas tran vbn_end find v(vbn) at=99.9u
let after_up = (time gt edge_up) * (time lt 59.9u)
let after_down = (time gt edge_down) * (time lt 99.9u)
let late_up = vecmax(after_up * (abs(i(vtune) / final_up - 1) gt 0.01) * time)
let late_down = vecmax(after_down * (abs(i(vtune) / final_down - 1) gt 0.01) * time)
let settle_up = (late_up - edge_up) * 1e6
let settle_down = (late_down - edge_down) * 1e6
let late_load_up = vecmax(after_up * (abs(i(vdiode) / load_up - 1) gt 0.01) * time)
let late_load_down = vecmax(after_down * (abs(i(vdiode) / load_down - 1) gt 0.01) * time)
let load_settle_up = (late_load_up - edge_up) * 1e6
let load_settle_down = (late_load_down - edge_down) * 1e6
let late_vbn_up = vecmax(after_up * (abs(v(vbn) - vbn_high) gt 0.01 * abs(vbn_high - vbn_low)) * time)
let late_vbn_down = vecmax(after_down * (abs(v(vbn) - vbn_end) gt 0.01 * abs(vbn_high - vbn_end)) * time)
let vbn_settle_up = (late_vbn_up - edge_up) * 1e6
let vbn_settle_down = (late_vbn_down - edge_down) * 1e6
echo "itune_settle_up_us = $&settle_up"
echo "itune_settle_down_us = $&settle_down"
echo "load_settle_up_us = $&load_settle_up"
echo "load_settle_down_us = $&load_settle_down"
echo "vbn_settle_up_us = $&vbn_settle_up"
echo "vbn_settle_down_us = $&vbn_settle_down"
.endc

.end
