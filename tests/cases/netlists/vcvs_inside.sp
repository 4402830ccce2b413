.subckt vcvs_inside in out vdd vss
Nmn1 out in vss vss nmos_rvt nfin=2 l=20n
Ebuf out vss in vss 1
.ends vcvs_inside
