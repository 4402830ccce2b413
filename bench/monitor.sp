vc monitor decisions at +-5 and +-20 mV on vca and vcb, kickback into both, power

.option method=trap
* the window of the replica bias as ratios of vdd, since the followers take their bias from it
.param vhi={0.731*vdd} vlo={0.421*vdd} cvc=20f

* supplies: monitor, logic load
Vmon vmon 0 {vdd}
Vld vld 0 {vdd}

* 500 MHz logic clock through 200 ohm, rising at 1 ns + k*2 ns
Vck cksrc 0 pulse(0 {vdd} 990p 20p 20p 980p 2n)
Rck cksrc clk {200*res_scale}

* vca and vcb on their 20 fF control capacitors through 10 kohm, with sense sources for the pin currents
* both sit at vhi for the high tests and at vlo for the low tests
Vvca asrc 0 pwl(0 {vhi} 7.5n {vhi} 7.52n {vlo})
Rvca asrc vca {10k*res_scale}
Cvca vca 0 {cvc*cap_scale}
Vsa vca acap 0
Vvcb bsrc 0 pwl(0 {vhi} 7.5n {vhi} 7.52n {vlo})
Rvcb bsrc vcb {10k*res_scale}
Cvcb vcb 0 {cvc*cap_scale}
Vsb vcb bcap 0

* references step while clk is low
Vhr hrsrc 0 pwl(0 {vhi-20m} 1.5n {vhi-20m} 1.52n {vhi-5m} 3.5n {vhi-5m} 3.52n {vhi+5m}
+ 5.5n {vhi+5m} 5.52n {vhi+20m} 7.5n {vhi+20m} 7.52n {vhi})
Rhr hrsrc hiref {1k*res_scale}
Vlr lrsrc 0 pwl(0 {vlo} 7.5n {vlo} 7.52n {vlo+20m} 9.5n {vlo+20m} 9.52n {vlo+5m}
+ 11.5n {vlo+5m} 11.52n {vlo-5m} 13.5n {vlo-5m} 13.52n {vlo-20m})
Rlr lrsrc loref {1k*res_scale}

Xdut acap bcap hiref loref clk vc_high vc_low vmon 0 vc_monitor

* synchroniser inputs
Xsh 0 vld vc_high sh INVx1_ASAP7_75t_R
Xsl 0 vld vc_low sl INVx1_ASAP7_75t_R

.tran 1p 17n

* decisions, read late in each cycle: vc_high from vca and vc_low from vcb above vc_hi_ref,
* then vc_low from vca and vc_high from vcb below vc_lo_ref
.meas tran vh1 find v(vc_high) at=2.9n
.meas tran vh2 find v(vc_high) at=4.9n
.meas tran vh3 find v(vc_high) at=6.9n
.meas tran vh4 find v(vc_high) at=8.9n
.meas tran vl1 find v(vc_low) at=2.9n
.meas tran vl2 find v(vc_low) at=4.9n
.meas tran vl3 find v(vc_low) at=6.9n
.meas tran vl4 find v(vc_low) at=8.9n
.meas tran vl5 find v(vc_low) at=10.9n
.meas tran vl6 find v(vc_low) at=12.9n
.meas tran vl7 find v(vc_low) at=14.9n
.meas tran vl8 find v(vc_low) at=16.9n
.meas tran vh5 find v(vc_high) at=10.9n
.meas tran vh6 find v(vc_high) at=12.9n
.meas tran vh7 find v(vc_high) at=14.9n
.meas tran vh8 find v(vc_high) at=16.9n
.meas tran vca_errors param='(vh1 < vdd/2)+(vh2 < vdd/2)+(vh3 > vdd/2)+(vh4 > vdd/2)
+ +(vl5 < vdd/2)+(vl6 < vdd/2)+(vl7 > vdd/2)+(vl8 > vdd/2)'
.meas tran vcb_errors param='(vl1 < vdd/2)+(vl2 < vdd/2)+(vl3 > vdd/2)+(vl4 > vdd/2)
+ +(vh5 < vdd/2)+(vh6 < vdd/2)+(vh7 > vdd/2)+(vh8 > vdd/2)'
.meas tran decision_errors param='vca_errors+vcb_errors'

* clk to output, vc_high falling and vc_low rising
.meas tran dh_f trig v(clk) val={vdd/2} td=4.5n rise=1 targ v(vc_high) val={vdd/2} td=4.5n fall=1
.meas tran dl_r trig v(clk) val={vdd/2} td=8.5n rise=1 targ v(vc_low) val={vdd/2} td=8.5n rise=1
.meas tran clk_to_high_fall_ps param='dh_f*1e12'
.meas tran clk_to_low_rise_ps param='dl_r*1e12'

* kickback charge at each clock edge, as a step on 20 fF, in the high tests and in the low tests
.meas tran qar integ i(Vsa) from=2.99n to=3.19n
.meas tran qaf integ i(Vsa) from=3.99n to=4.19n
.meas tran qbr integ i(Vsb) from=2.99n to=3.19n
.meas tran qbf integ i(Vsb) from=3.99n to=4.19n
.meas tran qalr integ i(Vsa) from=10.99n to=11.19n
.meas tran qalf integ i(Vsa) from=11.99n to=12.19n
.meas tran qblr integ i(Vsb) from=10.99n to=11.19n
.meas tran qblf integ i(Vsb) from=11.99n to=12.19n
.meas tran kick_rise_mv param='max(max(abs(qar),abs(qbr)),max(abs(qalr),abs(qblr)))/cvc*1e3'
.meas tran kick_fall_mv param='max(max(abs(qaf),abs(qbf)),max(abs(qalf),abs(qblf)))/cvc*1e3'
.meas tran kick_uv param='max(max(max(abs(qar),abs(qaf)),max(abs(qbr),abs(qbf))),
+ max(max(abs(qalr),abs(qalf)),max(abs(qblr),abs(qblf))))/cvc*1e6'
.meas tran kick_cycle_uv param='max(max(abs(qar+qaf),abs(qbr+qbf)),max(abs(qalr+qalf),abs(qblr+qblf)))/cvc*1e6'

* power over eight whole cycles
.meas tran imon avg i(Vmon) from=1n to=17n
.meas tran monitor_power_uw param='-imon*vdd*1e6'

.end
