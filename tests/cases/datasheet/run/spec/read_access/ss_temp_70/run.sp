* run at ss, 1.08 V, 70 C
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOShv.lib mos_ss
.temp 70
.param vdd=1.08
