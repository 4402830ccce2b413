.subckt charge_pump up dn vca vcb trim0 trim1 trim2 trim3 bal0 bal1 bal2 bal3 bal4 bal5 cal pump_en preset vmid iref vdd vss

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

* reference and trim
Nref iref iref vss vss nmos_rvt nfin=34 l=40n $ code 4 legs take 16/34 of iref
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
* The sources, the sinks and their bias devices are long, so they sit nearer strong inversion and
* their current spreads less for a given threshold spread.
Npbias vbp vbp vdd vdd pmos_slvt nfin=70 l=640n $ half of a pump source
Npleg vbn vbp vdd vdd pmos_slvt nfin=74 l=640n $ nbias current plus half the cm tail
Nnbias vbn vbn vss vss nmos_rvt nfin=16 l=960n $ a sink is 47/16 of it

* balance code
Nbal0_p bal0_n bal0 vdd vdd pmos_lvt nfin=2 l=20n $ static level
Nbal0_n bal0_n bal0 vss vss nmos_lvt nfin=2 l=20n $ static level
Nbal1_p bal1_n bal1 vdd vdd pmos_lvt nfin=2 l=20n $ static level
Nbal1_n bal1_n bal1 vss vss nmos_lvt nfin=2 l=20n $ static level
Nbal2_p bal2_n bal2 vdd vdd pmos_lvt nfin=2 l=20n $ static level
Nbal2_n bal2_n bal2 vss vss nmos_lvt nfin=2 l=20n $ static level
Nbal3_p bal3_n bal3 vdd vdd pmos_lvt nfin=2 l=20n $ static level
Nbal3_n bal3_n bal3 vss vss nmos_lvt nfin=2 l=20n $ static level
Nbal4_p bal4_n bal4 vdd vdd pmos_lvt nfin=2 l=20n $ static level
Nbal4_n bal4_n bal4 vss vss nmos_lvt nfin=2 l=20n $ static level
Nbal5_p bal5_n bal5 vdd vdd pmos_lvt nfin=2 l=20n $ static level
Nbal5_n bal5_n bal5 vss vss nmos_lvt nfin=2 l=20n $ static level

* steered sources and sinks
* A balance step is 3 source fins and 1 sink fin, 2.1 % of the 140 and 47 of code 0. The legs are
* sign and magnitude, so codes -1, 0 and +1 differ by one unit and the carries sit at -16/-17 and
* +15/+16. Thirty-two units are on at code 0: the sign unit and the low legs 1, 2, 4, 8 and 16, each
* on for codes 0 and up or while its bit is set. The high legs 1, 2, 4, 8 and 16 add the code's bits
* for codes 0 and up. The switches are the decoder: a low leg has two in parallel, a high leg two in
* series at twice the fins, so every unit sees about the same drop. The switches are lvt, because at
* ss and 100 C the off slvt switches of the legs leaked enough to lift the common mode by about 7 mV
* for each 93 fins and to move the offset by several codes. The high legs are shorter and
* carry about a fifth more per fin, because at ss the sources lose headroom as the DN current grows,
* which would compress the top codes. The UP branch copies the DN branch at code 0, with its unused
* legs drawn as one leg that is off, its gate tied to its source, so both switch nodes carry the
* same capacitance.
Nsrc_up src_up vbp sup_up vdd pmos_slvt nfin=140 l=640n $ base and low legs of code 0
Nsrc_up_x src_up vbp vbp vdd pmos_slvt nfin=93 l=520n $ high legs, off
Nsup_up sup_up vss vdd vdd pmos_lvt nfin=140 l=20n $ always on, as the dn switches
Nsrc_dn src_dn vbp sdn vdd pmos_slvt nfin=44 l=640n $ base, 31 %
Nsrc_dn_s src_dn vbp sdn_s vdd pmos_slvt nfin=3 l=640n $ sign unit
Nsrc_dn_l0 src_dn vbp sdn_l0 vdd pmos_slvt nfin=3 l=640n $ low leg, 1 step
Nsrc_dn_l1 src_dn vbp sdn_l1 vdd pmos_slvt nfin=6 l=640n $ low leg, 2 steps
Nsrc_dn_l2 src_dn vbp sdn_l2 vdd pmos_slvt nfin=12 l=640n $ low leg, 4 steps
Nsrc_dn_l3 src_dn vbp sdn_l3 vdd pmos_slvt nfin=24 l=640n $ low leg, 8 steps
Nsrc_dn_l4 src_dn vbp sdn_l4 vdd pmos_slvt nfin=48 l=640n $ low leg, 16 steps
Nsrc_dn_h0 src_dn vbp sdn_h0 vdd pmos_slvt nfin=3 l=520n $ high leg, 1 step, shorter
Nsrc_dn_h1 src_dn vbp sdn_h1 vdd pmos_slvt nfin=6 l=520n $ high leg, 2 steps, shorter
Nsrc_dn_h2 src_dn vbp sdn_h2 vdd pmos_slvt nfin=12 l=520n $ high leg, 4 steps, shorter
Nsrc_dn_h3 src_dn vbp sdn_h3 vdd pmos_slvt nfin=24 l=520n $ high leg, 8 steps, shorter
Nsrc_dn_h4 src_dn vbp sdn_h4 vdd pmos_slvt nfin=48 l=520n $ high leg, 16 steps, shorter
Nsdn sdn vss vdd vdd pmos_lvt nfin=44 l=20n $ always on
Nsdn_s sdn_s bal5 vdd vdd pmos_lvt nfin=3 l=20n $ on for codes 0 and up
Nsdn_l0a sdn_l0 bal5 vdd vdd pmos_lvt nfin=3 l=20n $ one fin a leg fin
Nsdn_l0b sdn_l0 bal0_n vdd vdd pmos_lvt nfin=3 l=20n $ one fin a leg fin
Nsdn_l1a sdn_l1 bal5 vdd vdd pmos_lvt nfin=6 l=20n $ one fin a leg fin
Nsdn_l1b sdn_l1 bal1_n vdd vdd pmos_lvt nfin=6 l=20n $ one fin a leg fin
Nsdn_l2a sdn_l2 bal5 vdd vdd pmos_lvt nfin=12 l=20n $ one fin a leg fin
Nsdn_l2b sdn_l2 bal2_n vdd vdd pmos_lvt nfin=12 l=20n $ one fin a leg fin
Nsdn_l3a sdn_l3 bal5 vdd vdd pmos_lvt nfin=24 l=20n $ one fin a leg fin
Nsdn_l3b sdn_l3 bal3_n vdd vdd pmos_lvt nfin=24 l=20n $ one fin a leg fin
Nsdn_l4a sdn_l4 bal5 vdd vdd pmos_lvt nfin=48 l=20n $ one fin a leg fin
Nsdn_l4b sdn_l4 bal4_n vdd vdd pmos_lvt nfin=48 l=20n $ one fin a leg fin
Nsdn_h0a sdn_h0m bal5 vdd vdd pmos_lvt nfin=6 l=20n $ two in series
Nsdn_h0b sdn_h0 bal0_n sdn_h0m vdd pmos_lvt nfin=6 l=20n $ two in series
Nsdn_h1a sdn_h1m bal5 vdd vdd pmos_lvt nfin=12 l=20n $ two in series
Nsdn_h1b sdn_h1 bal1_n sdn_h1m vdd pmos_lvt nfin=12 l=20n $ two in series
Nsdn_h2a sdn_h2m bal5 vdd vdd pmos_lvt nfin=24 l=20n $ two in series
Nsdn_h2b sdn_h2 bal2_n sdn_h2m vdd pmos_lvt nfin=24 l=20n $ two in series
Nsdn_h3a sdn_h3m bal5 vdd vdd pmos_lvt nfin=48 l=20n $ two in series
Nsdn_h3b sdn_h3 bal3_n sdn_h3m vdd pmos_lvt nfin=48 l=20n $ two in series
Nsdn_h4a sdn_h4m bal5 vdd vdd pmos_lvt nfin=96 l=20n $ two in series
Nsdn_h4b sdn_h4 bal4_n sdn_h4m vdd pmos_lvt nfin=96 l=20n $ two in series

Nsnk_up snk_up vbn sun_up vss nmos_rvt nfin=47 l=960n $ base and low legs of code 0
Nsnk_up_x snk_up vbn vbn vss nmos_rvt nfin=31 l=780n $ high legs, off
Nsun_up sun_up vdd vss vss nmos_lvt nfin=47 l=20n $ always on, as the dn switches
Nsnk_dn snk_dn vbn kdn vss nmos_rvt nfin=15 l=960n $ base, 32 %
Nsnk_dn_s snk_dn vbn kdn_s vss nmos_rvt nfin=1 l=960n $ sign unit
Nsnk_dn_l0 snk_dn vbn kdn_l0 vss nmos_rvt nfin=1 l=960n $ low leg, 1 step
Nsnk_dn_l1 snk_dn vbn kdn_l1 vss nmos_rvt nfin=2 l=960n $ low leg, 2 steps
Nsnk_dn_l2 snk_dn vbn kdn_l2 vss nmos_rvt nfin=4 l=960n $ low leg, 4 steps
Nsnk_dn_l3 snk_dn vbn kdn_l3 vss nmos_rvt nfin=8 l=960n $ low leg, 8 steps
Nsnk_dn_l4 snk_dn vbn kdn_l4 vss nmos_rvt nfin=16 l=960n $ low leg, 16 steps
Nsnk_dn_h0 snk_dn vbn kdn_h0 vss nmos_rvt nfin=1 l=780n $ high leg, 1 step, shorter
Nsnk_dn_h1 snk_dn vbn kdn_h1 vss nmos_rvt nfin=2 l=780n $ high leg, 2 steps, shorter
Nsnk_dn_h2 snk_dn vbn kdn_h2 vss nmos_rvt nfin=4 l=780n $ high leg, 4 steps, shorter
Nsnk_dn_h3 snk_dn vbn kdn_h3 vss nmos_rvt nfin=8 l=780n $ high leg, 8 steps, shorter
Nsnk_dn_h4 snk_dn vbn kdn_h4 vss nmos_rvt nfin=16 l=780n $ high leg, 16 steps, shorter
Nkdn kdn vdd vss vss nmos_lvt nfin=15 l=20n $ always on
Nkdn_s kdn_s bal5_n vss vss nmos_lvt nfin=1 l=20n $ on for codes 0 and up
Nkdn_l0a kdn_l0 bal5_n vss vss nmos_lvt nfin=1 l=20n $ one fin a leg fin
Nkdn_l0b kdn_l0 bal0 vss vss nmos_lvt nfin=1 l=20n $ one fin a leg fin
Nkdn_l1a kdn_l1 bal5_n vss vss nmos_lvt nfin=2 l=20n $ one fin a leg fin
Nkdn_l1b kdn_l1 bal1 vss vss nmos_lvt nfin=2 l=20n $ one fin a leg fin
Nkdn_l2a kdn_l2 bal5_n vss vss nmos_lvt nfin=4 l=20n $ one fin a leg fin
Nkdn_l2b kdn_l2 bal2 vss vss nmos_lvt nfin=4 l=20n $ one fin a leg fin
Nkdn_l3a kdn_l3 bal5_n vss vss nmos_lvt nfin=8 l=20n $ one fin a leg fin
Nkdn_l3b kdn_l3 bal3 vss vss nmos_lvt nfin=8 l=20n $ one fin a leg fin
Nkdn_l4a kdn_l4 bal5_n vss vss nmos_lvt nfin=16 l=20n $ one fin a leg fin
Nkdn_l4b kdn_l4 bal4 vss vss nmos_lvt nfin=16 l=20n $ one fin a leg fin
Nkdn_h0a kdn_h0m bal5_n vss vss nmos_lvt nfin=2 l=20n $ two in series
Nkdn_h0b kdn_h0 bal0 kdn_h0m vss nmos_lvt nfin=2 l=20n $ two in series
Nkdn_h1a kdn_h1m bal5_n vss vss nmos_lvt nfin=4 l=20n $ two in series
Nkdn_h1b kdn_h1 bal1 kdn_h1m vss nmos_lvt nfin=4 l=20n $ two in series
Nkdn_h2a kdn_h2m bal5_n vss vss nmos_lvt nfin=8 l=20n $ two in series
Nkdn_h2b kdn_h2 bal2 kdn_h2m vss nmos_lvt nfin=8 l=20n $ two in series
Nkdn_h3a kdn_h3m bal5_n vss vss nmos_lvt nfin=16 l=20n $ two in series
Nkdn_h3b kdn_h3 bal3 kdn_h3m vss nmos_lvt nfin=16 l=20n $ two in series
Nkdn_h4a kdn_h4m bal5_n vss vss nmos_lvt nfin=32 l=20n $ two in series
Nkdn_h4b kdn_h4 bal4 kdn_h4m vss nmos_lvt nfin=32 l=20n $ two in series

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
Nfa_p a_mir dummy_a a_tail vss nmos_lvt nfin=64 l=40n $ error pair, offset charge on the switch nodes
Nfa_m a_o1 vca a_tail vss nmos_lvt nfin=64 l=40n $ error pair, offset charge on the switch nodes
Nfa_t a_tail vbn vss vss nmos_rvt nfin=25 l=960n $ first stage current
Nfa_md a_mir a_mir vdd vdd pmos_lvt nfin=128 l=40n $ mirror load
Nfa_mo a_o1 a_mir vdd vdd pmos_lvt nfin=128 l=40n $ mirror load
Nfa_o dummy_a a_o1 vdd vdd pmos_slvt nfin=16 l=20n $ sources a parked sink
Nfa_s dummy_a vbn vss vss nmos_rvt nfin=47 l=960n $ sinks a parked source
Cfa a_o1 dummy_a {4f*cap_scale}
Cdum_a dummy_a vss {10f*cap_scale}

Nfb_p b_mir dummy_b b_tail vss nmos_lvt nfin=64 l=40n $ error pair, offset charge on the switch nodes
Nfb_m b_o1 vcb b_tail vss nmos_lvt nfin=64 l=40n $ error pair, offset charge on the switch nodes
Nfb_t b_tail vbn vss vss nmos_rvt nfin=25 l=960n $ first stage current
Nfb_md b_mir b_mir vdd vdd pmos_lvt nfin=128 l=40n $ mirror load
Nfb_mo b_o1 b_mir vdd vdd pmos_lvt nfin=128 l=40n $ mirror load
Nfb_o dummy_b b_o1 vdd vdd pmos_slvt nfin=16 l=20n $ sources a parked sink
Nfb_s dummy_b vbn vss vss nmos_rvt nfin=47 l=960n $ sinks a parked source
Cfb b_o1 dummy_b {4f*cap_scale}
Cdum_b dummy_b vss {10f*cap_scale}

* common mode
* the error current is taken from the sink bias, so the correction acts only while a pulse pumps
* and leaves the idle outputs alone. The tail matches the bias diode, so the sinks follow the sensed
* common mode closely enough to hold it within 10 mV at every corner. The loop rings with the slow
* pole of the sink bias, and settles in about 30 ns.
Rcm_a dummy_a cm_sense {500k*res_scale}
Rcm_b dummy_b cm_sense {500k*res_scale}
Ncm_s vdd cm_sense cm_tail vss nmos_slvt nfin=8 l=40n $ sense pair, weak inversion up to trim 15
Ncm_r vbn vmid cm_tail vss nmos_slvt nfin=8 l=40n $ sense pair, weak inversion up to trim 15
Ncm_t cm_tail vbn vss vss nmos_rvt nfin=16 l=960n $ as nbias, for loop gain

* preset
* nmos only, because when off its gate sits at least 0.3 V below both terminals and cannot leak
Npre_a vca preset vmid vss nmos_slvt nfin=4 l=20n $ settles within 1 ns
Npre_b vcb preset vmid vss nmos_slvt nfin=4 l=20n $ settles within 1 ns

* integrating capacitors
Ca vca vss {20f*cap_scale}
Cb vcb vss {20f*cap_scale}

* calibration capacitance
* Seven units join each node while cal is high. While it is low they are held at vmid, so a rise
* of cal moves VCA and VCB 7/8 of the way to vmid. Transmission gates, because an nmos alone
* passes the top of the VC window poorly.
Ncal_p cal_n cal vdd vdd pmos_lvt nfin=2 l=20n $ static level
Ncal_n cal_n cal vss vss nmos_lvt nfin=2 l=20n $ static level
Ncal_an vca cal ca_u vss nmos_lvt nfin=8 l=20n $ about 2 kohm with its pair
Ncal_ap vca cal_n ca_u vdd pmos_lvt nfin=8 l=20n $ about 2 kohm with its pair
Nidle_an ca_u cal_n vmid vss nmos_lvt nfin=2 l=20n $ hold, slow is fine
Nidle_ap ca_u cal vmid vdd pmos_lvt nfin=2 l=20n $ hold, slow is fine
Ncal_bn vcb cal cb_u vss nmos_lvt nfin=8 l=20n $ about 2 kohm with its pair
Ncal_bp vcb cal_n cb_u vdd pmos_lvt nfin=8 l=20n $ about 2 kohm with its pair
Nidle_bn cb_u cal_n vmid vss nmos_lvt nfin=2 l=20n $ hold, slow is fine
Nidle_bp cb_u cal vmid vdd pmos_lvt nfin=2 l=20n $ hold, slow is fine
Ca_u1 ca_u vss {24.3f*cap_scale}
Ca_u2 ca_u vss {24.3f*cap_scale}
Ca_u3 ca_u vss {24.3f*cap_scale}
Ca_u4 ca_u vss {24.3f*cap_scale}
Ca_u5 ca_u vss {24.3f*cap_scale}
Ca_u6 ca_u vss {24.3f*cap_scale}
Ca_u7 ca_u vss {24.3f*cap_scale}
Cb_u1 cb_u vss {24.3f*cap_scale}
Cb_u2 cb_u vss {24.3f*cap_scale}
Cb_u3 cb_u vss {24.3f*cap_scale}
Cb_u4 cb_u vss {24.3f*cap_scale}
Cb_u5 cb_u vss {24.3f*cap_scale}
Cb_u6 cb_u vss {24.3f*cap_scale}
Cb_u7 cb_u vss {24.3f*cap_scale}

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
Cl13 cal_n vss {c_local*cap_scale}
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
Cl34 ca_u vss {c_local*cap_scale}
Cl35 cb_u vss {c_local*cap_scale}
Cl36 bal0_n vss {c_local*cap_scale}
Cl37 bal1_n vss {c_local*cap_scale}
Cl38 bal2_n vss {c_local*cap_scale}
Cl39 bal3_n vss {c_local*cap_scale}
Cl40 bal4_n vss {c_local*cap_scale}
Cl41 sup_up vss {c_local*cap_scale}
Cl42 sdn vss {c_local*cap_scale}
Cl43 sdn_s vss {c_local*cap_scale}
Cl44 sdn_l0 vss {c_local*cap_scale}
Cl45 sdn_l1 vss {c_local*cap_scale}
Cl46 sdn_l2 vss {c_local*cap_scale}
Cl47 sdn_l3 vss {c_local*cap_scale}
Cl48 sdn_h0 vss {c_local*cap_scale}
Cl49 sdn_h1 vss {c_local*cap_scale}
Cl50 sdn_h2 vss {c_local*cap_scale}
Cl51 sdn_h3 vss {c_local*cap_scale}
Cl52 sdn_h0m vss {c_local*cap_scale}
Cl53 sdn_h1m vss {c_local*cap_scale}
Cl54 sdn_h2m vss {c_local*cap_scale}
Cl55 sdn_h3m vss {c_local*cap_scale}
Cl56 sun_up vss {c_local*cap_scale}
Cl57 kdn vss {c_local*cap_scale}
Cl58 kdn_s vss {c_local*cap_scale}
Cl59 kdn_l0 vss {c_local*cap_scale}
Cl60 kdn_l1 vss {c_local*cap_scale}
Cl61 kdn_l2 vss {c_local*cap_scale}
Cl62 kdn_l3 vss {c_local*cap_scale}
Cl63 kdn_h0 vss {c_local*cap_scale}
Cl64 kdn_h1 vss {c_local*cap_scale}
Cl65 kdn_h2 vss {c_local*cap_scale}
Cl66 kdn_h3 vss {c_local*cap_scale}
Cl67 kdn_h0m vss {c_local*cap_scale}
Cl68 kdn_h1m vss {c_local*cap_scale}
Cl69 kdn_h2m vss {c_local*cap_scale}
Cl70 kdn_h3m vss {c_local*cap_scale}
Cl71 bal5_n vss {c_local*cap_scale}
Cl72 sdn_l4 vss {c_local*cap_scale}
Cl73 sdn_h4 vss {c_local*cap_scale}
Cl74 sdn_h4m vss {c_local*cap_scale}
Cl75 kdn_l4 vss {c_local*cap_scale}
Cl76 kdn_h4 vss {c_local*cap_scale}
Cl77 kdn_h4m vss {c_local*cap_scale}

.ends charge_pump
