Klavo tune_decision: one master measurement on either side of the 1 MHz code
.include cells/klavo_core.spice
.param code=0 band=0 adc_sw=1
.include benches/lpf_tb.inc

* klavo_lpf's blocks placed one by one, so that the master shares the core's
* bias lines
XCORE inp inn ap an outp outn vbn vbp vprn vprp vprnc vprpc settle vdd 0 klavo_core
XDAC iref d0 d1 d2 d3 d4 d5 d6 band itune ipr vdd 0 klavo_dac
XBIAS itune ipr vbn vbp vprn vprp vprnc vprpc vdd 0 klavo_bias
XCMFB ap an outp outn vbn vbp vdd 0 klavo_cmfb
XWIT itune 0 cparasitic c=20f
XWIP ipr 0 cparasitic c=20f
* ADC model on the output; adc_clk high closes the switch
XADC outp outn adc_clk vddb 0 adc_load

VIP sp cm dc 0 ac 0.5
VIN sn cm dc 0 ac -0.5
RIP sp inp 1k
RIN sn inn 1k
VCLK adc_clk 0 {vdd*adc_sw}

* master on its own supply, so that its current can be read
VDDM vddm 0 {vdd}
XMASTER inp_ref inn_ref vk_p vk_n vbn vbp vprn vprp vprnc vprpc settle
+ m_reset m_step m_centre comp_clk comp_out vcm vddm 0 klavo_master
* the comparator's output latch starts in one of its states
.nodeset v(xmaster.xcomp.q)=0 v(xmaster.xcomp.qb)={vdd}

* one measurement at 8 MHz and p = 8
* lpf_tb.inc releases settle at 5 us, which is taken as the clock edge
* E0 + N. ngspice solves every operating point from the dc values, so
* reset_dc and step_dc leave the outputs free and the inputs on the taps for
* the ac analyses of the master, and hold both for the transients.
.param tclk=125n p=8 t_release=5u tedge=1n reset_dc=0 step_dc=1
.param t_step={t_release+tclk} t_int={t_release+3*tclk}
.param t_dec={t_int+p*tclk} t_cmp={t_dec+tclk} t_end={t_cmp+tclk}
VRESET reset_s 0 dc {vdd*reset_dc} pwl(0 {vdd} {t_int} {vdd} {t_int+tedge} 0 {t_end} 0 {t_end+tedge} {vdd})
VSTEP step_s 0 dc {vdd*step_dc} pwl(0 0 {t_step} 0 {t_step+tedge} {vdd} {t_dec} {vdd} {t_dec+tedge} 0)
VCOMP comp_s 0 dc 0 pwl(0 0 {t_cmp} 0 {t_cmp+tedge} {vdd} {t_end} {vdd} {t_end+tedge} 0)
VCENTRE centre_s 0 dc 0
RRESET reset_s m_reset 1k
RSTEP step_s m_step 1k
RCOMP comp_s comp_clk 1k
RCENTRE centre_s m_centre 1k

* 1 uA into one output and out of the other, for C_M from an ac analysis.
* The sources reach the master's plates by their flattened names. The second
* pair drives the taps, for the master's g with its gates at rest.
IMP 0 xmaster.outp dc 0 ac 1u
IMN xmaster.outn 0 dc 0 ac 1u
ITP 0 inp_ref dc 0 ac 0
ITN inn_ref 0 dc 0 ac 0

.control
optran 1 1 1 0 0 0
echo "operating points: no transient op"
* a failed analysis leaves the vectors of the one before it, so each starts
* with no plot but const and is checked before anything is printed
destroy all
op
if length(v(outp)) > 0
else
  echo "error: the first operating point did not converge, so the deck stops"
  quit 1
end
set adc_asked = 1
set target = 1e6
.endc
.include benches/find_code.ctl
.control
if $found_code < 1
  echo "error: the 1 MHz setting is at code 0, with no code below it"
  quit 1
end
if $found_code > 126
  echo "error: the 1 MHz setting is at code 127, with no code above it"
  quit 1
end

* taps and supply current at the found setting
destroy all
op
if length(v(vk_p)) > 0
  let master_k = (v(vk_p) - v(vk_n)) / (v(inp_ref) - v(inn_ref))
  let master_centre_pct = 100 * ((v(xmaster.vkc_p) - v(xmaster.vkc_n)) / (v(vk_p) - v(vk_n)) - 1)
  let master_idd_ua = -i(VDDM) * 1e6
  let threshold_mv = 1000 * (v(vk_p) - v(vk_n))
  set master_k = "$&master_k"
  set master_centre_pct = "$&master_centre_pct"
  set master_idd_ua = "$&master_idd_ua"
  set threshold_mv = "$&threshold_mv"
else
  echo "error: the operating point at the found setting did not converge, so the deck stops"
  quit 1
end

* C_M a side and the net output conductance a side, at 1 MHz
destroy all
ac lin 1 1Meg 1Meg
if length(v(xmaster.outp)) > 0
  let master_y = 2e-6 / (v(xmaster.outp) - v(xmaster.outn))
  let master_cm_pf = imag(master_y) / (2 * pi * 1e6) * 1e12
  let master_gnet_us = real(master_y) * 1e6
  set master_cm_pf = "$&master_cm_pf"
  set master_gnet_us = "$&master_gnet_us"
else
  echo "error: the ac analysis of the master did not run, so the deck stops"
  quit 1
end
let master_y_re = real(master_y)
let master_y_im = imag(master_y)
set master_y_re = "$&master_y_re"
set master_y_im = "$&master_y_im"
alter IMP acmag=0
alter IMN acmag=0
alter ITP acmag=1u
alter ITN acmag=1u
destroy all
ac lin 1 1Meg 1Meg
if length(v(xmaster.outp)) > 0
  let master_h = (v(xmaster.outp) - v(xmaster.outn)) / (v(inp_ref) - v(inn_ref))
  let master_g_ac = ($master_y_re * real(master_h) - $master_y_im * imag(master_h)) * 1e6
  set master_g_ac_us = "$&master_g_ac"
else
  echo "error: the ac analysis of the master's g did not run, so the deck stops"
  quit 1
end

* the filter's natural frequency, where its phase passes -90 degrees
destroy all
ac dec 100 300k 3Meg
if length(v(outp)) > 0
  let filter_phase = cph((v(outp) - v(outn)) / (v(inp) - v(inn)))
  meas ac filter_f90 when filter_phase=-1.5707963 cross=1
end
if length(filter_f90) > 0
  let filter_f90_khz = filter_f90 / 1e3
  set filter_f90_khz = "$&filter_f90_khz"
else
  echo "error: the ac analysis of the filter or its phase failed, so the deck stops"
  quit 1
end

* One measurement a code, from an operating point with settle high at
* reltol 1e-6. The code is static, so the short release of settle before
* the step is all that the gates need.
* Currents converge to 1 pA here, not to the long decks' 0.1 pA, because at
* 0.1 pA the operating point failed at slow_cold. Over the 1.7 us after the
* release, 1 pA leaves at most about 1.5 uV on a gate against its 16 mV step. The times below are
* those of the sources: step at 5.125 us, integration from 5.375 us until
* the step ends at 6.375 us, decision on the held output at 6.5 us, comp_out
* read at 6.625 us, where the reset closes. What the step lost through the
* pseudo-resistors stays on the gates after the inputs return, and gives
* their time constant.
let code_below = $found_code - 1
let code_above = $found_code + 1
set code_below = "$&code_below"
set code_above = "$&code_above"
alterparam settle_dc = 1
alterparam reset_dc = 1
alterparam step_dc = 0
foreach trial_code $code_below $code_above
  alterparam code = $trial_code
  reset
  optran 1 1 1 0 0 0
  option reltol=1e-6 abstol=1e-12
  save v(vdd) v(comp_clk) v(comp_out) v(vk_p) v(vk_n) v(xmaster.outp) v(xmaster.outn) v(xmaster.xgm.x1.gn) v(xmaster.xgm.x2.gn)
  destroy all
  tran 1n 6.85u 0 5n
  if length(time) > 0
  else
    echo "error: the transient at code $trial_code did not run, so the deck stops"
    quit 1
  end

  let half = v(vdd)[0] / 2
  let margin = (v(xmaster.outp) - v(xmaster.outn)) - (v(vk_p) - v(vk_n))
  let threshold = v(vk_p) - v(vk_n)
  let output = v(xmaster.outp) - v(xmaster.outn)
  let gate_step = v(xmaster.xgm.x1.gn) - v(xmaster.xgm.x2.gn)
  meas tran margin_v find margin when v(comp_clk)=$&half rise=1
  meas tran swing_v find threshold at=6.5u
  meas tran comp_v find v(comp_out) at=6.625u
  meas tran gate_base find gate_step at=5.12u
  meas tran gate_start find gate_step at=5.37u
  meas tran gate_after find gate_step at=6.8u
  meas tran held_output find output at=5.37u
  meas tran ramp_start find output at=5.5u
  meas tran ramp_end find output at=6.25u
  let measured = 0
  if length(margin_v) > 0
    if length(comp_v) > 0
      if length(ramp_end) > 0
        let measured = 1
      end
    end
  end
  if measured = 0
    echo "error: a measure at code $trial_code failed, so the deck stops"
    quit 1
  end

  let comp = comp_v gt half
  let margin_mv = 1000 * margin_v
  let margin_pct = 100 * margin_v / swing_v
  let held_pct = 100 * held_output / swing_v
  let droop_pct = 100 * (gate_base - gate_after) / (gate_start - gate_base) * 0.5e-6 / 1.25e-6
  let g_us = (ramp_end - ramp_start) / 0.75e-6 * $master_cm_pf * 1e-12 / ($threshold_mv * 1e-3 / $master_k) * 1e6
  if $trial_code < $found_code
    set comp_below = "$&comp"
    set margin_below = "$&margin_mv"
    set margin_pct_below = "$&margin_pct"
    set g_below = "$&g_us"
  else
    set comp_above = "$&comp"
    set margin_above = "$&margin_mv"
    set margin_pct_above = "$&margin_pct"
    set g_above = "$&g_us"
    set droop = "$&droop_pct"
    set held = "$&held_pct"
  end
end

* the balance, where the margin crosses zero between the two codes
let balance_code = $code_below + 2 * $margin_below / ($margin_below - $margin_above)
let filter_f3_khz = $found_f0 / 1e3
let sign_change = ($comp_below eq 0) and ($comp_above eq 1)
echo "band = $found_band"
echo "code = $found_code"
echo "comp_below = $comp_below"
echo "comp_above = $comp_above"
echo "sign_change = $&sign_change"
echo "margin_below_mv = $margin_below"
echo "margin_above_mv = $margin_above"
echo "margin_below_pct = $margin_pct_below"
echo "margin_above_pct = $margin_pct_above"
echo "balance_code = $&balance_code"
echo "master_k = $master_k"
echo "master_centre_pct = $master_centre_pct"
echo "master_threshold_mv = $threshold_mv"
echo "master_cm_pf = $master_cm_pf"
echo "master_gnet_us = $master_gnet_us"
echo "master_droop_pct = $droop"
echo "master_held_pct = $held"
echo "master_idd_ua = $master_idd_ua"
echo "filter_f3_khz = $&filter_f3_khz"
echo "filter_f90_khz = $filter_f90_khz"
echo "master_g_below_us = $g_below"
echo "master_g_above_us = $g_above"
echo "master_g_ac_us = $master_g_ac_us"
.endc
.end
