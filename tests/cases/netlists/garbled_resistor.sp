.subckt garbled_resistor a b vss
Rgood a b {10meg*res_scale}
Rbad b vss {tenmeg*res_scale}
.ends garbled_resistor
