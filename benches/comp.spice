Klavo comp: offset, resolve time, kickback and supply current of klavo_comp
.param vk=0.35 shift=0 before=0 after=0 swing=0 slope=0 tclk=100n tfirst=20n

VDD vdd 0 {vdd}
XDUT inp inn refp refn clk outp vdd 0 klavo_comp

* clock through 1 kOhm, rising at tfirst and every period after
VCLK clk_s 0 pulse(0 {vdd} {tfirst} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clk_s clk 1k

* The input difference is (refp - refn) + v(diff): "before" up to 60 ns,
* "after" from 61 ns, plus a square wave of "swing" that flips every period
* for the supply current, plus a ramp of "slope" (V/s) through zero at the
* first clock edge. The pairs sit around vdd/2, the inputs moved by "shift"
* in common mode.
VBEFORE base 0 pwl(0 {before} 60n {before} 61n {after})
VSWING swung base pulse(0 {swing} {tclk*0.7} 1n 1n {tclk-1n} {2*tclk})
VRAMP diff swung pwl(0 {-slope*tfirst} {2*tfirst} {slope*tfirst})
BINP inp_s 0 v = {vdd/2 + shift + vk/2} + v(diff)/2
BINN inn_s 0 v = {vdd/2 + shift - vk/2} - v(diff)/2
VREFP refp_s 0 {vdd/2 + vk/2}
VREFN refn_s 0 {vdd/2 - vk/2}

* The SR latch has a metastable operating point with both outputs at
* mid-supply, which later stalled a transient, so the solver starts it in a
* stable state.
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

* ammeters for the kicked charge
VMINP inp_s inp 0
VMINN inn_s inn 0
VMREFP refp_s refp 0
VMREFN refn_s refn 0

.control
optran 1 1 1 0 0 0
echo "operating points: no transient op"
set wr_singlescale

* Trip point by bisection, each trial one decision read 40 ns after the
* first edge: with the pairs at the same common mode, with the inputs 20 mV
* above the references, and with the difference ramping through the edge at
* vk a microsecond, as the master's output does. The ramp's trials start
* 100 ns ahead of the edge, so that the preamplifier lags by its full delay.
* Results live in variables, because each transient opens a new plot; a
* trial whose measure fails stops the deck.
* cases: 0 static, 1 shifted, 2 ramp
foreach trip_case 0 1 2
  if $trip_case = 1
    alterparam shift = 0.02
  else
    alterparam shift = 0
  end
  if $trip_case = 2
    let trip_slope = 100 * $overdrive / 1e-6
    set trip_slope = "$&trip_slope"
    alterparam slope = $trip_slope
    alterparam tclk = 500n
    alterparam tfirst = 100n
    set trip_stop = 140n
    set trip_read = 139n
  else
    set trip_stop = 60n
    set trip_read = 59n
  end
  set trip_low = -0.02
  set trip_high = 0.02
  set trip_count = 0
  while $trip_count < 16
    if $trip_count = 0
      set trip_at = $trip_low
    else
      if $trip_count = 1
        set trip_at = $trip_high
      else
        let trip_mid = ($trip_low + $trip_high) / 2
        set trip_at = "$&trip_mid"
      end
    end
    alterparam before = $trip_at
    alterparam after = $trip_at
    reset
    optran 1 1 1 0 0 0
    destroy all
    tran 0.1n $trip_stop 0 0.2n
    if length(v(outp)) > 0
      meas tran trip_out find v(outp) at=$trip_read
      let half = v(vdd)[0] / 2
      let overdrive = 0.01 * (v(refp)[0] - v(refn)[0])
      set half = "$&half"
      set overdrive = "$&overdrive"
    end
    if length(trip_out) > 0
    else
      echo "error: the trial at $trip_at V did not run, so the deck stops"
      quit 1
    end
    let trip_high_out = trip_out gt $half
    set trip_decided = "$&trip_high_out"
    if $trip_count = 0
      if $trip_decided = 1
        echo "error: outp is high at $trip_low V below the threshold, so the deck stops"
        quit 1
      end
    else
      if $trip_count = 1
        if $trip_decided = 0
          echo "error: outp is low at $trip_high V above the threshold, so the deck stops"
          quit 1
        end
      else
        if $trip_decided = 1
          set trip_high = $trip_at
        else
          set trip_low = $trip_at
        end
      end
    end
    let trip_count_next = $trip_count + 1
    set trip_count = "$&trip_count_next"
  end
  let trip_found = ($trip_low + $trip_high) / 2
  set trip_{$trip_case} = "$&trip_found"
end
alterparam slope = 0
alterparam tfirst = 20n
let offset_mv = $trip_0 * 1e3
echo "offset_mv = $&offset_mv"
let offset_cm_mv = ($trip_1 - $trip_0) * 1e3
echo "offset_cm_mv = $&offset_cm_mv"
let delay_ns = ($trip_2 - $trip_0) / $trip_slope * 1e9
echo "delay_ns = $&delay_ns"

* Resolve time for 1 % of vk past the trip point, each way: the first
* decision at 20 ns sets outp the other way with 20 mV, the input steps at
* 60 ns, and the second decision at 420 ns must flip it. The long period
* lets the preamplifier settle from the step, as the master's output settles
* over its p periods. The kick is the largest charge that any input source
* has given at any time over the second edge and its precharge.
alterparam shift = 0
set resolve_worst = 0
set kick_worst = 0
foreach resolve_sign 1 -1
  let resolve_before = $trip_0 - ($resolve_sign) * 0.02
  let resolve_after = $trip_0 + ($resolve_sign) * $overdrive
  set resolve_before = "$&resolve_before"
  set resolve_after = "$&resolve_after"
  alterparam before = $resolve_before
  alterparam after = $resolve_after
  alterparam tclk = 400n
  reset
  optran 1 1 1 0 0 0
  destroy all
  tran 0.05n 720n 0 0.1n
  if length(v(outp)) > 0
    meas tran resolve_clk when v(clk)=$half rise=2
    if $resolve_sign = 1
      meas tran resolve_out when v(outp)=$half rise=1 from=400n
    else
      meas tran resolve_out when v(outp)=$half fall=1 from=400n
    end
  end
  if length(resolve_out) > 0
  else
    echo "error: outp did not flip after the second edge ($resolve_sign), so the deck stops"
    quit 1
  end
  if length(resolve_clk) > 0
  else
    echo "error: the transient for the resolve time did not run, so the deck stops"
    quit 1
  end
  let resolve_ns = max((resolve_out - resolve_clk) * 1e9, $resolve_worst)
  set resolve_worst = "$&resolve_ns"

  foreach kick_source vminp vminn vmrefp vmrefn
    let kick_charge = integ(i($kick_source))
    meas tran kick_start find kick_charge at=418n
    meas tran kick_top max kick_charge from=418n to=718n
    meas tran kick_bottom min kick_charge from=418n to=718n
    if length(kick_bottom) > 0
    else
      echo "error: the kicked charge on $kick_source was not measured, so the deck stops"
      quit 1
    end
    let kick_fc = max(max(kick_top - kick_start, kick_start - kick_bottom) * 1e15, $kick_worst)
    set kick_worst = "$&kick_fc"
  end
end
echo "resolve_ns = $resolve_worst"
echo "kick_fc = $kick_worst"

* supply current at 8 MHz, the decision flipping every period
let idd_low = $trip_0 - $overdrive
let idd_swing = 2 * $overdrive
set idd_low = "$&idd_low"
set idd_swing = "$&idd_swing"
alterparam tclk = 125n
alterparam before = $idd_low
alterparam after = $idd_low
alterparam swing = $idd_swing
reset
optran 1 1 1 0 0 0
destroy all
tran 0.1n 1.3u 0 0.2n
if length(v(outp)) > 0
  meas tran idd_mean avg i(VDD) from=275n to=1275n
  meas tran idd_flip when v(outp)=$half rise=3
end
if length(idd_mean) > 0
else
  echo "error: the transient for the supply current did not run, so the deck stops"
  quit 1
end
if length(idd_flip) > 0
else
  echo "error: outp did not follow the input at 8 MHz, so the deck stops"
  quit 1
end
let idd_ua = -idd_mean * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
