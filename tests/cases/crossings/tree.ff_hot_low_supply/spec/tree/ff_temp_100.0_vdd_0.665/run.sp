* run at ff, 0.665 V, 100 C
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.option seed=1
.temp 100
.param vdd=0.665
.param res_scale=0.85
.param cap_scale=0.85
.include "/project/spice/wire_scale_1x.sp"
.include cells.spice
.end
