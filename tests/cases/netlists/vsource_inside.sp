.subckt vsource_inside in out vdd vss
Nmn1 out in vref vss nmos_rvt nfin=2 l=20n
Vref vref vss 0.2
.ends vsource_inside
