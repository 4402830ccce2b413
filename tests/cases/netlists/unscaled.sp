.subckt unscaled a b vdd vss
Rgood a b {1k*res_scale}
Rbad a b 1k
Cwrong b vss {1f*res_scale}
.ends unscaled
