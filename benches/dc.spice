Klavo dc: integrating nodes against mid-supply at codes 0, 64 and 127
.include cells/klavo_core.spice
.include cells/klavo_lpf.spice
.param code=0 band=0 adc_sw=1
.include benches/lpf_tb.inc

XDUT inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 band settle vdd 0 klavo_lpf
* ADC model on the output; adc_clk high closes the switch
XADC outp outn adc_clk vddb 0 adc_load

VIP sp cm dc 0
VIN sn cm dc 0
RIP sp inp 1k
RIN sn inn 1k
VCLK adc_clk 0 {vdd*adc_sw}

* operating point, then 20 us of transient from it: a node that is still
* moving at the end would show a false operating point
.control
optran 1 1 1 0 0 0
echo "operating points: no transient op"
* a failed analysis leaves the vectors and measures of the one before it, so
* each starts with no plot but const and is checked before anything is printed
set node_worst = 0
foreach dc_code 0 64 127
  alterparam code = $dc_code
  reset
  optran 1 1 1 0 0 0
  save v(xdut.ap) v(xdut.an) v(outp) v(outn) v(cm)
  destroy all
  tran 0.1u 20u
  if length(time) > 0
  else
    echo "error: the transient at code $dc_code did not run, so the deck stops"
    quit 1
  end
  meas tran half find v(cm) at=20u
  meas tran node_ap find v(xdut.ap) at=20u
  meas tran node_an find v(xdut.an) at=20u
  meas tran node_bp find v(outp) at=20u
  meas tran node_bn find v(outn) at=20u
  if length(half) + length(node_ap) + length(node_an) + length(node_bp) + length(node_bn) = 5
  else
    echo "error: a node's measure at code $dc_code failed, so the deck stops"
    quit 1
  end
  let dev_ap = abs(node_ap - half)
  let dev_an = abs(node_an - half)
  let dev_bp = abs(node_bp - half)
  let dev_bn = abs(node_bn - half)
  compose node_devs values $&dev_ap $&dev_an $&dev_bp $&dev_bn
  let node_dev_mv = vecmax(node_devs) * 1e3
  echo "node_dev_code{$dc_code} = $&node_dev_mv"
  if node_dev_mv > $node_worst
    set node_worst = "$&node_dev_mv"
  end
end
echo "node_dev_mv = $node_worst"
.endc
.end
