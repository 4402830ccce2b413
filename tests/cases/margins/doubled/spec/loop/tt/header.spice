.include "/project/spice/wire_scale_2x.sp"
.include "/project/spice/wire_loads.sp"
