* run at tt, 0.7 V, 25 C
.include "/project/spice/wire_scale_2x.sp"
.include "/project/spice/wire_loads.sp"
