.subckt abaskew clk_in line_a line_b leaf_a leaf_b
+ band_a0 band_a1 band_a2 band_b0 band_b1 band_b2 run
+ trim0 trim1 trim2 trim3 bal0 bal1 bal2 bal3 bal4 bal5 cal pump_en preset clear gated cmp_arm enable
+ vca vcb lead outside vc_high vc_low clk_logic
+ vdd vdd_a vdd_b vss

* clock entry
xbuf clk_in out_a out_b out_div vdd vss input_buffer

* run retimed once, one flop for both line gates
xretime out_div run run_q vdd vss run_retime

* lines, one per tile supply
xline_a out_a line_a vca band_a0 band_a1 band_a2 run_q nb_min nb_band vdd_a vss delay_line
xline_b out_b line_b vcb band_b0 band_b1 band_b2 run_q nb_min nb_band vdd_b vss delay_line

* sensor and pump
xsense leaf_a leaf_b cmp_arm gated clear up dn lead outside vdd vss skew_sensor
xpump up dn vca vcb trim0 trim1 trim2 trim3 bal0 bal1 bal2 bal3 bal4 bal5 cal pump_en preset vmid iref_pump vdd vss charge_pump

* bias, window monitor, logic clock
xbias enable nb_min nb_band iref_pump vmid vc_hi_ref vc_lo_ref vdd vss replica_bias
xmon vca vcb vc_hi_ref vc_lo_ref clk_logic vc_high vc_low vdd vss vc_monitor
xdiv out_div clk_logic vdd vss divider

* wires between blocks
cw_out_a out_a vss {c_local*cap_scale}
cw_out_b out_b vss {c_local*cap_scale}
cw_out_div out_div vss {c_local*cap_scale}
cw_run_q run_q vss {c_line_wire*cap_scale}
cw_line_a line_a vss {c_line_wire*cap_scale}
cw_line_b line_b vss {c_line_wire*cap_scale}
cw_leaf_a leaf_a vss {c_leaf_wire*cap_scale}
cw_leaf_b leaf_b vss {c_leaf_wire*cap_scale}
cw_up up vss {c_local*cap_scale}
cw_dn dn vss {c_local*cap_scale}
cw_nb_min nb_min vss {c_local*cap_scale}
cw_nb_band nb_band vss {c_local*cap_scale}
cw_iref iref_pump vss {c_local*cap_scale}
cw_vmid vmid vss {c_local*cap_scale}
cw_hi vc_hi_ref vss {c_local*cap_scale}
cw_lo vc_lo_ref vss {c_local*cap_scale}
cw_clk_logic clk_logic vss {c_local*cap_scale}
.ends abaskew
