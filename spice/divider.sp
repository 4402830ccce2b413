.subckt divider in clk_logic vdd vss

* stage 1, 4 GHz to 2 GHz
Nmp11 x1 qb1 vdd vdd pmos_rvt nfin=2 l=20n  $ two fins clear 4 ghz
Nmp12 a1 in x1 vdd pmos_rvt nfin=2 l=20n  $ two fins clear 4 ghz
Nmn13 a1 qb1 vss vss nmos_rvt nfin=2 l=20n  $ light feedback load
Nmp14 b1 in vdd vdd pmos_rvt nfin=2 l=20n  $ precharge in half cycle
Nmn15 b1 a1 y1 vss nmos_rvt nfin=2 l=20n  $ two fins clear 4 ghz
Nmn16 y1 in vss vss nmos_rvt nfin=2 l=20n  $ two fins clear 4 ghz
Nmp17 qb1 b1 vdd vdd pmos_rvt nfin=2 l=20n  $ two fins clear 4 ghz
Nmn18 qb1 in z1 vss nmos_rvt nfin=2 l=20n  $ two fins clear 4 ghz
Nmn19 z1 b1 vss vss nmos_rvt nfin=2 l=20n  $ two fins clear 4 ghz
Nmp1o ck2 qb1 vdd vdd pmos_rvt nfin=2 l=20n  $ isolates dynamic qb1
Nmn1o ck2 qb1 vss vss nmos_rvt nfin=2 l=20n  $ isolates dynamic qb1

* stage 2, 2 GHz to 1 GHz
Nmp21 x2 qb2 vdd vdd pmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmp22 a2 ck2 x2 vdd pmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmn23 a2 qb2 vss vss nmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmp24 b2 ck2 vdd vdd pmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmn25 b2 a2 y2 vss nmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmn26 y2 ck2 vss vss nmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmp27 qb2 b2 vdd vdd pmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmn28 qb2 ck2 z2 vss nmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmn29 z2 b2 vss vss nmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmp2o ck3 qb2 vdd vdd pmos_rvt nfin=2 l=20n  $ isolates dynamic qb2
Nmn2o ck3 qb2 vss vss nmos_rvt nfin=2 l=20n  $ isolates dynamic qb2

* stage 3, 1 GHz to 500 MHz
Nmp31 x3 qb3 vdd vdd pmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmp32 a3 ck3 x3 vdd pmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmn33 a3 qb3 vss vss nmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmp34 b3 ck3 vdd vdd pmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmn35 b3 a3 y3 vss nmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmn36 y3 ck3 vss vss nmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmp37 qb3 b3 vdd vdd pmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmn38 qb3 ck3 z3 vss nmos_rvt nfin=2 l=20n  $ copy of stage 1
Nmn39 z3 b3 vss vss nmos_rvt nfin=2 l=20n  $ copy of stage 1

* output driver
Nmpo1 q3 qb3 vdd vdd pmos_rvt nfin=2 l=20n  $ light load on qb3
Nmno1 q3 qb3 vss vss nmos_rvt nfin=2 l=20n  $ light load on qb3
Nmpo2 clk_logic q3 vdd vdd pmos_rvt nfin=6 l=20n  $ drives logic clock tree
Nmno2 clk_logic q3 vss vss nmos_rvt nfin=6 l=20n  $ drives logic clock tree

* keepers
* Each qb floats while its stage holds with the input low, and for good when the clock stops.
* A weak inverter back from the stage's output holds it, and loses to the stage's own drivers.
Nmk1p qb1 ck2 vdd vdd pmos_rvt nfin=1 l=40n  $ long, weaker than its driver
Nmk1n qb1 ck2 vss vss nmos_rvt nfin=1 l=40n  $ long, weaker than its driver
Nmk2p qb2 ck3 vdd vdd pmos_rvt nfin=1 l=40n  $ long, weaker than its driver
Nmk2n qb2 ck3 vss vss nmos_rvt nfin=1 l=40n  $ long, weaker than its driver
Nmk3p qb3 q3 vdd vdd pmos_rvt nfin=1 l=40n  $ long, weaker than its driver
Nmk3n qb3 q3 vss vss nmos_rvt nfin=1 l=40n  $ long, weaker than its driver

* local nets
Cx11 x1 vss {c_local*cap_scale}
Cx12 a1 vss {c_local*cap_scale}
Cx13 b1 vss {c_local*cap_scale}
Cx14 y1 vss {c_local*cap_scale}
Cx15 z1 vss {c_local*cap_scale}
Cx16 qb1 vss {c_local*cap_scale}
Cx17 ck2 vss {c_local*cap_scale}
Cx21 x2 vss {c_local*cap_scale}
Cx22 a2 vss {c_local*cap_scale}
Cx23 b2 vss {c_local*cap_scale}
Cx24 y2 vss {c_local*cap_scale}
Cx25 z2 vss {c_local*cap_scale}
Cx26 qb2 vss {c_local*cap_scale}
Cx27 ck3 vss {c_local*cap_scale}
Cx31 x3 vss {c_local*cap_scale}
Cx32 a3 vss {c_local*cap_scale}
Cx33 b3 vss {c_local*cap_scale}
Cx34 y3 vss {c_local*cap_scale}
Cx35 z3 vss {c_local*cap_scale}
Cx36 qb3 vss {c_local*cap_scale}
Cx37 q3 vss {c_local*cap_scale}

.ends divider
