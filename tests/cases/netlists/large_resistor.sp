* keeper leakers of a dynamic latch
.subckt large_resistor q qb vdd vss
Nmp1 q qb vdd vdd pmos_rvt nfin=1 l=20n
Nmn1 q qb vss vss nmos_rvt nfin=1 l=20n
Rleak q vss {10g*res_scale}
Rhold qb vss {10meg*res_scale}
Rbare q vdd 1e10
Rsmall q qb 2.5k
.ends large_resistor
Rbench q 0 {1g*res_scale}
