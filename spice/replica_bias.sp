.subckt replica_bias enable nb_min nb_band iref_pump vmid vc_hi_ref vc_lo_ref vdd vss

* beta multiplier, about 10 uA at tt
Npa core_a core_a vdd vdd pmos_rvt nfin=5 l=40n  $ long, low mirror error
Npb core_b core_a vdd vdd pmos_rvt nfin=5 l=40n  $ matches the diode
Nm1 core_b core_b vss vss nmos_rvt nfin=2 l=40n  $ unit density device
Nm2 core_a core_b core_s vss nmos_rvt nfin=8 l=40n $ four times the density
Rc core_s vss {7.5k*res_scale}

* start-up, pulls core_a low while core_b sits near ground
Npst start core_b vdd vdd pmos_rvt nfin=1 l=40n  $ weak, low threshold
Nnst start core_b vss vss nmos_rvt nfin=2 l=20n  $ strong, low threshold
Nms core_a start start_s vss nmos_rvt nfin=1 l=20n $ kick only
Nmen start_s enable vss vss nmos_rvt nfin=1 l=20n  $ no kick when disabled

* disable
Npe core_a enable vdd vdd pmos_rvt nfin=1 l=20n  $ turns the mirror off
Npi enable_b enable vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nni enable_b enable vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nmd core_b enable_b vss vss nmos_rvt nfin=1 l=20n $ holds core_b low

* outputs, 2 uA a fin of core_a
Npm nb_min core_a vdd vdd pmos_rvt nfin=1 l=40n    $ 2 uA minimum leg
Nnm nb_min nb_min vss vss nmos_rvt nfin=2 l=40n    $ same as line leg
Npn nb_band core_a vdd vdd pmos_rvt nfin=1 l=40n   $ 2 uA for 11 fins
Nnb nb_band nb_band vss vss nmos_rvt nfin=11 l=40n $ 0.18 uA a fin

* pump reference from the core
* A copy of the line's fine current here widens the loop gain spread over corners, because
* the gain then follows gm/I of the vc leg (doc/failures/replica_bias.rst).
Npp iref_pump core_a vdd vdd pmos_rvt nfin=5 l=40n $ 10 uA to the pump

* vmid and the window as fixed ratios of vdd
* The line gain per volt of VC falls at ss and rises at ff, and this placement of vmid
* offsets it, so the loop gain stays near 0.3 without the trim.
Nps string enable_b vdd vdd pmos_rvt nfin=12 l=20n  $ drops under 1 % of vdd
R4 string vc_hi_ref {26.5k*res_scale}
R3 vc_hi_ref vmid {15.5k*res_scale}
R1 vmid vc_lo_ref {15.5k*res_scale}
R2 vc_lo_ref vss {42.5k*res_scale}

* decoupling against kickback from both lines
Cd1 nb_min vss {20f*cap_scale}
Cd2 nb_band vss {20f*cap_scale}
Cd3 vmid vss {20f*cap_scale}

* local wiring
Cx1 core_a vss {c_local*cap_scale}
Cx2 core_b vss {c_local*cap_scale}
Cx3 core_s vss {c_local*cap_scale}
Cx4 start vss {c_local*cap_scale}
Cx5 start_s vss {c_local*cap_scale}
Cx6 enable_b vss {c_local*cap_scale}
Cx7 string vss {c_local*cap_scale}
.ends replica_bias
