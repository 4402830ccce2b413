input buffer delay, edges, output matching and power

.option method=trap

* the divider load has dynamic nodes with no dc path of their own
.option rshunt=1e10
.param tper=250p tedge=20p

* supplies: buffer, loads
Vbuf vbuf 0 {vdd}
Vld vld 0 {vdd}

* 4 GHz clock through 200 ohm
Vclk src 0 pulse(0 {vdd} 50p {tedge} {tedge} {tper/2-tedge} {tper})
Rsrc src in {200*res_scale}

Xdut in outa outb div vbuf 0 input_buffer

* loads: line inputs and the divider
Xla 0 vld outa la INVx1_ASAP7_75t_R
Xlb 0 vld outb lb INVx1_ASAP7_75t_R
Cla outa 0 {c_line_wire*cap_scale}
Clb outb 0 {c_line_wire*cap_scale}
Cld div 0 {c_line_wire*cap_scale}
Xdiv div clk_logic vld 0 divider
Xlog 0 vld clk_logic lg INVx2_ASAP7_75t_R
Clog clk_logic 0 {1f*cap_scale}

.tran 1p 1.3n

* delays at vdd/2, third cycle
.meas tran dar trig v(in) val={vdd/2} rise=3 targ v(outa) val={vdd/2} rise=3
.meas tran daf trig v(in) val={vdd/2} fall=3 targ v(outa) val={vdd/2} fall=3
.meas tran dbr trig v(in) val={vdd/2} rise=3 targ v(outb) val={vdd/2} rise=3
.meas tran dbf trig v(in) val={vdd/2} fall=3 targ v(outb) val={vdd/2} fall=3
.meas tran ddr trig v(in) val={vdd/2} rise=3 targ v(div) val={vdd/2} rise=3
.meas tran ddf trig v(in) val={vdd/2} fall=3 targ v(div) val={vdd/2} fall=3
.meas tran delay_a_rise_ps param='dar*1e12'
.meas tran delay_a_fall_ps param='daf*1e12'
.meas tran delay_b_rise_ps param='dbr*1e12'
.meas tran delay_b_fall_ps param='dbf*1e12'
.meas tran delay_div_rise_ps param='ddr*1e12'
.meas tran delay_div_fall_ps param='ddf*1e12'
.meas tran b_minus_a_rise_ps param='(dbr-dar)*1e12'
.meas tran b_minus_a_fall_ps param='(dbf-daf)*1e12'
.meas tran div_minus_a_rise_ps param='(ddr-dar)*1e12'
.meas tran div_minus_a_fall_ps param='(ddf-daf)*1e12'

* edges 20-80 %, source pin and outputs
.meas tran eir trig v(in) val={0.2*vdd} rise=3 targ v(in) val={0.8*vdd} rise=3
.meas tran eif trig v(in) val={0.8*vdd} fall=3 targ v(in) val={0.2*vdd} fall=3
.meas tran ear trig v(outa) val={0.2*vdd} rise=3 targ v(outa) val={0.8*vdd} rise=3
.meas tran eaf trig v(outa) val={0.8*vdd} fall=3 targ v(outa) val={0.2*vdd} fall=3
.meas tran edr trig v(div) val={0.2*vdd} rise=3 targ v(div) val={0.8*vdd} rise=3
.meas tran edf trig v(div) val={0.8*vdd} fall=3 targ v(div) val={0.2*vdd} fall=3
.meas tran in_rise_edge_ps param='eir*1e12'
.meas tran in_fall_edge_ps param='eif*1e12'
.meas tran out_a_rise_edge_ps param='ear*1e12'
.meas tran out_a_fall_edge_ps param='eaf*1e12'
.meas tran out_div_rise_edge_ps param='edr*1e12'
.meas tran out_div_fall_edge_ps param='edf*1e12'

* buffer power over four whole cycles
.meas tran ibuf avg i(Vbuf) from=300p to=1300p
.meas tran buffer_power_uw param='-ibuf*vdd*1e6'

.end
