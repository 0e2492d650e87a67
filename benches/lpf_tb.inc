* Klavo testbench parts: supplies, static code and band pins, reference and settle.
* The deck sets .param code, band and adc_sw, and places the filter, its source
* and the ADC load itself.
.include benches/adc_load.spice

* supplies: the IP alone on vdd, bench logic on vddb
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VCM cm 0 {vdd/2}
VREQ adc_req 0 {adc_sw}

* code and band pins, static, through 1 kOhm
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)}
VB0 b0 0 {vdd*bit0}
VB1 b1 0 {vdd*bit1}
VB2 b2 0 {vdd*bit2}
VB3 b3 0 {vdd*bit3}
VB4 b4 0 {vdd*bit4}
VB5 b5 0 {vdd*bit5}
VB6 b6 0 {vdd*bit6}
RB0 b0 d0 1k
RB1 b1 d1 1k
RB2 b2 d2 1k
RB3 b3 d3 1k
RB4 b4 d4 1k
RB5 b5 d5 1k
RB6 b6 d6 1k
VBAND band_s 0 {vdd*band}
RBAND band_s band 1k
* settle low, or, with settle_dc = 1, high through the operating point and
* the first 5 us of a transient (a transient's operating point converges
* with every gate switched to its line)
.param settle_dc=0
VSET settle_s 0 dc {vdd*settle_dc} pwl(0 {vdd*settle_dc} 5u {vdd*settle_dc} 5.1u 0)
RSET settle_s settle 1k

* host reference: 1 uA sunk from the iref pin
IREF iref 0 1u
