vc monitor decisions at +-5 and +-20 mV, kickback into vca, power

.option method=trap
* the window of the replica bias as ratios of vdd, since the followers take their bias from it
.param vhi={0.731*vdd} vlo={0.421*vdd} cvc=20f

* supplies: monitor, logic load
Vmon vmon 0 {vdd}
Vld vld 0 {vdd}

* 500 MHz logic clock through 200 ohm, rising at 1 ns + k*2 ns
Vck cksrc 0 pulse(0 {vdd} 990p 20p 20p 980p 2n)
Rck cksrc clk {200*res_scale}

* vca on its 20 fF control capacitor through 10 kohm, with a sense source for the pin current
Vvca vsrc 0 pwl(0 {vhi} 7.5n {vhi} 7.52n {vlo})
Rvca vsrc vca {10k*res_scale}
Cvca vca 0 {cvc*cap_scale}
Vsense vca vcap 0

* references step while clk is low, high tests at vca = vhi and low tests at vlo
Vhr hrsrc 0 pwl(0 {vhi-20m} 1.5n {vhi-20m} 1.52n {vhi-5m} 3.5n {vhi-5m} 3.52n {vhi+5m}
+ 5.5n {vhi+5m} 5.52n {vhi+20m} 7.5n {vhi+20m} 7.52n {vhi})
Rhr hrsrc hiref {1k*res_scale}
Vlr lrsrc 0 pwl(0 {vlo} 7.5n {vlo} 7.52n {vlo+20m} 9.5n {vlo+20m} 9.52n {vlo+5m}
+ 11.5n {vlo+5m} 11.52n {vlo-5m} 13.5n {vlo-5m} 13.52n {vlo-20m})
Rlr lrsrc loref {1k*res_scale}

Xdut vcap hiref loref clk vc_high vc_low vmon 0 vc_monitor

* synchroniser inputs
Xsh 0 vld vc_high sh INVx1_ASAP7_75t_R
Xsl 0 vld vc_low sl INVx1_ASAP7_75t_R

.tran 1p 17n

* decisions, read late in each cycle
.meas tran vh1 find v(vc_high) at=2.9n
.meas tran vh2 find v(vc_high) at=4.9n
.meas tran vh3 find v(vc_high) at=6.9n
.meas tran vh4 find v(vc_high) at=8.9n
.meas tran vl1 find v(vc_low) at=10.9n
.meas tran vl2 find v(vc_low) at=12.9n
.meas tran vl3 find v(vc_low) at=14.9n
.meas tran vl4 find v(vc_low) at=16.9n
.meas tran vlh find v(vc_low) at=6.9n
.meas tran vhl find v(vc_high) at=16.9n
.meas tran high_at_plus20mv param='vh1 > vdd/2 ? 1 : 0'
.meas tran high_at_plus5mv param='vh2 > vdd/2 ? 1 : 0'
.meas tran high_at_minus5mv param='vh3 > vdd/2 ? 1 : 0'
.meas tran high_at_minus20mv param='vh4 > vdd/2 ? 1 : 0'
.meas tran low_at_minus20mv param='vl1 > vdd/2 ? 1 : 0'
.meas tran low_at_minus5mv param='vl2 > vdd/2 ? 1 : 0'
.meas tran low_at_plus5mv param='vl3 > vdd/2 ? 1 : 0'
.meas tran low_at_plus20mv param='vl4 > vdd/2 ? 1 : 0'
.meas tran decision_errors param='(1-high_at_plus20mv)+(1-high_at_plus5mv)+high_at_minus5mv+high_at_minus20mv
+ +(1-low_at_minus20mv)+(1-low_at_minus5mv)+low_at_plus5mv+low_at_plus20mv
+ +(vlh > vdd/2 ? 1 : 0)+(vhl > vdd/2 ? 1 : 0)'

* clk to output, vc_high falling and vc_low rising
.meas tran dh_f trig v(clk) val={vdd/2} td=4.5n rise=1 targ v(vc_high) val={vdd/2} td=4.5n fall=1
.meas tran dl_r trig v(clk) val={vdd/2} td=8.5n rise=1 targ v(vc_low) val={vdd/2} td=8.5n rise=1
.meas tran clk_to_high_fall_ps param='dh_f*1e12'
.meas tran clk_to_low_rise_ps param='dl_r*1e12'

* kickback charge at each clock edge, as a step on 20 fF
.meas tran qr integ i(Vsense) from=2.99n to=3.19n
.meas tran qf integ i(Vsense) from=3.99n to=4.19n
.meas tran kick_rise_mv param='qr/cvc*1e3'
.meas tran kick_fall_mv param='qf/cvc*1e3'
.meas tran kick_uv param='max(abs(qr),abs(qf))/cvc*1e6'
.meas tran kick_cycle_uv param='(qr+qf)/cvc*1e6'
.meas tran vmax max v(vca) from=2.9n to=4.9n
.meas tran vmin min v(vca) from=2.9n to=4.9n
.meas tran vca_ripple_mv param='(vmax-vmin)*1e3'

* power over eight whole cycles
.meas tran imon avg i(Vmon) from=1n to=17n
.meas tran monitor_power_uw param='-imon*vdd*1e6'

.end
