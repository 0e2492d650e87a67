Klavo rectify: transconductance of one cell after the pseudo-resistors settle under a 500 mVpp tone
.param code=18 band=0 adc_sw=1
.include benches/lpf_tb.inc

* one transconductor on the DAC, bias and CMFB at the typical 1 MHz current
* (code 18 in band 0 draws the 1.25 uA of code 78 in band 1);
* its outputs are held at mid-supply by the bench, which reads their currents,
* and the CMFB senses them in place of A and B
XGM inp inn outp outn vbn vbp vprn vprp vprnc vprpc settle vdd 0 klavo_gm
XDAC iref d0 d1 d2 d3 d4 d5 d6 band itune ipr vdd 0 klavo_dac
XBIAS itune ipr vbn vbp vprn vprp vprnc vprpc vdd 0 klavo_bias
XCMFB outp outn outp outn vbn vbp vdd 0 klavo_cmfb
VOP outp 0 {vdd/2}
VON outn 0 {vdd/2}

* 500 mVpp differential at 100 kHz, the rated input, through 1 kOhm a side,
* from tone_start on. The control block prints the same start as
* tone_start_ms for the post-processing, so change both together.
.param tone_start=3m
VIP sp 0 dc {vdd/2} sin({vdd/2} 125m 100k {tone_start})
VIN sn 0 dc {vdd/2} sin({vdd/2} -125m 100k {tone_start})
RIP sp inp 1k
RIN sn inn 1k

* A weak-inversion pseudo-resistor conducts evenly only to first order, so
* the gates' mean can move over a few milliseconds. The cell's
* transconductance at 100 kHz is compared over the tone's first and last
* period.
*
* Each pseudo-resistor carries tens of picoamperes, so Newton must converge
* device currents to 0.1 pA (abstol) or each time step leaves its gate a
* little charge, and the gates drift by an amount that the time step sets.
* With settle low the operating point can't be solved that finely: the kit's
* 55 mOhm in series with every cap_cmim, beside a gate's nanosiemens, leaves
* microvolts of jitter. So the point is solved with settle high, the gates
* are released at 5 us, and the tone waits 3 ms (over four gate time
* constants) while they settle onto their quiescent points.
.control
optran 1 1 1 0 0 0
echo "operating points: no transient op"
alterparam settle_dc = 1
reset
optran 1 1 1 0 0 0
option reltol=1e-6 abstol=1e-13
save i(VOP) i(VON) v(inp) v(inn) v(xgm.x1.gn) v(xgm.x1.gp) v(vbn) v(vbp)
destroy all
tran 50n 8m 0 100n
if length(time) > 0
  echo "tone_start_ms = 3"
  set wr_singlescale
  wrdata rectify.txt i(VON)-i(VOP) v(inp)-v(inn) v(xgm.x1.gn)-v(vbn) v(xgm.x1.gp)-v(vbp)
else
  echo "error: the transient did not run, so the deck stops"
  quit 1
end
.endc
.end
