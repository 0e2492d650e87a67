Klavo op: operating points at codes 0, 64 and 127, ADC switch open and closed, settle low and high
.include cells/klavo_core.spice
.include cells/klavo_lpf.spice
.param code=0 band=0 adc_sw=1
.include benches/lpf_tb.inc

* The circuit that every deck of the whole filter shares: klavo_lpf and the
* ADC model, with the inputs at mid-supply through 1 kOhm a side.
XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 band settle vdd 0 klavo_lpf
* ADC model on the output; adc_clk high closes the switch
XADC outp outn adc_clk vddb 0 adc_load

VIP sp cm dc 0
VIN sn cm dc 0
RIP sp inp 1k
RIN sn inn 1k
VCLK adc_clk 0 {vdd*adc_sw}

* Twelve operating points, each from scratch as the decks find theirs, with
* the transient op switched off. Each point prints its largest integrating
* node's distance from vdd/2, so that a point that converged to a wrong state
* shows. A point that does not converge prints an error line; after the last
* point the deck prints how many converged, or stops with an error.
.control
optran 1 1 1 0 0 0
echo "operating points: no transient op"
set op_points = 0
set op_converged = 0
set op_worst = 0
foreach op_settle 0 1
  foreach op_sw 0 1
    foreach op_code 0 64 127
      alterparam settle_dc = $op_settle
      alterparam adc_sw = $op_sw
      alterparam code = $op_code
      reset
      optran 1 1 1 0 0 0
      * a failed op leaves a plot of empty vectors, which reads as false below
      destroy all
      op
      let op_count = $op_points + 1
      set op_points = "$&op_count"
      if length(v(outp)) > 0
        let op_count = $op_converged + 1
        set op_converged = "$&op_count"
        let op_ap = abs(v(xdut.ap) - v(vdd) / 2)
        let op_an = abs(v(xdut.an) - v(vdd) / 2)
        let op_bp = abs(v(outp) - v(vdd) / 2)
        let op_bn = abs(v(outn) - v(vdd) / 2)
        compose op_nodes values $&op_ap $&op_an $&op_bp $&op_bn
        let op_dev_mv = vecmax(op_nodes) * 1e3
        echo "node_dev_code{$op_code}_switch{$op_sw}_settle{$op_settle}_mv = $&op_dev_mv"
        if op_dev_mv > $op_worst
          set op_worst = "$&op_dev_mv"
        end
      else
        echo "error: no operating point at code $op_code, switch $op_sw, settle $op_settle"
      end
    end
  end
end
echo "operating points that converged: $op_converged of $op_points"
if $op_converged = 12
  echo "points = $op_points"
  echo "converged = $op_converged"
  echo "node_dev_mv = $op_worst"
else
  echo "error: $op_converged of $op_points operating points converged, where 12 were asked"
  quit 1
end
.endc
.end
