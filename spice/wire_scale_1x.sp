.param wire_scale = 1
