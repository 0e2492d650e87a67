Klavo rectify: transconductance of one cell after the pseudo-resistors settle under a 500 mVpp tone
.param code=18 adc_sw=1
.include benches/lpf_tb.inc

* one transconductor on the DAC, bias and CMFB at the typical 1 MHz setting;
* its outputs are held at mid-supply by the bench, which reads their currents,
* and the CMFB senses them in place of A and B
XGM inp inn outp outn vbn vbp vprn vprp vprnc vprpc settle vdd 0 klavo_gm
XDAC iref d0 d1 d2 d3 d4 d5 d6 itune ipr vdd 0 klavo_dac
XBIAS itune ipr vbn vbp vprn vprp vprnc vprpc vdd 0 klavo_bias
XCMFB outp outn outp outn vbn vbp vdd 0 klavo_cmfb
VOP outp 0 {vdd/2}
VON outn 0 {vdd/2}

* 500 mVpp differential at 100 kHz, the rated input, through 1 kOhm a side
VIP sp 0 dc {vdd/2} sin({vdd/2} 125m 100k)
VIN sn 0 dc {vdd/2} sin({vdd/2} -125m 100k)
RIP sp inp 1k
RIN sn inn 1k

* A weak-inversion pseudo-resistor conducts evenly only to first order, so
* the gates' mean can move over a few milliseconds. The cell's
* transconductance at 100 kHz is compared over the first and the last period.
.control
optran 1 1 1 0 0 0
echo "operating points: no transient op"
save i(VOP) i(VON) v(inp) v(inn) v(xgm.x1.gn) v(xgm.x1.gp) v(vbn) v(vbp)
tran 50n 8m 0 100n
set wr_singlescale
wrdata rectify.txt i(VON)-i(VOP) v(inp)-v(inn) v(xgm.x1.gn)-v(vbn) v(xgm.x1.gp)-v(vbp)
.endc
.end
