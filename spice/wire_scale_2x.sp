.param wire_scale = 2
