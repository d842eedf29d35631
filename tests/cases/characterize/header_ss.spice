* ss
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.option seed=4 reltol=1e-4 method=gear rshunt=1e12
.temp -20
.param vdd=1.08
.param vcm=0.7
