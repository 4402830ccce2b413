.subckt vc_monitor vca vc_hi_ref vc_lo_ref clk vc_high vc_low vdd vss

* input followers
* The comparators kick their input gates at both clock edges. Each input is buffered by a
* source follower, so the kick lands on a driven node and vca sees only the follower's gate.
* The high pair shifts down and the low pair shifts up, which keeps both comparators near the
* common mode that they were sized for.
Nfhv vdd vca hva vss nmos_slvt nfin=4 l=20n  $ slvt, four fins for matching
Nfhr vdd vc_hi_ref href vss nmos_slvt nfin=4 l=20n  $ same as the vca follower
Nshv hva vc_lo_ref vss vss nmos_rvt nfin=1 l=20n  $ about 0.4 uA from vc_lo_ref
Nshr href vc_lo_ref vss vss nmos_rvt nfin=1 l=20n  $ same as the vca sink
Nflv vss vca lva vdd pmos_slvt nfin=4 l=20n  $ slvt, four fins for matching
Nflr vss vc_lo_ref lref vdd pmos_slvt nfin=4 l=20n  $ same as the vca follower
Nslv lva vc_hi_ref vdd vdd pmos_lvt nfin=2 l=20n  $ about 0.2 uA from vc_hi_ref
Nslr lref vc_hi_ref vdd vdd pmos_lvt nfin=2 l=20n  $ same as the vca source

* high comparator, vca against vc_hi_ref
Nhtl ht clk vss vss nmos_rvt nfin=2 l=20n  $ tail, fast evaluation
Nhip hp hva ht vss nmos_lvt nfin=1 l=20n  $ lvt, one fin, light follower load
Nhin hn href ht vss nmos_lvt nfin=1 l=20n  $ lvt, one fin, light follower load
Nhnp hop hon hp vss nmos_rvt nfin=2 l=20n  $ regeneration, matched pair
Nhnn hon hop hn vss nmos_rvt nfin=2 l=20n  $ regeneration, matched pair
Nhpp hop hon vdd vdd pmos_rvt nfin=2 l=20n  $ regeneration, matched pair
Nhpn hon hop vdd vdd pmos_rvt nfin=2 l=20n  $ regeneration, matched pair
Nhrp hop clk vdd vdd pmos_rvt nfin=1 l=20n  $ precharge, one fin
Nhrn hon clk vdd vdd pmos_rvt nfin=1 l=20n  $ precharge, one fin
Nhsp hp clk vdd vdd pmos_rvt nfin=1 l=20n  $ clears memory of last decision
Nhsn hn clk vdd vdd pmos_rvt nfin=1 l=20n  $ clears memory of last decision

* high result latch, hop low sets vc_high
* The comparator outputs drive the bottom device of each nand stack. With them at the top,
* the load on hop and hon followed the stored state and gave over 5 mV of hysteresis at 0.525 V.
Nhl1 vc_high hop vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nhl2 vc_high hqb vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nhl3 vc_high hqb hx1 vss nmos_rvt nfin=1 l=20n  $ minimum, light load
Nhl4 hx1 hop vss vss nmos_rvt nfin=1 l=20n  $ minimum, input at bottom
Nhl5 hqb hon vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nhl6 hqb vc_high vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nhl7 hqb vc_high hx2 vss nmos_rvt nfin=1 l=20n  $ minimum, light load
Nhl8 hx2 hon vss vss nmos_rvt nfin=1 l=20n  $ minimum, input at bottom

* low comparator, vc_lo_ref against vca
Nltl lt clk vss vss nmos_rvt nfin=2 l=20n  $ tail, fast evaluation
Nlip lp lref lt vss nmos_lvt nfin=1 l=20n  $ lvt, one fin, light follower load
Nlin ln lva lt vss nmos_lvt nfin=1 l=20n  $ lvt, one fin, light follower load
Nlnp lop lon lp vss nmos_rvt nfin=2 l=20n  $ regeneration, matched pair
Nlnn lon lop ln vss nmos_rvt nfin=2 l=20n  $ regeneration, matched pair
Nlpp lop lon vdd vdd pmos_rvt nfin=2 l=20n  $ regeneration, matched pair
Nlpn lon lop vdd vdd pmos_rvt nfin=2 l=20n  $ regeneration, matched pair
Nlrp lop clk vdd vdd pmos_rvt nfin=1 l=20n  $ precharge, one fin
Nlrn lon clk vdd vdd pmos_rvt nfin=1 l=20n  $ precharge, one fin
Nlsp lp clk vdd vdd pmos_rvt nfin=1 l=20n  $ clears memory of last decision
Nlsn ln clk vdd vdd pmos_rvt nfin=1 l=20n  $ clears memory of last decision

* low result latch, lop low sets vc_low
Nll1 vc_low lop vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nll2 vc_low lqb vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nll3 vc_low lqb lx1 vss nmos_rvt nfin=1 l=20n  $ minimum, light load
Nll4 lx1 lop vss vss nmos_rvt nfin=1 l=20n  $ minimum, input at bottom
Nll5 lqb lon vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nll6 lqb vc_low vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nll7 lqb vc_low lx2 vss nmos_rvt nfin=1 l=20n  $ minimum, light load
Nll8 lx2 lon vss vss nmos_rvt nfin=1 l=20n  $ minimum, input at bottom

* local nets
Chva hva vss {c_local*cap_scale}
Chref href vss {c_local*cap_scale}
Clva lva vss {c_local*cap_scale}
Clref lref vss {c_local*cap_scale}
Cht ht vss {c_local*cap_scale}
Chp hp vss {c_local*cap_scale}
Chn hn vss {c_local*cap_scale}
Chop hop vss {c_local*cap_scale}
Chon hon vss {c_local*cap_scale}
Chqb hqb vss {c_local*cap_scale}
Chx1 hx1 vss {c_local*cap_scale}
Chx2 hx2 vss {c_local*cap_scale}
Clt lt vss {c_local*cap_scale}
Clp lp vss {c_local*cap_scale}
Cln ln vss {c_local*cap_scale}
Clop lop vss {c_local*cap_scale}
Clon lon vss {c_local*cap_scale}
Clqb lqb vss {c_local*cap_scale}
Clx1 lx1 vss {c_local*cap_scale}
Clx2 lx2 vss {c_local*cap_scale}

.ends vc_monitor
