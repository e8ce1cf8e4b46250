* ss_m40C_1v20
.lib /kit/models/cornerMOSlv.lib mos_ss
.option seed=1 method=gear reltol=1e-4
.temp -40
.param vdd=1.2
.param vref=0.9
