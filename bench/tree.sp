tile tree delay, rise and fall, tree a against tree b, supply sensitivity

.option method=trap
.param tper=250p tedge=20p dvdd=35m

* supplies: drivers, trees at nominal, trees 35 mV up
Vdrv vdrv 0 {vdd}
Vta vta 0 {vdd}
Vtb vtb 0 {vdd}
Vtau vtau 0 {vdd+dvdd}
Vtbu vtbu 0 {vdd+dvdd}

* 4 GHz clock through 200 ohm into one kit inverter per tree
Vclk src 0 pulse(0 {vdd} 50p {tedge} {tedge} {tper/2-tedge} {tper})
Rsrc src clk {200*res_scale}
Xda 0 vdrv clk ina INVx1_ASAP7_75t_R
Xdb 0 vdrv clk inb INVx1_ASAP7_75t_R
Xdau 0 vdrv clk inau INVx1_ASAP7_75t_R
Xdbu 0 vdrv clk inbu INVx1_ASAP7_75t_R

* trees
Xta ina leafa vta 0 tile_tree
Xtb inb leafb vtb 0 tile_tree extra={c_tree_b_extra}
Xtau inau leafau vtau 0 tile_tree
Xtbu inbu leafbu vtbu 0 tile_tree extra={c_tree_b_extra}

* leaf loads: sensor input and leaf wire
Xla 0 vta leafa sa INVx1_ASAP7_75t_R
Xlb 0 vtb leafb sb INVx1_ASAP7_75t_R
Xlau 0 vtau leafau sau INVx1_ASAP7_75t_R
Xlbu 0 vtbu leafbu sbu INVx1_ASAP7_75t_R
Cla leafa 0 {c_leaf_wire*cap_scale}
Clb leafb 0 {c_leaf_wire*cap_scale}
Clau leafau 0 {c_leaf_wire*cap_scale}
Clbu leafbu 0 {c_leaf_wire*cap_scale}

.tran 1p 1.2n

* delays at vdd/2, third cycle
* the raised trees are read at the nominal vdd/2 too, since the sensor runs on vdd
.meas tran da_r trig v(ina) val={vdd/2} rise=3 targ v(leafa) val={vdd/2} rise=3
.meas tran da_f trig v(ina) val={vdd/2} fall=3 targ v(leafa) val={vdd/2} fall=3
.meas tran db_r trig v(inb) val={vdd/2} rise=3 targ v(leafb) val={vdd/2} rise=3
.meas tran db_f trig v(inb) val={vdd/2} fall=3 targ v(leafb) val={vdd/2} fall=3
.meas tran dau_r trig v(inau) val={vdd/2} rise=3 targ v(leafau) val={vdd/2} rise=3
.meas tran dau_f trig v(inau) val={vdd/2} fall=3 targ v(leafau) val={vdd/2} fall=3
.meas tran dbu_r trig v(inbu) val={vdd/2} rise=3 targ v(leafbu) val={vdd/2} rise=3
.meas tran dbu_f trig v(inbu) val={vdd/2} fall=3 targ v(leafbu) val={vdd/2} fall=3

.meas tran tree_a_rise_ps param='da_r*1e12'
.meas tran tree_a_fall_ps param='da_f*1e12'
.meas tran tree_b_rise_ps param='db_r*1e12'
.meas tran tree_b_fall_ps param='db_f*1e12'
.meas tran b_minus_a_rise_ps param='(db_r-da_r)*1e12'
.meas tran b_minus_a_fall_ps param='(db_f-da_f)*1e12'
.meas tran rise_fall_ps param='abs((db_r-da_r)-(db_f-da_f))*1e12'
.meas tran supply_a_rise_ps param='(dau_r-da_r)*1e12'
.meas tran supply_a_fall_ps param='(dau_f-da_f)*1e12'
.meas tran supply_b_rise_ps param='(dbu_r-db_r)*1e12'
.meas tran supply_b_fall_ps param='(dbu_f-db_f)*1e12'

* leaf edges 20-80 %
.meas tran ea_r trig v(leafa) val={0.2*vdd} rise=3 targ v(leafa) val={0.8*vdd} rise=3
.meas tran ea_f trig v(leafa) val={0.8*vdd} fall=3 targ v(leafa) val={0.2*vdd} fall=3
.meas tran eb_r trig v(leafb) val={0.2*vdd} rise=3 targ v(leafb) val={0.8*vdd} rise=3
.meas tran eb_f trig v(leafb) val={0.8*vdd} fall=3 targ v(leafb) val={0.2*vdd} fall=3
.meas tran leaf_a_rise_edge_ps param='ea_r*1e12'
.meas tran leaf_a_fall_edge_ps param='ea_f*1e12'
.meas tran leaf_b_rise_edge_ps param='eb_r*1e12'
.meas tran leaf_b_fall_edge_ps param='eb_f*1e12'

* tree power over three whole cycles, leaf loads included
.meas tran ita avg i(Vta) from=300p to=1050p
.meas tran itb avg i(Vtb) from=300p to=1050p
.meas tran tree_a_power_uw param='-ita*vdd*1e6'
.meas tran tree_b_power_uw param='-itb*vdd*1e6'

.end
