* starved inverter with its own wire load
* Eprobe out 0 in 0 1 sits in a comment and is no element
.subckt clean in out vc vdd vss
Nmp1 out in vdd vdd pmos_rvt nfin=2 l=20n
Nmn1 out in mid vss nmos_rvt nfin=2 l=20n $ Eskip in an inline comment
Nmn2 mid vc vss vss nmos_rvt nfin=2 l=40n ; Sskip in an inline comment
xload out vss INVx1_ASAP7_75t_R
Rdeg mid vss {2k*res_scale}
Cx mid vss {c_local*cap_scale}
Cout out vss
+ {0.5f*cap_scale}
.model nstub nmos level=1
.ends clean
