* behavioural skew sensor for loop benches only

.subckt skew_sensor leaf_a leaf_b cmp_arm gated clear up dn lead outside vdd vss

* inputs to logic
* The leaves are read 10 ps late, once the analog leading edge of up or dn has passed 70 %.
* Every gate gets an explicit delay because the xspice default is 1 ns, and the delays stay off the
* 1 ps grid because a logic event within rounding of a clock breakpoint made the time step collapse.
ain [cmp_arm gated clear vdd] [darm dgated dclear one] sense_in
ainleaf [leaf_a leaf_b] [da db] sense_leaf
.model sense_in adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1.13p fall_delay=1.13p)
.model sense_leaf adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=10.37p fall_delay=10.37p)
afa da fa fast_inv
afb db fb fast_inv
agn dgated ungated fast_inv
acn dclear uncleared fast_inv
.model fast_inv d_inverter(rise_delay=1.07p fall_delay=1.07p)

* gated mode: a rising arm admits one pair, retimed to the rising leaf_a
aarm one darm NULL done armed armed_n fast_ff
async armed da NULL done synced synced_n fast_ff
aen [ungated synced] enable fast_or
.model fast_or d_or(rise_delay=1.11p fall_delay=1.11p)

* detector, reset once both states are fully set
aqa enable fa NULL reset qa qa_n fast_ff
aqb enable fb NULL reset qb qb_n fast_ff
aboth [qa qb] both reset_delay
.model reset_delay d_and(rise_delay=12.21p fall_delay=12.21p)
areset [both dclear] reset fast_or
adone [both dclear] done fast_or
.model fast_ff d_dff(clk_delay=1.03p set_delay=1.03p reset_delay=1.03p rise_delay=1.03p fall_delay=1.03p)

* waiting for an edge: leaf high, enabled and not cleared
apa [da enable uncleared] wait_a wait_gate
apb [db enable uncleared] wait_b wait_gate
.model wait_gate d_and(rise_delay=3.07p fall_delay=3.07p)

* lead: up sampled by dn, outside: one side set by 6 ps before the other
alead qa qb NULL NULL lead_q lead_qn fast_ff
awa qa qa_late window_delay
awb qb qb_late window_delay
.model window_delay d_buffer(rise_delay=6.03p fall_delay=6.03p)
aoa qa_late qb NULL NULL early_a early_an fast_ff
aob qb_late qa NULL NULL early_b early_bn fast_ff
aout [early_a early_b] outside_q fast_or

* logic to unit levels with 10 ps edges
aout_bridge [qa qb wait_a wait_b lead_q outside_q] [qa_u qb_u wait_a_u wait_b_u lead_u outside_u] unit_out
.model unit_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10.3p t_fall=10.3p)

* outputs at supply level
* The leading edge of up and dn is the inverted leaf itself, so its timing is not rounded to the
* time step as a logic event would be. The latched state takes over 10 ps later.
bup up vss v=v(vdd,vss)*min(v(wait_a_u)*min(max(v(vdd,leaf_a)/max(v(vdd,vss), 0.1), 0), 1)+v(qa_u), 1)
bdn dn vss v=v(vdd,vss)*min(v(wait_b_u)*min(max(v(vdd,leaf_b)/max(v(vdd,vss), 0.1), 0), 1)+v(qb_u), 1)
blead lead vss v=v(lead_u)*v(vdd,vss)
boutside outside vss v=v(outside_u)*v(vdd,vss)

.ends skew_sensor
