line B and tree B delay against a 35 mV step on their supply

* The shunt gives the run latch and the self-biased mirrors a single dc point. Plain Newton iterations
* never found it, so the deck starts with gmin stepping (noopiter); source stepping alone (gminsteps=0)
* found it at tt in a tenth of the time but failed at ff.
.option method=trap rshunt=1e9 noopiter
.param tper=250p dvdd=35m

* buffer output to leaf B, loaded as in the macro
.subckt path clk vc band0 band1 band2 nb_min nb_band vdd vdd_b
xbuf clk a b d vdd 0 input_buffer
ca a 0 {c_local*cap_scale}
cd d 0 {c_local*cap_scale}
xline b line vc band0 band1 band2 vdd nb_min nb_band vdd_b 0 delay_line
cline line 0 {c_line_wire*cap_scale}
xtree line leaf vdd_b 0 tile_tree extra={c_tree_b_extra}
xsense 0 vdd leaf sense INVx1_ASAP7_75t_R
cleaf leaf 0 {c_leaf_wire*cap_scale}
.ends path

* main supply and three tile B supplies
vsup vdd 0 {vdd}
vnom vb_nom 0 {vdd}
vup vb_up 0 {vdd+dvdd}
vdown vb_down 0 {vdd-dvdd}

* bias, with the pump reference loaded as in the macro
xbias vdd nb_min nb_band iref vmid vc_hi vc_lo vdd 0 replica_bias
nload iref iref 0 0 nmos_rvt nfin=4 l=20n
cvmid vmid 0 {c_local*cap_scale}

* 4 GHz clock through 200 ohm
vclk src 0 pulse(0 {vdd} 100p 20p 20p 105p {tper})
rclk src clk {200*res_scale}

* vc at vmid, band pins from the main supply
bvc vc 0 v=v(vmid)

* bands 0, 2 and 4 (Gray coded) on each supply
x0n clk vc 0 0 0 nb_min nb_band vdd vb_nom path
x0u clk vc 0 0 0 nb_min nb_band vdd vb_up path
x0d clk vc 0 0 0 nb_min nb_band vdd vb_down path
x2n clk vc vdd vdd 0 nb_min nb_band vdd vb_nom path
x2u clk vc vdd vdd 0 nb_min nb_band vdd vb_up path
x2d clk vc vdd vdd 0 nb_min nb_band vdd vb_down path
x4n clk vc 0 vdd vdd nb_min nb_band vdd vb_nom path
x4u clk vc 0 vdd vdd nb_min nb_band vdd vb_up path
x4d clk vc 0 vdd vdd nb_min nb_band vdd vb_down path

.tran 1p 1.4n

* fourth clock edge of each polarity, once the lines have settled
* Each delay is read from the first target edge after a fixed window start, which pairs the
* right edges for paths of 110 to 320 ps and lines of 50 to 270 ps at every corner.
.param tfall=0.985n trise=0.86n
.meas tran path0n_fall trig v(x0n.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x0n.leaf) val={vdd/2} fall=1 td={tfall+95p}
.meas tran line0n_fall trig v(x0n.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x0n.line) val={vdd/2} fall=1 td={tfall+45p}
.meas tran path0n_rise trig v(x0n.b) val={vdd/2} rise=1 td={trise-20p} targ v(x0n.leaf) val={vdd/2} rise=1 td={trise+95p}
.meas tran line0n_rise trig v(x0n.b) val={vdd/2} rise=1 td={trise-20p} targ v(x0n.line) val={vdd/2} rise=1 td={trise+45p}
.meas tran path0u_fall trig v(x0u.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x0u.leaf) val={vdd/2} fall=1 td={tfall+95p}
.meas tran line0u_fall trig v(x0u.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x0u.line) val={vdd/2} fall=1 td={tfall+45p}
.meas tran path0u_rise trig v(x0u.b) val={vdd/2} rise=1 td={trise-20p} targ v(x0u.leaf) val={vdd/2} rise=1 td={trise+95p}
.meas tran line0u_rise trig v(x0u.b) val={vdd/2} rise=1 td={trise-20p} targ v(x0u.line) val={vdd/2} rise=1 td={trise+45p}
.meas tran path0d_fall trig v(x0d.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x0d.leaf) val={vdd/2} fall=1 td={tfall+95p}
.meas tran line0d_fall trig v(x0d.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x0d.line) val={vdd/2} fall=1 td={tfall+45p}
.meas tran path0d_rise trig v(x0d.b) val={vdd/2} rise=1 td={trise-20p} targ v(x0d.leaf) val={vdd/2} rise=1 td={trise+95p}
.meas tran line0d_rise trig v(x0d.b) val={vdd/2} rise=1 td={trise-20p} targ v(x0d.line) val={vdd/2} rise=1 td={trise+45p}
.meas tran path2n_fall trig v(x2n.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x2n.leaf) val={vdd/2} fall=1 td={tfall+95p}
.meas tran line2n_fall trig v(x2n.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x2n.line) val={vdd/2} fall=1 td={tfall+45p}
.meas tran path2n_rise trig v(x2n.b) val={vdd/2} rise=1 td={trise-20p} targ v(x2n.leaf) val={vdd/2} rise=1 td={trise+95p}
.meas tran line2n_rise trig v(x2n.b) val={vdd/2} rise=1 td={trise-20p} targ v(x2n.line) val={vdd/2} rise=1 td={trise+45p}
.meas tran path2u_fall trig v(x2u.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x2u.leaf) val={vdd/2} fall=1 td={tfall+95p}
.meas tran line2u_fall trig v(x2u.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x2u.line) val={vdd/2} fall=1 td={tfall+45p}
.meas tran path2u_rise trig v(x2u.b) val={vdd/2} rise=1 td={trise-20p} targ v(x2u.leaf) val={vdd/2} rise=1 td={trise+95p}
.meas tran line2u_rise trig v(x2u.b) val={vdd/2} rise=1 td={trise-20p} targ v(x2u.line) val={vdd/2} rise=1 td={trise+45p}
.meas tran path2d_fall trig v(x2d.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x2d.leaf) val={vdd/2} fall=1 td={tfall+95p}
.meas tran line2d_fall trig v(x2d.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x2d.line) val={vdd/2} fall=1 td={tfall+45p}
.meas tran path2d_rise trig v(x2d.b) val={vdd/2} rise=1 td={trise-20p} targ v(x2d.leaf) val={vdd/2} rise=1 td={trise+95p}
.meas tran line2d_rise trig v(x2d.b) val={vdd/2} rise=1 td={trise-20p} targ v(x2d.line) val={vdd/2} rise=1 td={trise+45p}
.meas tran path4n_fall trig v(x4n.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x4n.leaf) val={vdd/2} fall=1 td={tfall+95p}
.meas tran line4n_fall trig v(x4n.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x4n.line) val={vdd/2} fall=1 td={tfall+45p}
.meas tran path4n_rise trig v(x4n.b) val={vdd/2} rise=1 td={trise-20p} targ v(x4n.leaf) val={vdd/2} rise=1 td={trise+95p}
.meas tran line4n_rise trig v(x4n.b) val={vdd/2} rise=1 td={trise-20p} targ v(x4n.line) val={vdd/2} rise=1 td={trise+45p}
.meas tran path4u_fall trig v(x4u.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x4u.leaf) val={vdd/2} fall=1 td={tfall+95p}
.meas tran line4u_fall trig v(x4u.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x4u.line) val={vdd/2} fall=1 td={tfall+45p}
.meas tran path4u_rise trig v(x4u.b) val={vdd/2} rise=1 td={trise-20p} targ v(x4u.leaf) val={vdd/2} rise=1 td={trise+95p}
.meas tran line4u_rise trig v(x4u.b) val={vdd/2} rise=1 td={trise-20p} targ v(x4u.line) val={vdd/2} rise=1 td={trise+45p}
.meas tran path4d_fall trig v(x4d.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x4d.leaf) val={vdd/2} fall=1 td={tfall+95p}
.meas tran line4d_fall trig v(x4d.b) val={vdd/2} fall=1 td={tfall-20p} targ v(x4d.line) val={vdd/2} fall=1 td={tfall+45p}
.meas tran path4d_rise trig v(x4d.b) val={vdd/2} rise=1 td={trise-20p} targ v(x4d.leaf) val={vdd/2} rise=1 td={trise+95p}
.meas tran line4d_rise trig v(x4d.b) val={vdd/2} rise=1 td={trise-20p} targ v(x4d.line) val={vdd/2} rise=1 td={trise+45p}

* changes against the nominal supply, ps
.meas tran line_tree_band0_fall_up_ps param='(path0u_fall-path0n_fall)*1e12'
.meas tran line_band0_fall_up_ps param='(line0u_fall-line0n_fall)*1e12'
.meas tran tree_band0_fall_up_ps param='(path0u_fall-line0u_fall-path0n_fall+line0n_fall)*1e12'
.meas tran line_tree_band0_fall_down_ps param='(path0d_fall-path0n_fall)*1e12'
.meas tran line_band0_fall_down_ps param='(line0d_fall-line0n_fall)*1e12'
.meas tran tree_band0_fall_down_ps param='(path0d_fall-line0d_fall-path0n_fall+line0n_fall)*1e12'
.meas tran line_tree_band0_rise_up_ps param='(path0u_rise-path0n_rise)*1e12'
.meas tran line_band0_rise_up_ps param='(line0u_rise-line0n_rise)*1e12'
.meas tran tree_band0_rise_up_ps param='(path0u_rise-line0u_rise-path0n_rise+line0n_rise)*1e12'
.meas tran line_tree_band0_rise_down_ps param='(path0d_rise-path0n_rise)*1e12'
.meas tran line_band0_rise_down_ps param='(line0d_rise-line0n_rise)*1e12'
.meas tran tree_band0_rise_down_ps param='(path0d_rise-line0d_rise-path0n_rise+line0n_rise)*1e12'
.meas tran line_tree_band2_fall_up_ps param='(path2u_fall-path2n_fall)*1e12'
.meas tran line_band2_fall_up_ps param='(line2u_fall-line2n_fall)*1e12'
.meas tran tree_band2_fall_up_ps param='(path2u_fall-line2u_fall-path2n_fall+line2n_fall)*1e12'
.meas tran line_tree_band2_fall_down_ps param='(path2d_fall-path2n_fall)*1e12'
.meas tran line_band2_fall_down_ps param='(line2d_fall-line2n_fall)*1e12'
.meas tran tree_band2_fall_down_ps param='(path2d_fall-line2d_fall-path2n_fall+line2n_fall)*1e12'
.meas tran line_tree_band2_rise_up_ps param='(path2u_rise-path2n_rise)*1e12'
.meas tran line_band2_rise_up_ps param='(line2u_rise-line2n_rise)*1e12'
.meas tran tree_band2_rise_up_ps param='(path2u_rise-line2u_rise-path2n_rise+line2n_rise)*1e12'
.meas tran line_tree_band2_rise_down_ps param='(path2d_rise-path2n_rise)*1e12'
.meas tran line_band2_rise_down_ps param='(line2d_rise-line2n_rise)*1e12'
.meas tran tree_band2_rise_down_ps param='(path2d_rise-line2d_rise-path2n_rise+line2n_rise)*1e12'
.meas tran line_tree_band4_fall_up_ps param='(path4u_fall-path4n_fall)*1e12'
.meas tran line_band4_fall_up_ps param='(line4u_fall-line4n_fall)*1e12'
.meas tran tree_band4_fall_up_ps param='(path4u_fall-line4u_fall-path4n_fall+line4n_fall)*1e12'
.meas tran line_tree_band4_fall_down_ps param='(path4d_fall-path4n_fall)*1e12'
.meas tran line_band4_fall_down_ps param='(line4d_fall-line4n_fall)*1e12'
.meas tran tree_band4_fall_down_ps param='(path4d_fall-line4d_fall-path4n_fall+line4n_fall)*1e12'
.meas tran line_tree_band4_rise_up_ps param='(path4u_rise-path4n_rise)*1e12'
.meas tran line_band4_rise_up_ps param='(line4u_rise-line4n_rise)*1e12'
.meas tran tree_band4_rise_up_ps param='(path4u_rise-line4u_rise-path4n_rise+line4n_rise)*1e12'
.meas tran line_tree_band4_rise_down_ps param='(path4d_rise-path4n_rise)*1e12'
.meas tran line_band4_rise_down_ps param='(line4d_rise-line4n_rise)*1e12'
.meas tran tree_band4_rise_down_ps param='(path4d_rise-line4d_rise-path4n_rise+line4n_rise)*1e12'

* band 2, where the loop holds line B, on the compared edge, and the worst of all
.meas tran line_tree_delta_up_ps param='line_tree_band2_fall_up_ps'
.meas tran line_tree_delta_down_ps param='line_tree_band2_fall_down_ps'
.meas tran line_tree_shift_ps param='max(max(max(max(max(max(max(max(max(max(max(abs(line_tree_band0_fall_up_ps),abs(line_tree_band0_fall_down_ps)),abs(line_tree_band0_rise_up_ps)),abs(line_tree_band0_rise_down_ps)),abs(line_tree_band2_fall_up_ps)),abs(line_tree_band2_fall_down_ps)),abs(line_tree_band2_rise_up_ps)),abs(line_tree_band2_rise_down_ps)),abs(line_tree_band4_fall_up_ps)),abs(line_tree_band4_fall_down_ps)),abs(line_tree_band4_rise_up_ps)),abs(line_tree_band4_rise_down_ps))'

.end
