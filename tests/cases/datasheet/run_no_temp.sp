* run at tt
.lib /pdk/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
