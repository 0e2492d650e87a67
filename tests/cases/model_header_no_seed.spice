* typ
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /kit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.temp 27
.param vdd=1.2
