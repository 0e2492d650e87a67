Klavo cmfb: common-mode loop gain, broken at vbp, at codes 0 and 127
.include cells/klavo_core.spice
.param code=0 band=0 adc_sw=1 inj_v=1 inj_i=0
.include benches/lpf_tb.inc

* klavo_lpf's blocks placed one by one, so that the loop can be opened
* between the CMFB output and the vbp diode
XCORE inp inn ap an outp outn vbn vbp vprn vprp vprnc vprpc settle vdd 0 klavo_core
XDAC iref d0 d1 d2 d3 d4 d5 d6 band itune ipr vdd 0 klavo_dac
XBIAS itune ipr vbn vbp vprn vprp vprnc vprpc vdd 0 klavo_bias
XCMFB ap an outp outn vbn vbp_ret vdd 0 klavo_cmfb
XWIT itune 0 cparasitic c=20f
XWIP ipr 0 cparasitic c=20f
XADC outp outn adc_clk vddb 0 adc_load
VCLK adc_clk 0 {vdd*adc_sw}

* inputs at mid-supply, 1 kOhm a side
RIP cm inp 1k
RIN cm inn 1k

* Middlebrook's injections: a voltage in series (run v) and a current into
* the diode side (run i); klavo.benchpost cmfb solves the two for the loop gain
VBRK vbp vbp_ret dc 0 ac {inj_v}
IINJ 0 vbp dc 0 ac {inj_i}

.control
optran 1 1 1 0 0 0
echo "operating points: no transient op"
* a failed analysis leaves the vectors of the one before it, so each starts
* with no plot but const and is checked before anything is written
set wr_singlescale
foreach cm_code 0 127
  alterparam code = $cm_code
  alterparam inj_v = 1
  alterparam inj_i = 0
  reset
  optran 1 1 1 0 0 0
  destroy all
  ac dec 20 1 100Meg
  if length(v(vbp)) > 0
  else
    echo "error: the ac analysis of run v at code $cm_code did not run, so the deck stops"
    quit 1
  end
  wrdata cmfb-{$cm_code}-v.txt v(vbp_ret) v(vbp) i(vbrk)
  alterparam inj_v = 0
  alterparam inj_i = 1
  reset
  optran 1 1 1 0 0 0
  destroy all
  ac dec 20 1 100Meg
  if length(v(vbp)) > 0
  else
    echo "error: the ac analysis of run i at code $cm_code did not run, so the deck stops"
    quit 1
  end
  wrdata cmfb-{$cm_code}-i.txt v(vbp_ret) v(vbp) i(vbrk)
end
.endc
.end
