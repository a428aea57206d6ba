* run at fs, 1.08 V, 70 C
.lib /pdk/models/cornerMOSlv.lib mos_fs_mismatch
.option seed=12
.temp 70
.param vdd=1.08
