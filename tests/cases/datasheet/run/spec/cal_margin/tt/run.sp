* run at tt, 1.2 V, 27 C
.lib /pdk/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
