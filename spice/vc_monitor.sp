.subckt vc_monitor vca vcb vc_hi_ref vc_lo_ref clk vc_high vc_low vdd vss

* preamplifier tail bias
* The tails copy a current set by a resistor, so the drop on each preamplifier load is a ratio of
* resistors and holds its headroom at every corner. A tail biased from vc_lo_ref in weak inversion
* moved that drop by a factor of two within the seeds and sent some pairs into triode.
Rbias vdd nbias {210k*res_scale}
Nbias nbias nbias vss vss nmos_rvt nfin=32 l=20n  $ about 2 uA, 32 fins like each tail

* input followers, all on nmos gates
* Each follower holds its preamplifier gates off vca and vcb. The four are alike, and each drives
* exactly two preamplifiers, so their shifts cancel at the decision point.
Nfa_f vdd vca fa vss nmos_slvt nfin=128 l=20n  $ 128 fins, 1.8 mV sigma
Nfa_s fa vc_lo_ref vss vss nmos_sram nfin=256 l=40n  $ about 3 uA, long sram for low current, 256 fins to match
Nfb_f vdd vcb fb vss nmos_slvt nfin=128 l=20n  $ 128 fins, 1.8 mV sigma
Nfb_s fb vc_lo_ref vss vss nmos_sram nfin=256 l=40n  $ about 3 uA, long sram for low current, 256 fins to match
Nfh_f vdd vc_hi_ref fh vss nmos_slvt nfin=128 l=20n  $ 128 fins, 1.8 mV sigma
Nfh_s fh vc_lo_ref vss vss nmos_sram nfin=256 l=40n  $ about 3 uA, long sram for low current, 256 fins to match
Nfl_f vdd vc_lo_ref fl vss nmos_slvt nfin=128 l=20n  $ 128 fins, 1.8 mV sigma
Nfl_s fl vc_lo_ref vss vss nmos_sram nfin=256 l=40n  $ about 3 uA, long sram for low current, 256 fins to match

* preamplifiers, a gain of about six ahead of each latch
* The loads drop about 0.25 V at ss. With 250 kohm they dropped 0.32 V, which left the upper pairs 50 mV
* of drain to source at ss, so their gain collapsed and the latch's offset reached the input.
* The above pairs are rvt, so that their common source sits low enough at the upper reference to
* keep them out of triode. The below pairs are slvt for the same reason at the lower one.
* above_a preamplifier, fa against fh
Nabove_a_ps above_a_an fa above_a_c vss nmos_rvt nfin=192 l=20n  $ rvt for headroom at vc_hi_ref, 192 fins, 1.4 mV sigma
Nabove_a_ns above_a_ap fh above_a_c vss nmos_rvt nfin=192 l=20n  $ same as its pair
Nabove_a_pc above_a_c nbias vss vss nmos_rvt nfin=32 l=20n  $ 2 uA copy, 32 fins so the preamplifiers' gains agree
Rabove_a_p vdd above_a_ap {200k*res_scale}
Rabove_a_n vdd above_a_an {200k*res_scale}

* above_b preamplifier, fb against fh
Nabove_b_ps above_b_an fb above_b_c vss nmos_rvt nfin=192 l=20n  $ rvt for headroom at vc_hi_ref, 192 fins, 1.4 mV sigma
Nabove_b_ns above_b_ap fh above_b_c vss nmos_rvt nfin=192 l=20n  $ same as its pair
Nabove_b_pc above_b_c nbias vss vss nmos_rvt nfin=32 l=20n  $ 2 uA copy, 32 fins so the preamplifiers' gains agree
Rabove_b_p vdd above_b_ap {200k*res_scale}
Rabove_b_n vdd above_b_an {200k*res_scale}

* below_a preamplifier, fl against fa
Nbelow_a_ps below_a_an fl below_a_c vss nmos_slvt nfin=192 l=20n  $ slvt for headroom at vc_lo_ref, 192 fins, 1.4 mV sigma
Nbelow_a_ns below_a_ap fa below_a_c vss nmos_slvt nfin=192 l=20n  $ same as its pair
Nbelow_a_pc below_a_c nbias vss vss nmos_rvt nfin=32 l=20n  $ 2 uA copy, 32 fins so the preamplifiers' gains agree
Rbelow_a_p vdd below_a_ap {200k*res_scale}
Rbelow_a_n vdd below_a_an {200k*res_scale}

* below_b preamplifier, fl against fb
Nbelow_b_ps below_b_an fl below_b_c vss nmos_slvt nfin=192 l=20n  $ slvt for headroom at vc_lo_ref, 192 fins, 1.4 mV sigma
Nbelow_b_ns below_b_ap fb below_b_c vss nmos_slvt nfin=192 l=20n  $ same as its pair
Nbelow_b_pc below_b_c nbias vss vss nmos_rvt nfin=32 l=20n  $ 2 uA copy, 32 fins so the preamplifiers' gains agree
Rbelow_b_p vdd below_b_ap {200k*res_scale}
Rbelow_b_n vdd below_b_an {200k*res_scale}

* above_a latch, above_a_op falls when vca is above vc_hi_ref
Nabove_a_tail above_a_t clk vss vss nmos_rvt nfin=6 l=20n  $ tail, fast evaluation
Nabove_a_ip above_a_sp above_a_ap above_a_t vss nmos_slvt nfin=8 l=20n  $ slvt, eight fins, offset divided by the preamplifier
Nabove_a_in above_a_sn above_a_an above_a_t vss nmos_slvt nfin=8 l=20n  $ same as its pair
Nabove_a_np above_a_op above_a_on above_a_sp vss nmos_rvt nfin=8 l=20n  $ regeneration, matched pair
Nabove_a_nn above_a_on above_a_op above_a_sn vss nmos_rvt nfin=8 l=20n  $ regeneration, matched pair
Nabove_a_pp above_a_op above_a_on vdd vdd pmos_rvt nfin=4 l=20n  $ regeneration, matched pair
Nabove_a_pn above_a_on above_a_op vdd vdd pmos_rvt nfin=4 l=20n  $ regeneration, matched pair
Nabove_a_rp above_a_op clk vdd vdd pmos_rvt nfin=1 l=20n  $ precharge, one fin
Nabove_a_rn above_a_on clk vdd vdd pmos_rvt nfin=1 l=20n  $ precharge, one fin
Nabove_a_cp above_a_sp clk vdd vdd pmos_rvt nfin=1 l=20n  $ clears memory of last decision
Nabove_a_cn above_a_sn clk vdd vdd pmos_rvt nfin=1 l=20n  $ clears memory of last decision

* above_b latch, above_b_op falls when vcb is above vc_hi_ref
Nabove_b_tail above_b_t clk vss vss nmos_rvt nfin=6 l=20n  $ tail, fast evaluation
Nabove_b_ip above_b_sp above_b_ap above_b_t vss nmos_slvt nfin=8 l=20n  $ slvt, eight fins, offset divided by the preamplifier
Nabove_b_in above_b_sn above_b_an above_b_t vss nmos_slvt nfin=8 l=20n  $ same as its pair
Nabove_b_np above_b_op above_b_on above_b_sp vss nmos_rvt nfin=8 l=20n  $ regeneration, matched pair
Nabove_b_nn above_b_on above_b_op above_b_sn vss nmos_rvt nfin=8 l=20n  $ regeneration, matched pair
Nabove_b_pp above_b_op above_b_on vdd vdd pmos_rvt nfin=4 l=20n  $ regeneration, matched pair
Nabove_b_pn above_b_on above_b_op vdd vdd pmos_rvt nfin=4 l=20n  $ regeneration, matched pair
Nabove_b_rp above_b_op clk vdd vdd pmos_rvt nfin=1 l=20n  $ precharge, one fin
Nabove_b_rn above_b_on clk vdd vdd pmos_rvt nfin=1 l=20n  $ precharge, one fin
Nabove_b_cp above_b_sp clk vdd vdd pmos_rvt nfin=1 l=20n  $ clears memory of last decision
Nabove_b_cn above_b_sn clk vdd vdd pmos_rvt nfin=1 l=20n  $ clears memory of last decision

* below_a latch, below_a_op falls when vca is below vc_lo_ref
Nbelow_a_tail below_a_t clk vss vss nmos_rvt nfin=6 l=20n  $ tail, fast evaluation
Nbelow_a_ip below_a_sp below_a_ap below_a_t vss nmos_slvt nfin=8 l=20n  $ slvt, eight fins, offset divided by the preamplifier
Nbelow_a_in below_a_sn below_a_an below_a_t vss nmos_slvt nfin=8 l=20n  $ same as its pair
Nbelow_a_np below_a_op below_a_on below_a_sp vss nmos_rvt nfin=8 l=20n  $ regeneration, matched pair
Nbelow_a_nn below_a_on below_a_op below_a_sn vss nmos_rvt nfin=8 l=20n  $ regeneration, matched pair
Nbelow_a_pp below_a_op below_a_on vdd vdd pmos_rvt nfin=4 l=20n  $ regeneration, matched pair
Nbelow_a_pn below_a_on below_a_op vdd vdd pmos_rvt nfin=4 l=20n  $ regeneration, matched pair
Nbelow_a_rp below_a_op clk vdd vdd pmos_rvt nfin=1 l=20n  $ precharge, one fin
Nbelow_a_rn below_a_on clk vdd vdd pmos_rvt nfin=1 l=20n  $ precharge, one fin
Nbelow_a_cp below_a_sp clk vdd vdd pmos_rvt nfin=1 l=20n  $ clears memory of last decision
Nbelow_a_cn below_a_sn clk vdd vdd pmos_rvt nfin=1 l=20n  $ clears memory of last decision

* below_b latch, below_b_op falls when vcb is below vc_lo_ref
Nbelow_b_tail below_b_t clk vss vss nmos_rvt nfin=6 l=20n  $ tail, fast evaluation
Nbelow_b_ip below_b_sp below_b_ap below_b_t vss nmos_slvt nfin=8 l=20n  $ slvt, eight fins, offset divided by the preamplifier
Nbelow_b_in below_b_sn below_b_an below_b_t vss nmos_slvt nfin=8 l=20n  $ same as its pair
Nbelow_b_np below_b_op below_b_on below_b_sp vss nmos_rvt nfin=8 l=20n  $ regeneration, matched pair
Nbelow_b_nn below_b_on below_b_op below_b_sn vss nmos_rvt nfin=8 l=20n  $ regeneration, matched pair
Nbelow_b_pp below_b_op below_b_on vdd vdd pmos_rvt nfin=4 l=20n  $ regeneration, matched pair
Nbelow_b_pn below_b_on below_b_op vdd vdd pmos_rvt nfin=4 l=20n  $ regeneration, matched pair
Nbelow_b_rp below_b_op clk vdd vdd pmos_rvt nfin=1 l=20n  $ precharge, one fin
Nbelow_b_rn below_b_on clk vdd vdd pmos_rvt nfin=1 l=20n  $ precharge, one fin
Nbelow_b_cp below_b_sp clk vdd vdd pmos_rvt nfin=1 l=20n  $ clears memory of last decision
Nbelow_b_cn below_b_sn clk vdd vdd pmos_rvt nfin=1 l=20n  $ clears memory of last decision

* vc_high result latch, set by above_a or below_b and cleared when both decide against
* The comparator outputs drive the bottom of each nmos stack, as a stored state on the top device
* loaded them unequally and gave hysteresis.
Nvc_high1 vc_high above_a_op vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_high2 vc_high below_b_op vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_high3 vc_high high_qb vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_high4 vc_high high_qb high_x1 vss nmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_high5 high_x1 above_a_op high_x2 vss nmos_rvt nfin=1 l=20n  $ minimum, input low in the stack
Nvc_high6 high_x2 below_b_op vss vss nmos_rvt nfin=1 l=20n  $ minimum, input at bottom
Nvc_high7 high_qb vc_high vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_high8 high_qb above_a_on high_x4 vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_high9 high_x4 below_b_on vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_high10 high_qb vc_high high_x3 vss nmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_high11 high_x3 above_a_on vss vss nmos_rvt nfin=1 l=20n  $ minimum, input at bottom
Nvc_high12 high_x3 below_b_on vss vss nmos_rvt nfin=1 l=20n  $ minimum, input at bottom

* vc_low result latch, set by below_a or above_b and cleared when both decide against
* The comparator outputs drive the bottom of each nmos stack, as a stored state on the top device
* loaded them unequally and gave hysteresis.
Nvc_low1 vc_low below_a_op vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_low2 vc_low above_b_op vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_low3 vc_low low_qb vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_low4 vc_low low_qb low_x1 vss nmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_low5 low_x1 below_a_op low_x2 vss nmos_rvt nfin=1 l=20n  $ minimum, input low in the stack
Nvc_low6 low_x2 above_b_op vss vss nmos_rvt nfin=1 l=20n  $ minimum, input at bottom
Nvc_low7 low_qb vc_low vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_low8 low_qb below_a_on low_x4 vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_low9 low_x4 above_b_on vdd vdd pmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_low10 low_qb vc_low low_x3 vss nmos_rvt nfin=1 l=20n  $ minimum, light load
Nvc_low11 low_x3 below_a_on vss vss nmos_rvt nfin=1 l=20n  $ minimum, input at bottom
Nvc_low12 low_x3 above_b_on vss vss nmos_rvt nfin=1 l=20n  $ minimum, input at bottom

* local nets
Cnbias nbias vss {c_local*cap_scale}
Cfa fa vss {c_local*cap_scale}
Cfb fb vss {c_local*cap_scale}
Cfh fh vss {c_local*cap_scale}
Cfl fl vss {c_local*cap_scale}
Cabove_a_ap above_a_ap vss {c_local*cap_scale}
Cabove_a_an above_a_an vss {c_local*cap_scale}
Cabove_a_c above_a_c vss {c_local*cap_scale}
Cabove_b_ap above_b_ap vss {c_local*cap_scale}
Cabove_b_an above_b_an vss {c_local*cap_scale}
Cabove_b_c above_b_c vss {c_local*cap_scale}
Cbelow_a_ap below_a_ap vss {c_local*cap_scale}
Cbelow_a_an below_a_an vss {c_local*cap_scale}
Cbelow_a_c below_a_c vss {c_local*cap_scale}
Cbelow_b_ap below_b_ap vss {c_local*cap_scale}
Cbelow_b_an below_b_an vss {c_local*cap_scale}
Cbelow_b_c below_b_c vss {c_local*cap_scale}
Cabove_a_t above_a_t vss {c_local*cap_scale}
Cabove_a_sp above_a_sp vss {c_local*cap_scale}
Cabove_a_sn above_a_sn vss {c_local*cap_scale}
Cabove_a_op above_a_op vss {c_local*cap_scale}
Cabove_a_on above_a_on vss {c_local*cap_scale}
Cabove_b_t above_b_t vss {c_local*cap_scale}
Cabove_b_sp above_b_sp vss {c_local*cap_scale}
Cabove_b_sn above_b_sn vss {c_local*cap_scale}
Cabove_b_op above_b_op vss {c_local*cap_scale}
Cabove_b_on above_b_on vss {c_local*cap_scale}
Cbelow_a_t below_a_t vss {c_local*cap_scale}
Cbelow_a_sp below_a_sp vss {c_local*cap_scale}
Cbelow_a_sn below_a_sn vss {c_local*cap_scale}
Cbelow_a_op below_a_op vss {c_local*cap_scale}
Cbelow_a_on below_a_on vss {c_local*cap_scale}
Cbelow_b_t below_b_t vss {c_local*cap_scale}
Cbelow_b_sp below_b_sp vss {c_local*cap_scale}
Cbelow_b_sn below_b_sn vss {c_local*cap_scale}
Cbelow_b_op below_b_op vss {c_local*cap_scale}
Cbelow_b_on below_b_on vss {c_local*cap_scale}
Chigh_qb high_qb vss {c_local*cap_scale}
Chigh_x1 high_x1 vss {c_local*cap_scale}
Chigh_x2 high_x2 vss {c_local*cap_scale}
Chigh_x3 high_x3 vss {c_local*cap_scale}
Chigh_x4 high_x4 vss {c_local*cap_scale}
Clow_qb low_qb vss {c_local*cap_scale}
Clow_x1 low_x1 vss {c_local*cap_scale}
Clow_x2 low_x2 vss {c_local*cap_scale}
Clow_x3 low_x3 vss {c_local*cap_scale}
Clow_x4 low_x4 vss {c_local*cap_scale}

.ends vc_monitor
