.subckt garbled in out vdd vss
Nmn1 out in vss vss nmos_rvt nfin=2 l=20n
