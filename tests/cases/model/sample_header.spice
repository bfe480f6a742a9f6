* tt sample 3
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerMOShv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerCAP.lib cap_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=3
.temp 27
.param vdd=0.55
.param vrail=1.2
.param iload=4u
