.include "/project/spice/wire_scale_1x.sp"
.include "/project/spice/wire_loads.sp"
