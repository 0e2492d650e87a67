* klavo_lpf: the filter IP, core with its tuning DAC, bias and common-mode loop
.subckt klavo_lpf inp inn outp outn iref d0 d1 d2 d3 d4 d5 d6 band settle vdd vss

XCORE inp inn ap an outp outn vbn vbp vprn vprp vprnc vprpc settle vdd vss klavo_core
XDAC iref d0 d1 d2 d3 d4 d5 d6 band itune ipr vdd vss klavo_dac
XBIAS itune ipr vbn vbp vprn vprp vprnc vprpc vdd vss klavo_bias
XCMFB ap an outp outn vbn vbp vdd vss klavo_cmfb

* estimated wire loads between the blocks
XWIT itune vss cparasitic c=20f
XWIP ipr vss cparasitic c=20f
.ends klavo_lpf
