.subckt charge_pump up dn vca vcb trim0 trim1 trim2 trim3 cal pump_en preset vmid iref vdd vss

* steering drive
* out_n falls only after park_n is low, and park_n rises only after out_n is low, so one switch
* of each pair always conducts and the source node never floats. A pulse already running when
* pump_en falls is completed.
Nup_ip up_q up vdd vdd pmos_lvt nfin=2 l=20n $ light input load
Nup_in up_q up vss vss nmos_lvt nfin=2 l=20n $ light input load
Nup_ap1 up_a1 up vdd vdd pmos_lvt nfin=4 l=20n $ drives two switch gates
Nup_ap2 up_a1 pump_en vdd vdd pmos_lvt nfin=4 l=20n $ drives two switch gates
Nup_ap3 up_out_n up_park_n up_a1 vdd pmos_lvt nfin=4 l=20n $ drives two switch gates
Nup_an1 up_out_n up up_a2 vss nmos_lvt nfin=4 l=20n $ fast turn-on edge
Nup_an2 up_a2 pump_en vss vss nmos_lvt nfin=4 l=20n $ fast turn-on edge
Nup_an3 up_out_n up_park_n vss vss nmos_lvt nfin=2 l=20n $ holds off state only
Nup_bp1 up_b1 up_q vdd vdd pmos_lvt nfin=4 l=20n $ drives two switch gates
Nup_bp2 up_park_n up_out_n up_b1 vdd pmos_lvt nfin=4 l=20n $ drives two switch gates
Nup_bn1 up_park_n up_q vss vss nmos_lvt nfin=2 l=20n $ park edge not critical
Nup_bn2 up_park_n up_out_n vss vss nmos_lvt nfin=2 l=20n $ park edge not critical

Ndn_ip dn_q dn vdd vdd pmos_lvt nfin=2 l=20n $ light input load
Ndn_in dn_q dn vss vss nmos_lvt nfin=2 l=20n $ light input load
Ndn_ap1 dn_a1 dn vdd vdd pmos_lvt nfin=4 l=20n $ drives two switch gates
Ndn_ap2 dn_a1 pump_en vdd vdd pmos_lvt nfin=4 l=20n $ drives two switch gates
Ndn_ap3 dn_out_n dn_park_n dn_a1 vdd pmos_lvt nfin=4 l=20n $ drives two switch gates
Ndn_an1 dn_out_n dn dn_a2 vss nmos_lvt nfin=4 l=20n $ fast turn-on edge
Ndn_an2 dn_a2 pump_en vss vss nmos_lvt nfin=4 l=20n $ fast turn-on edge
Ndn_an3 dn_out_n dn_park_n vss vss nmos_lvt nfin=2 l=20n $ holds off state only
Ndn_bp1 dn_b1 dn_q vdd vdd pmos_lvt nfin=4 l=20n $ drives two switch gates
Ndn_bp2 dn_park_n dn_out_n dn_b1 vdd pmos_lvt nfin=4 l=20n $ drives two switch gates
Ndn_bn1 dn_park_n dn_q vss vss nmos_lvt nfin=2 l=20n $ park edge not critical
Ndn_bn2 dn_park_n dn_out_n vss vss nmos_lvt nfin=2 l=20n $ park edge not critical

* reference, trim and calibration
Nref iref iref vss vss nmos_rvt nfin=37 l=40n $ code 4 legs take 16/37 of iref
Nref_cal cal_d iref vss vss nmos_rvt nfin=259 l=40n $ takes seven eighths
Ncal_sw iref cal cal_d vss nmos_rvt nfin=8 l=20n $ low drop switch
Nleg_base vbp iref vss vss nmos_rvt nfin=8 l=40n $ four units always
Nleg0 leg0 iref vss vss nmos_rvt nfin=2 l=40n $ one unit
Nleg1 leg1 iref vss vss nmos_rvt nfin=4 l=40n $ two units
Nleg2 leg2 iref vss vss nmos_rvt nfin=8 l=40n $ four units
Nleg3 leg3 iref vss vss nmos_rvt nfin=16 l=40n $ eight units
Ntrim0 vbp trim0 leg0 vss nmos_rvt nfin=2 l=20n $ low drop switch
Ntrim1 vbp trim1 leg1 vss nmos_rvt nfin=4 l=20n $ low drop switch
Ntrim2 vbp trim2 leg2 vss nmos_rvt nfin=8 l=20n $ low drop switch
Ntrim3 vbp trim3 leg3 vss nmos_rvt nfin=16 l=20n $ low drop switch

* pump current bias
Npbias vbp vbp vdd vdd pmos_slvt nfin=16 l=40n $ half of a pump source
Npleg vbn vbp vdd vdd pmos_slvt nfin=18 l=40n $ adds the cm tail share
Nnbias vbn vbn vss vss nmos_rvt nfin=4 l=40n $ half of a pump sink

* steered sources and sinks
Nsrc_up src_up vbp vdd vdd pmos_slvt nfin=32 l=40n $ weak inversion for headroom
Nsrc_dn src_dn vbp vdd vdd pmos_slvt nfin=32 l=40n $ weak inversion for headroom
Nsnk_up snk_up vbn vss vss nmos_rvt nfin=8 l=40n $ twice nbias
Nsnk_dn snk_dn vbn vss vss nmos_rvt nfin=8 l=40n $ twice nbias
Nsw_up_b vcb up_out_n src_up vdd pmos_slvt nfin=4 l=20n $ small node capacitance
Nsw_up_pb dummy_b up_park_n src_up vdd pmos_slvt nfin=4 l=20n $ twin of out switch
Nsw_up_a snk_up up_out_n vca vdd pmos_slvt nfin=4 l=20n $ small node capacitance
Nsw_up_pa snk_up up_park_n dummy_a vdd pmos_slvt nfin=4 l=20n $ twin of out switch
Nsw_dn_a vca dn_out_n src_dn vdd pmos_slvt nfin=4 l=20n $ small node capacitance
Nsw_dn_pa dummy_a dn_park_n src_dn vdd pmos_slvt nfin=4 l=20n $ twin of out switch
Nsw_dn_b snk_dn dn_out_n vcb vdd pmos_slvt nfin=4 l=20n $ small node capacitance
Nsw_dn_pb snk_dn dn_park_n dummy_b vdd pmos_slvt nfin=4 l=20n $ twin of out switch

* parking followers
* each source parks at a copy of the output it feeds, so its node does not jump at switch-on.
* Two stages give the high dc gain that keeps the copy on the output.
Nfa_p a_mir dummy_a a_tail vss nmos_lvt nfin=4 l=40n $ error pair
Nfa_m a_o1 vca a_tail vss nmos_lvt nfin=4 l=40n $ error pair
Nfa_t a_tail vbn vss vss nmos_rvt nfin=4 l=40n $ first stage current
Nfa_md a_mir a_mir vdd vdd pmos_lvt nfin=4 l=40n $ mirror load
Nfa_mo a_o1 a_mir vdd vdd pmos_lvt nfin=4 l=40n $ mirror load
Nfa_o dummy_a a_o1 vdd vdd pmos_slvt nfin=16 l=20n $ sources a parked sink
Nfa_s dummy_a vbn vss vss nmos_rvt nfin=8 l=40n $ sinks a parked source
Cfa a_o1 dummy_a {4f*cap_scale}
Cdum_a dummy_a vss {10f*cap_scale}

Nfb_p b_mir dummy_b b_tail vss nmos_lvt nfin=4 l=40n $ error pair
Nfb_m b_o1 vcb b_tail vss nmos_lvt nfin=4 l=40n $ error pair
Nfb_t b_tail vbn vss vss nmos_rvt nfin=4 l=40n $ first stage current
Nfb_md b_mir b_mir vdd vdd pmos_lvt nfin=4 l=40n $ mirror load
Nfb_mo b_o1 b_mir vdd vdd pmos_lvt nfin=4 l=40n $ mirror load
Nfb_o dummy_b b_o1 vdd vdd pmos_slvt nfin=16 l=20n $ sources a parked sink
Nfb_s dummy_b vbn vss vss nmos_rvt nfin=8 l=40n $ sinks a parked source
Cfb b_o1 dummy_b {4f*cap_scale}
Cdum_b dummy_b vss {10f*cap_scale}

* common mode
* the error current is taken from the sink bias, so the correction acts only while a pulse pumps
* and leaves the idle outputs alone
Rcm_a dummy_a cm_sense {500k*res_scale}
Rcm_b dummy_b cm_sense {500k*res_scale}
Ncm_s vdd cm_sense cm_tail vss nmos_lvt nfin=2 l=40n $ sense pair
Ncm_r vbn vmid cm_tail vss nmos_lvt nfin=2 l=40n $ sense pair
Ncm_t cm_tail vbn vss vss nmos_rvt nfin=1 l=40n $ quarter of nbias

* preset
* nmos only, because when off its gate sits at least 0.3 V below both terminals and cannot leak
Npre_a vca preset vmid vss nmos_slvt nfin=4 l=20n $ settles within 1 ns
Npre_b vcb preset vmid vss nmos_slvt nfin=4 l=20n $ settles within 1 ns

* integrating capacitors
Ca vca vss {20f*cap_scale}
Cb vcb vss {20f*cap_scale}

* local wiring
Cl1 up_q vss {c_local*cap_scale}
Cl2 up_a1 vss {c_local*cap_scale}
Cl3 up_out_n vss {c_local*cap_scale}
Cl4 up_park_n vss {c_local*cap_scale}
Cl5 up_a2 vss {c_local*cap_scale}
Cl6 up_b1 vss {c_local*cap_scale}
Cl7 dn_q vss {c_local*cap_scale}
Cl8 dn_a1 vss {c_local*cap_scale}
Cl9 dn_out_n vss {c_local*cap_scale}
Cl10 dn_park_n vss {c_local*cap_scale}
Cl11 dn_a2 vss {c_local*cap_scale}
Cl12 dn_b1 vss {c_local*cap_scale}
Cl13 cal_d vss {c_local*cap_scale}
Cl14 vbp vss {c_local*cap_scale}
Cl15 leg0 vss {c_local*cap_scale}
Cl16 leg1 vss {c_local*cap_scale}
Cl17 leg2 vss {c_local*cap_scale}
Cl18 leg3 vss {c_local*cap_scale}
Cl19 vbn vss {c_local*cap_scale}
Cl20 src_up vss {c_local*cap_scale}
Cl21 src_dn vss {c_local*cap_scale}
Cl22 snk_up vss {c_local*cap_scale}
Cl23 snk_dn vss {c_local*cap_scale}
Cl24 dummy_b vss {c_local*cap_scale}
Cl25 dummy_a vss {c_local*cap_scale}
Cl26 a_mir vss {c_local*cap_scale}
Cl27 a_tail vss {c_local*cap_scale}
Cl28 a_o1 vss {c_local*cap_scale}
Cl29 b_mir vss {c_local*cap_scale}
Cl30 b_tail vss {c_local*cap_scale}
Cl31 b_o1 vss {c_local*cap_scale}
Cl32 cm_sense vss {c_local*cap_scale}
Cl33 cm_tail vss {c_local*cap_scale}

.ends charge_pump
