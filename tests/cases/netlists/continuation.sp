.subckt continuation in out
+ vdd vss
Nmn1 out in vss vss nmos_rvt
+ nfin=2 l=20n
Bdrive out vss
* a comment between the parts of one card
+ v = {v(in) > 0.35 ? 0 : 0.7}
.ends continuation
