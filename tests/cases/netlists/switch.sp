.subckt switch in out clear vdd vss
Nmn1 out in vss vss nmos_rvt nfin=2 l=20n
Sreset out vss clear vss sw_reset
.model sw_reset sw vt=0.35 ron=10 roff=1g
.ends switch
