* Test stand-in for the AC fixture: an ideal RLC biquad, not a cell. Its f0
* follows 66 kHz (code + 2)^0.92 in band 0 and a quarter of that current in
* band 1, 3% lower with the ADC switch closed, and Q is 0.7.
.param stub_f0 = {66k * ((code + 2) / (1 + 3 * band))**0.92 * (1 - 0.03 * adc_sw)}
.param stub_c = 1n
.param stub_l = {1 / ((6.283185307179586 * stub_f0)**2 * stub_c)}
.param stub_r = {sqrt(stub_l / stub_c) / 0.7}

* differential source, 1 V AC
vcm cm 0 dc 0.6
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180

* biquad between the differential input and output
ediff diff 0 inp inn 1
rstub diff mid {stub_r}
lstub mid lp {stub_l}
cstub lp 0 {stub_c}
eoutp outp cm lp 0 0.5
eoutn outn cm lp 0 -0.5
