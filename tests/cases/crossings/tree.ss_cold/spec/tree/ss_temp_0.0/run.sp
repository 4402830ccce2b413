* run at ss, 0.665 V, 0 C
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 0
.param vdd=0.665
.param res_scale=1.15
.param cap_scale=1.15
.include "/project/spice/wire_scale_1x.sp"
.include cells.spice
.end
