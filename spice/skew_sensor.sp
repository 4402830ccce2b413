* skew_sensor

.subckt skew_sensor leaf_a leaf_b cmp_arm gated clear up dn lead outside vdd vss

* leaf inputs, inverted so a falling leaf is a rising clock
Nmp_ia clock_a leaf_a vdd vdd pmos_rvt nfin=3 l=20n   $ looks like one INVx1
Nmn_ia clock_a leaf_a vss vss nmos_rvt nfin=3 l=20n   $ looks like one INVx1
Nmp_ib clock_b leaf_b vdd vdd pmos_rvt nfin=3 l=20n   $ looks like one INVx1
Nmn_ib clock_b leaf_b vss vss nmos_rvt nfin=3 l=20n   $ looks like one INVx1

* one ready node for both halves: it recharges only while both leaves are
* high and reset is low, so a pair is armed together and a late release
* can never pair B(k) with A(k+1)
Nmp_k1 ready_top clock_a vdd vdd pmos_rvt nfin=3 l=20n   $ recharge inside the window
Nmp_k2 ready_mid clock_b ready_top vdd pmos_rvt nfin=3 l=20n   $ recharge inside the window
Nmp_k3 ready reset ready_mid vdd pmos_rvt nfin=3 l=20n   $ recharge inside the window
Nmn_k1 ready reset vss vss nmos_rvt nfin=2 l=30n   $ sets the minimum pulse

* up half
Nmp_ua up_n ready vdd vdd pmos_rvt nfin=6 l=20n   $ ends UP, sets the width balance against lead
Nmn_ua1 up_n clock_a up_stack_a vss nmos_rvt nfin=5 l=20n   $ settles before reset
Nmn_ua2 up_stack_a ready vss vss nmos_rvt nfin=5 l=20n   $ settles before reset
Nmp_uo up up_n vdd vdd pmos_rvt nfin=10 l=20n   $ pump switches, arbiter, either gate
Nmn_uo up up_n vss vss nmos_rvt nfin=10 l=20n   $ pump switches, arbiter, either gate

* dn half, same as the up half
Nmp_db dn_n ready vdd vdd pmos_rvt nfin=6 l=20n   $ ends DN, sets the width balance against lead
Nmn_db1 dn_n clock_b dn_stack_b vss nmos_rvt nfin=5 l=20n   $ settles before reset
Nmn_db2 dn_stack_b ready vss vss nmos_rvt nfin=5 l=20n   $ settles before reset
Nmp_do dn dn_n vdd vdd pmos_rvt nfin=10 l=20n   $ pump switches, arbiter, either gate
Nmn_do dn dn_n vss vss nmos_rvt nfin=10 l=20n   $ pump switches, arbiter, either gate

* reset = not ((up_n or dn_n) and release), taken before the output inverters
Nmp_r1 reset_top up_n vdd vdd pmos_rvt nfin=3 l=20n   $ sets the minimum pulse
Nmp_r2 reset dn_n reset_top vdd pmos_rvt nfin=3 l=20n   $ sets the minimum pulse
Nmp_r3 reset release vdd vdd pmos_rvt nfin=1 l=20n   $ hold is not timed
Nmn_r1 reset up_n reset_stack vss nmos_rvt nfin=1 l=20n   $ ends the reset pulse
Nmn_r2 reset dn_n reset_stack vss nmos_rvt nfin=1 l=20n   $ ends the reset pulse
Nmn_r3 reset_stack release vss vss nmos_rvt nfin=2 l=20n   $ ends the reset pulse

* release = not (clear or hold_q); clear acts at once
Nmp_c1 release_top clear vdd vdd pmos_rvt nfin=2 l=20n   $ 2-stack pull-up
Nmp_c2 release hold_q release_top vdd pmos_rvt nfin=2 l=20n   $ 2-stack pull-up
Nmn_c1 release clear vss vss nmos_rvt nfin=1 l=20n   $ not timing critical
Nmn_c2 release hold_q vss vss nmos_rvt nfin=1 l=20n   $ not timing critical

* both leaves low
* the retime flop is clocked by the later falling edge, so a release has
* settled before the next both-high window and ready recharges over all of it
Nmp_h1 both_low_n clock_a vdd vdd pmos_rvt nfin=1 l=20n   $ light load on the clocks
Nmp_h2 both_low_n clock_b vdd vdd pmos_rvt nfin=1 l=20n   $ light load on the clocks
Nmn_h1 both_low_n clock_a both_low_stack vss nmos_rvt nfin=1 l=20n   $ light load on the clocks
Nmn_h2 both_low_stack clock_b vss vss nmos_rvt nfin=1 l=20n   $ light load on the clocks
Nmp_h3 both_low both_low_n vdd vdd pmos_rvt nfin=1 l=20n   $ drives four flop gates
Nmn_h3 both_low both_low_n vss vss nmos_rvt nfin=1 l=20n   $ drives four flop gates

* hold request: clear, or gated and not armed
Nmp_q1 hold_top clear vdd vdd pmos_rvt nfin=1 l=20n   $ not timing critical
Nmp_q2 hold_n gated hold_top vdd pmos_rvt nfin=1 l=20n   $ not timing critical
Nmp_q3 hold_n arm_n hold_top vdd pmos_rvt nfin=1 l=20n   $ not timing critical
Nmn_q1 hold_n clear vss vss nmos_rvt nfin=1 l=20n   $ not timing critical
Nmn_q2 hold_n gated hold_stack vss nmos_rvt nfin=1 l=20n   $ not timing critical
Nmn_q3 hold_stack arm_n vss vss nmos_rvt nfin=1 l=20n   $ not timing critical

* retime flop on the rising edge of both_low, hold_q = sampled hold
Nmp_t1 retime_top hold_n vdd vdd pmos_rvt nfin=1 l=20n   $ not timing critical
Nmp_t2 retime_s1 both_low retime_top vdd pmos_rvt nfin=1 l=20n   $ not timing critical
Nmn_t1 retime_s1 hold_n vss vss nmos_rvt nfin=1 l=20n   $ not timing critical
Nmp_t3 retime_s2 both_low vdd vdd pmos_rvt nfin=1 l=20n   $ not timing critical
Nmn_t2 retime_s2 both_low retime_mid vss nmos_rvt nfin=2 l=20n   $ settles before the window
Nmn_t3 retime_mid retime_s1 vss vss nmos_rvt nfin=2 l=20n   $ settles before the window
Nmp_t4 hold_q retime_s2 vdd vdd pmos_rvt nfin=1 l=20n   $ settles before the window
Nmn_t4 hold_q both_low retime_bottom vss nmos_rvt nfin=2 l=20n   $ settles before the window
Nmn_t5 retime_bottom retime_s2 vss vss nmos_rvt nfin=2 l=20n   $ settles before the window

* arm: set by a rising cmp_arm, cleared while the detector is released
Nmp_a1 arm_top release vdd vdd pmos_rvt nfin=1 l=20n   $ not timing critical
Nmp_a2 arm_ready cmp_arm arm_top vdd pmos_rvt nfin=1 l=20n   $ not timing critical
Nmn_a1 arm_ready release vss vss nmos_rvt nfin=1 l=20n   $ not timing critical
Nmp_a3 arm_n arm_ready vdd vdd pmos_rvt nfin=1 l=20n   $ not timing critical
Nmn_a2 arm_n cmp_arm arm_stack vss nmos_rvt nfin=1 l=20n   $ not timing critical
Nmn_a3 arm_stack arm_ready vss vss nmos_rvt nfin=1 l=20n   $ not timing critical

* lead: arbiter on up and dn, its low side written into a latch
Nmp_f1 up_first_n up vdd vdd pmos_rvt nfin=4 l=20n   $ fast, balanced arbiter
Nmp_f2 up_first_n dn_first_n vdd vdd pmos_rvt nfin=4 l=20n   $ fast, balanced arbiter
Nmn_f1 up_first_n up first_stack_a vss nmos_rvt nfin=4 l=20n   $ fast, balanced arbiter
Nmn_f2 first_stack_a dn_first_n vss vss nmos_rvt nfin=4 l=20n   $ fast, balanced arbiter
Nmp_f3 dn_first_n dn vdd vdd pmos_rvt nfin=4 l=20n   $ fast, balanced arbiter
Nmp_f4 dn_first_n up_first_n vdd vdd pmos_rvt nfin=4 l=20n   $ fast, balanced arbiter
Nmn_f3 dn_first_n dn first_stack_b vss nmos_rvt nfin=4 l=20n   $ fast, balanced arbiter
Nmn_f4 first_stack_b up_first_n vss vss nmos_rvt nfin=4 l=20n   $ fast, balanced arbiter
Nmp_l1 lead up_first_n vdd vdd pmos_rvt nfin=2 l=20n   $ overrides latch
Nmp_l2 lead_n dn_first_n vdd vdd pmos_rvt nfin=2 l=20n   $ overrides latch
Nmp_l3 lead lead_n vdd vdd pmos_rvt nfin=1 l=20n   $ latch, holds between pairs
Nmn_l3 lead lead_n vss vss nmos_rvt nfin=1 l=60n   $ weak latch
Nmp_l4 lead_n lead vdd vdd pmos_rvt nfin=1 l=20n   $ latch, holds between pairs
Nmn_l4 lead_n lead vss vss nmos_rvt nfin=1 l=60n   $ weak latch

* both set, taken before the output inverters like reset; two stacks in
* opposite order keep its timing the same whichever leaf falls last
Nmp_b1 both_set_top_a up_n vdd vdd pmos_rvt nfin=6 l=20n   $ sharp edge, mismatch of w
Nmp_b2 both_set dn_n both_set_top_a vdd pmos_rvt nfin=6 l=20n   $ sharp edge, mismatch of w
Nmp_b3 both_set_top_b dn_n vdd vdd pmos_rvt nfin=6 l=20n   $ sharp edge, mismatch of w
Nmp_b4 both_set up_n both_set_top_b vdd pmos_rvt nfin=6 l=20n   $ sharp edge, mismatch of w
Nmn_b1 both_set up_n vss vss nmos_rvt nfin=1 l=20n   $ reference edge for w
Nmn_b2 both_set dn_n vss vss nmos_rvt nfin=1 l=20n   $ reference edge for w
* the stack nodes float between pairs and are low after a long clear, which
* delayed both_set by 3 ps in the first pair, so they are precharged in clear
Nmp_b5 both_set_top_a release vdd vdd pmos_rvt nfin=1 l=20n   $ precharge, not timed
Nmp_b6 both_set_top_b release vdd vdd pmos_rvt nfin=1 l=20n   $ precharge, not timed

* outside: arbiter between the first of up and dn, delayed by the window
* chain, and both_set, delayed by the window capacitor; its low side is
* written into a latch like lead
* the window w is the chain's delay less the capacitor's. The chain drives
* gates while the capacitor follows cap_scale as well, so the two delays
* spread apart over the corners and w stays near 6.5 ps from ff to ss.

* both set, delayed
Nmp_s1 both_set_n both_set vdd vdd pmos_rvt nfin=8 l=20n   $ charges the window capacitor
Nmn_s1 both_set_n both_set vss vss nmos_rvt nfin=8 l=20n   $ charges the window capacitor, mismatch of w
Cw1 both_set_n vss {4.6f*cap_scale}   $ sets the window w
Nmp_s2 both_late both_set_n vdd vdd pmos_rvt nfin=12 l=20n   $ sharp edge into the arbiter
Nmn_s2 both_late both_set_n vss vss nmos_rvt nfin=8 l=20n   $ sharp edge into the arbiter

* first of up and dn, two pull-up stacks in opposite order as in both set
* either_n and both_set must each follow one input only: when the second edge
* helps, the window's edges round off and a ps of mismatch moves them by two
Nmn_e1 either_n up vss vss nmos_rvt nfin=8 l=20n   $ falls before the second edge
Nmn_e2 either_n dn vss vss nmos_rvt nfin=8 l=20n   $ falls before the second edge
Nmp_e1 either_top_a up vdd vdd pmos_rvt nfin=3 l=20n   $ falls before both_late at reset
Nmp_e2 either_n dn either_top_a vdd pmos_rvt nfin=3 l=20n   $ falls before both_late at reset
Nmp_e3 either_top_b dn vdd vdd pmos_rvt nfin=3 l=20n   $ falls before both_late at reset
Nmp_e4 either_n up either_top_b vdd pmos_rvt nfin=3 l=20n   $ falls before both_late at reset

* window chain
Nmp_d1 either_d1 either_n vdd vdd pmos_rvt nfin=6 l=20n   $ gate load outweighs the wire
Nmn_d1 either_d1 either_n vss vss nmos_rvt nfin=6 l=20n   $ gate load outweighs the wire
Nmp_d2 either_d2 either_d1 vdd vdd pmos_rvt nfin=6 l=20n   $ gate load outweighs the wire
Nmn_d2 either_d2 either_d1 vss vss nmos_rvt nfin=6 l=20n   $ gate load outweighs the wire
Nmp_d3 either_d3 either_d2 vdd vdd pmos_rvt nfin=6 l=20n   $ gate load outweighs the wire
Nmn_d3 either_d3 either_d2 vss vss nmos_rvt nfin=6 l=20n   $ gate load outweighs the wire
Nmp_d4 either_d4 either_d3 vdd vdd pmos_rvt nfin=6 l=20n   $ gate load outweighs the wire
Nmn_d4 either_d4 either_d3 vss vss nmos_rvt nfin=6 l=20n   $ gate load outweighs the wire
Nmp_d5 either_late either_d4 vdd vdd pmos_rvt nfin=4 l=20n   $ sets the window w
Nmn_d5 either_late either_d4 vss vss nmos_rvt nfin=2 l=20n   $ sets the window w

* arbiter
Nmn_x1 wide_n either_late wide_stack vss nmos_rvt nfin=6 l=20n   $ fast, balanced arbiter
Nmn_x2 wide_stack narrow_n vss vss nmos_rvt nfin=6 l=20n   $ fast, balanced arbiter
Nmp_x1 wide_n either_late vdd vdd pmos_rvt nfin=4 l=20n   $ fast, balanced arbiter
Nmp_x2 wide_n narrow_n vdd vdd pmos_rvt nfin=4 l=20n   $ fast, balanced arbiter
Nmn_x3 narrow_n both_late narrow_stack vss nmos_rvt nfin=6 l=20n   $ fast, balanced arbiter
Nmn_x4 narrow_stack wide_n vss vss nmos_rvt nfin=6 l=20n   $ fast, balanced arbiter
Nmp_x3 narrow_n both_late vdd vdd pmos_rvt nfin=4 l=20n   $ fast, balanced arbiter
Nmp_x4 narrow_n wide_n vdd vdd pmos_rvt nfin=4 l=20n   $ fast, balanced arbiter

* outside latch
* the cross-coupled pair keeps the state between pairs and has no preferred
* dc state, so a bench that starts from an operating point chooses it
Nmp_o1 outside wide_n vdd vdd pmos_rvt nfin=4 l=20n   $ overrides latch
Nmp_o2 inside narrow_n vdd vdd pmos_rvt nfin=4 l=20n   $ overrides latch
Nmp_o3 outside inside vdd vdd pmos_rvt nfin=1 l=20n   $ latch, holds between pairs
Nmn_o3 outside inside vss vss nmos_rvt nfin=1 l=60n   $ weak latch
Nmp_o4 inside outside vdd vdd pmos_rvt nfin=1 l=20n   $ latch, holds between pairs
Nmn_o4 inside outside vss vss nmos_rvt nfin=1 l=60n   $ weak latch

* leakers: an off device gives every dynamic node one dc state (up and dn
* low, hold_q high) and leaks far less than a driver moves in a period
Nmn_lk1 ready vss vss vss nmos_rvt nfin=1 l=20n   $ off, leakage only
Nmp_lk2 up_n vdd vdd vdd pmos_rvt nfin=1 l=20n   $ off, leakage only
Nmp_lk3 dn_n vdd vdd vdd pmos_rvt nfin=1 l=20n   $ off, leakage only
Nmp_lk4 retime_s1 vdd vdd vdd pmos_rvt nfin=1 l=20n   $ off, leakage only
Nmp_lk5 retime_s2 vdd vdd vdd pmos_rvt nfin=1 l=20n   $ off, leakage only
Nmp_lk6 hold_q vdd vdd vdd pmos_rvt nfin=1 l=20n   $ off, leakage only
Nmn_lk7 arm_ready vss vss vss nmos_rvt nfin=1 l=20n   $ off, leakage only
Nmp_lk8 arm_n vdd vdd vdd pmos_rvt nfin=1 l=20n   $ off, leakage only
Nmp_lk9 lead_n vdd vdd vdd pmos_rvt nfin=1 l=20n   $ off, leakage only

* local wire
Cx1 clock_a vss {c_local*cap_scale}
Cx2 clock_b vss {c_local*cap_scale}
Cx3 ready_top vss {c_local*cap_scale}
Cx4 ready_mid vss {c_local*cap_scale}
Cx5 ready vss {c_local*cap_scale}
Cx6 reset vss {c_local*cap_scale}
Cx7 up_n vss {c_local*cap_scale}
Cx8 up_stack_a vss {c_local*cap_scale}
Cx9 dn_n vss {c_local*cap_scale}
Cx10 dn_stack_b vss {c_local*cap_scale}
Cx11 reset_top vss {c_local*cap_scale}
Cx12 release vss {c_local*cap_scale}
Cx13 reset_stack vss {c_local*cap_scale}
Cx14 release_top vss {c_local*cap_scale}
Cx15 hold_q vss {c_local*cap_scale}
Cx16 both_low_n vss {c_local*cap_scale}
Cx17 both_low vss {c_local*cap_scale}
Cx18 hold_top vss {c_local*cap_scale}
Cx19 hold_n vss {c_local*cap_scale}
Cx20 arm_n vss {c_local*cap_scale}
Cx21 hold_stack vss {c_local*cap_scale}
Cx22 retime_top vss {c_local*cap_scale}
Cx23 retime_s1 vss {c_local*cap_scale}
Cx24 retime_s2 vss {c_local*cap_scale}
Cx25 retime_mid vss {c_local*cap_scale}
Cx26 retime_bottom vss {c_local*cap_scale}
Cx27 arm_top vss {c_local*cap_scale}
Cx28 arm_ready vss {c_local*cap_scale}
Cx29 arm_stack vss {c_local*cap_scale}
Cx30 up_first_n vss {c_local*cap_scale}
Cx31 dn_first_n vss {c_local*cap_scale}
Cx32 first_stack_a vss {c_local*cap_scale}
Cx33 first_stack_b vss {c_local*cap_scale}
Cx34 lead_n vss {c_local*cap_scale}
Cx35 both_set_top_a vss {c_local*cap_scale}
Cx36 both_set vss {c_local*cap_scale}
Cx37 both_set_top_b vss {c_local*cap_scale}
Cx38 both_low_stack vss {c_local*cap_scale}
Cx39 both_set_n vss {c_local*cap_scale}
Cx40 both_late vss {c_local*cap_scale}
Cx41 either_n vss {c_local*cap_scale}
Cx42 either_top_a vss {c_local*cap_scale}
Cx43 either_top_b vss {c_local*cap_scale}
Cx44 either_d1 vss {c_local*cap_scale}
Cx45 either_d2 vss {c_local*cap_scale}
Cx46 either_late vss {c_local*cap_scale}
Cx47 wide_n vss {c_local*cap_scale}
Cx48 wide_stack vss {c_local*cap_scale}
Cx49 narrow_n vss {c_local*cap_scale}
Cx50 narrow_stack vss {c_local*cap_scale}
Cx51 inside vss {c_local*cap_scale}
Cx52 either_d3 vss {c_local*cap_scale}
Cx53 either_d4 vss {c_local*cap_scale}

.ends skew_sensor
