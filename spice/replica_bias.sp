.subckt replica_bias enable nb_min nb_band iref_pump vmid vc_hi_ref vc_lo_ref vdd vss

* beta multiplier, 5 uA a side at tt
* The mismatch of every device goes as 1/sqrt(nfin) alone, so the mirrors and diodes below take long
* channels (100 nm to 2 um against the kit's usual 20 and 40 nm) to hold many fins at a low current.
Npa core_a core_a sa sa pmos_rvt nfin=96 l=500n   $ long, 0.05 uA a fin
Npb core_b core_a sb sb pmos_rvt nfin=96 l=500n   $ matches the diode
Rsa vdd sa {20k*res_scale}                        $ 100 mV, mirror offset over 2.5
Rsb vdd sb {20k*res_scale}                        $ 100 mV
Nm1 core_b core_b vss vss nmos_rvt nfin=128 l=40n  $ 2.3 % of core current a sigma
Nm2 core_a core_b core_s vss nmos_rvt nfin=2048 l=40n $ sixteen times the fins
Rc core_s vss {14.4k*res_scale}                   $ about 72 mV, 10 uA pump reference

* start-up, pulls core_a low while core_b sits near ground
* The inverter must sit hard at ground once the core runs, since any current that the kick leaves
* in core_a adds to the reference and its own mismatch with it.
Npst start core_b vdd vdd pmos_rvt nfin=1 l=2u    $ very weak pull-up
Nnst start core_b vss vss nmos_rvt nfin=32 l=20n  $ low trip point
Nms core_a start start_s vss nmos_rvt nfin=1 l=100n $ kick, little leakage
Nmen start_s enable vss vss nmos_rvt nfin=1 l=20n  $ no kick when disabled

* disable
Npe core_a enable vdd vdd pmos_rvt nfin=1 l=20n  $ turns the mirror off
Npi enable_b enable vdd vdd pmos_rvt nfin=1 l=20n $ minimum inverter
Nni enable_b enable vss vss nmos_rvt nfin=1 l=20n $ minimum inverter
Nmd core_b enable_b vss vss nmos_rvt nfin=1 l=20n $ holds core_b low

* outputs, 20 uA into each diode
* Each diode is long so that 400 or 800 fins give the gate voltage of a 40 nm line device at its own
* current a fin, 1 uA for the minimum leg and 0.18 uA for a band unit.
Npm nb_min core_a sm sm pmos_rvt nfin=384 l=500n   $ four core currents
Rsm vdd sm {5k*res_scale}                          $ 100 mV
Nnm nb_min nb_min vss vss nmos_rvt nfin=416 l=1u   $ 1 uA a fin at l=40n
Npn nb_band core_a sn sn pmos_rvt nfin=384 l=500n  $ four core currents
Rsn vdd sn {5k*res_scale}                          $ 100 mV
Nnb nb_band nb_band vss vss nmos_rvt nfin=800 l=340n $ 0.18 uA a fin at l=40n

* pump reference from the core
* A copy of the line's fine current here widens the loop gain spread over corners, because
* the gain then follows gm/I of the vc leg (doc/failures/replica_bias.rst).
Npp iref_pump core_a sp sp pmos_rvt nfin=192 l=500n $ 10 uA to the pump
Rsp vdd sp {10k*res_scale}                          $ 100 mV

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
Cx8 sa vss {c_local*cap_scale}
Cx9 sb vss {c_local*cap_scale}
Cx10 sm vss {c_local*cap_scale}
Cx11 sn vss {c_local*cap_scale}
Cx12 sp vss {c_local*cap_scale}
.ends replica_bias
