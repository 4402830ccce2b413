tspc divide-by-8 from the input buffer, output period, duty and power

.option method=trap
* the keepers on the divider's held nodes find no operating point at ff without a weak path to ground
.option rshunt=1e10
.param tper=250p tedge=20p

* supplies: clock source path, divider, logic load
Vbuf vbuf 0 {vdd}
Vdiv vdv 0 {vdd}
Vld vld 0 {vdd}

* 4 GHz clock through 200 ohm and the input buffer
Vclk src 0 pulse(0 {vdd} 50p {tedge} {tedge} {tper/2-tedge} {tper})
Rsrc src clk {200*res_scale}
Xbuf clk outa outb div vbuf 0 input_buffer

* line inputs on the other two outputs
Xla 0 vbuf outa la INVx1_ASAP7_75t_R
Xlb 0 vbuf outb lb INVx1_ASAP7_75t_R
Cla outa 0 {c_line_wire*cap_scale}
Clb outb 0 {c_line_wire*cap_scale}

Cld div 0 {c_line_wire*cap_scale}
Xdut div clk_logic vdv 0 divider

* logic clock tree stand-in
Xlog 0 vld clk_logic lg INVx2_ASAP7_75t_R
Clog clk_logic 0 {1f*cap_scale}

.tran 1p 10.05n

* period and duty after start-up
.meas tran tr1 when v(clk_logic)={vdd/2} rise=1 td=4n
.meas tran tr2 when v(clk_logic)={vdd/2} rise=2 td=4n
.meas tran tf1 when v(clk_logic)={vdd/2} fall=1 td=4n
.meas tran tf2 when v(clk_logic)={vdd/2} fall=2 td=4n
.meas tran out_period_ns param='(tr2-tr1)*1e9'
.meas tran out_duty_pct param='100*((tf1 > tr1) ? (tf1-tr1) : (tf2-tr1))/(tr2-tr1)'

* output edges 20-80 %
.meas tran er trig v(clk_logic) val={0.2*vdd} td=4n rise=1 targ v(clk_logic) val={0.8*vdd} td=4n rise=1
.meas tran ef trig v(clk_logic) val={0.8*vdd} td=4n fall=1 targ v(clk_logic) val={0.2*vdd} td=4n fall=1
.meas tran out_rise_edge_ps param='er*1e12'
.meas tran out_fall_edge_ps param='ef*1e12'

* divider power over two output periods, 16 input cycles
.meas tran idv avg i(Vdiv) from=2.05n to=10.05n
.meas tran divider_power_uw param='-idv*vdd*1e6'

.end
