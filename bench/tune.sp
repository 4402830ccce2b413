delay line tuning about vmid, biased by the replica bias

* dc supplies, so the bias starts settled from the operating point
vsup vdd 0 {vdd}
vsup35 vdd35 0 {vdd+0.035}

* 4 GHz clock through 200 ohm and a kit inverter pair
vclk clk 0 pulse(0 {vdd} 0 20p 20p 105p 250p)
rclk clk clk_r {200*res_scale}
xi1 0 vdd clk_r clk_b INVx1_ASAP7_75t_R
xi2 0 vdd clk_b in INVx1_ASAP7_75t_R

* replica biases, one for each two lines as in the macro, each with the pump's reference diode
xbias1 vdd nb_min1 nb_band1 iref1 vmid1 vc_hi1 vc_lo1 vdd 0 replica_bias
xbias2 vdd nb_min2 nb_band2 iref2 vmid2 vc_hi2 vc_lo2 vdd 0 replica_bias
xbias3 vdd nb_min3 nb_band3 iref3 vmid3 vc_hi3 vc_lo3 vdd 0 replica_bias
xbias4 vdd nb_min4 nb_band4 iref4 vmid4 vc_hi4 vc_lo4 vdd 0 replica_bias
Npump1 iref1 iref1 0 0 nmos_rvt nfin=37 l=40n
Npump2 iref2 iref2 0 0 nmos_rvt nfin=37 l=40n
Npump3 iref3 iref3 0 0 nmos_rvt nfin=37 l=40n
Npump4 iref4 iref4 0 0 nmos_rvt nfin=37 l=40n

* vc about each bias's vmid, stepped between the two measured cycles
vvc0 vc0 vmid2 0
vvc1 vc1 vmid1 pwl(0 -0.1 0.9n -0.1 0.92n 0.1)
vvc2 vc2 vmid1 pwl(0 -0.05 0.9n -0.05 0.92n 0.05)
vvc3 vc3 vmid3 pwl(0 0.1 0.9n 0.1 0.92n -0.1)
vvc4 vc4 vmid3 pwl(0 -0.1 0.9n -0.1 0.92n 0.1)
vvc5 vc5 vmid4 0

* band and run changes, each at its own clock phase
vb34 b34_src 0 pwl(0 0 960p 0 980p {vdd})
rb34 b34_src b34 {200*res_scale}
vb45 b45_src 0 pwl(0 0 1030p 0 1050p {vdd})
rb45 b45_src b45 {200*res_scale}
vrun run_src 0 pwl(0 {vdd} 600p {vdd} 620p 0 1080p 0 1100p {vdd})
rrun run_src run {200*res_scale}

* lines, each loaded by a tree input and the line wire
xf100 in o_f100 vc1 0 vdd vdd vdd nb_min1 nb_band1 vdd 0 delay_line
xl_f100 0 vdd o_f100 t_f100 INVx1_ASAP7_75t_R
cw_f100 o_f100 0 {c_line_wire*cap_scale}
xf50 in o_f50 vc2 0 vdd vdd vdd nb_min1 nb_band1 vdd 0 delay_line
xl_f50 0 vdd o_f50 t_f50 INVx1_ASAP7_75t_R
cw_f50 o_f50 0 {c_line_wire*cap_scale}
xs34 in o_s34 vc0 0 vdd b34 vdd nb_min2 nb_band2 vdd 0 delay_line
xl_s34 0 vdd o_s34 t_s34 INVx1_ASAP7_75t_R
cw_s34 o_s34 0 {c_line_wire*cap_scale}
xs45 in o_s45 vc0 b45 vdd vdd vdd nb_min2 nb_band2 vdd 0 delay_line
xl_s45 0 vdd o_s45 t_s45 INVx1_ASAP7_75t_R
cw_s45 o_s45 0 {c_line_wire*cap_scale}
xe0 in o_e0 vc3 0 0 0 vdd nb_min3 nb_band3 vdd 0 delay_line
xl_e0 0 vdd o_e0 t_e0 INVx1_ASAP7_75t_R
cw_e0 o_e0 0 {c_line_wire*cap_scale}
xe7 in o_e7 vc4 0 0 vdd vdd nb_min3 nb_band3 vdd 0 delay_line
xl_e7 0 vdd o_e7 t_e7 INVx1_ASAP7_75t_R
cw_e7 o_e7 0 {c_line_wire*cap_scale}
xsup in o_sup vc5 0 vdd vdd vdd nb_min4 nb_band4 vdd35 0 delay_line
xl_sup 0 vdd35 o_sup t_sup INVx1_ASAP7_75t_R
cw_sup o_sup 0 {c_line_wire*cap_scale}
xrun in o_run vc5 0 vdd vdd run nb_min4 nb_band4 vdd 0 delay_line
xl_run 0 vdd o_run t_run INVx1_ASAP7_75t_R
cw_run o_run 0 {c_line_wire*cap_scale}

.option method=trap
* the lines' latches and the self-biased cores need a dc path to find an operating point at ff
.option rshunt=1e10
.tran 1p 1.65n

* delays in to out at vdd/2, cycle 2 before the vc step and cycle 5 after it
.meas tran d_b4_m100_rise trig v(in) val={vdd/2} rise=1 td=500p targ v(o_f100) val={vdd/2} rise=1 td=540p
.meas tran d_b4_m100_fall trig v(in) val={vdd/2} fall=1 td=600p targ v(o_f100) val={vdd/2} fall=1 td=665p
.meas tran d_b4_p100_rise trig v(in) val={vdd/2} rise=1 td=1250p targ v(o_f100) val={vdd/2} rise=1 td=1290p
.meas tran d_b4_p100_fall trig v(in) val={vdd/2} fall=1 td=1350p targ v(o_f100) val={vdd/2} fall=1 td=1415p
.meas tran d_b4_m50_rise trig v(in) val={vdd/2} rise=1 td=500p targ v(o_f50) val={vdd/2} rise=1 td=540p
.meas tran d_b4_m50_fall trig v(in) val={vdd/2} fall=1 td=600p targ v(o_f50) val={vdd/2} fall=1 td=665p
.meas tran d_b4_p50_rise trig v(in) val={vdd/2} rise=1 td=1250p targ v(o_f50) val={vdd/2} rise=1 td=1290p
.meas tran d_b4_p50_fall trig v(in) val={vdd/2} fall=1 td=1350p targ v(o_f50) val={vdd/2} fall=1 td=1415p
.meas tran d_b3_0_rise trig v(in) val={vdd/2} rise=1 td=500p targ v(o_s34) val={vdd/2} rise=1 td=540p
.meas tran d_b3_0_fall trig v(in) val={vdd/2} fall=1 td=600p targ v(o_s34) val={vdd/2} fall=1 td=665p
.meas tran d_b4_0_rise trig v(in) val={vdd/2} rise=1 td=500p targ v(o_s45) val={vdd/2} rise=1 td=540p
.meas tran d_b4_0_fall trig v(in) val={vdd/2} fall=1 td=600p targ v(o_s45) val={vdd/2} fall=1 td=665p
.meas tran d_b5_0_rise trig v(in) val={vdd/2} rise=1 td=1250p targ v(o_s45) val={vdd/2} rise=1 td=1290p
.meas tran d_b5_0_fall trig v(in) val={vdd/2} fall=1 td=1350p targ v(o_s45) val={vdd/2} fall=1 td=1415p
.meas tran d_b0_p100_rise trig v(in) val={vdd/2} rise=1 td=500p targ v(o_e0) val={vdd/2} rise=1 td=540p
.meas tran d_b0_p100_fall trig v(in) val={vdd/2} fall=1 td=600p targ v(o_e0) val={vdd/2} fall=1 td=665p
.meas tran d_b0_m100_rise trig v(in) val={vdd/2} rise=1 td=1250p targ v(o_e0) val={vdd/2} rise=1 td=1290p
.meas tran d_b0_m100_fall trig v(in) val={vdd/2} fall=1 td=1350p targ v(o_e0) val={vdd/2} fall=1 td=1415p
.meas tran d_b7_m100_rise trig v(in) val={vdd/2} rise=1 td=500p targ v(o_e7) val={vdd/2} rise=1 td=540p
.meas tran d_b7_m100_fall trig v(in) val={vdd/2} fall=1 td=600p targ v(o_e7) val={vdd/2} fall=1 td=665p
.meas tran d_b7_p100_rise trig v(in) val={vdd/2} rise=1 td=1250p targ v(o_e7) val={vdd/2} rise=1 td=1290p
.meas tran d_b7_p100_fall trig v(in) val={vdd/2} fall=1 td=1350p targ v(o_e7) val={vdd/2} fall=1 td=1415p
.meas tran d_b4_0_vdd35_rise trig v(in) val={vdd/2} rise=1 td=500p targ v(o_sup) val={(vdd+0.035)/2} rise=1 td=540p
.meas tran d_b4_0_vdd35_fall trig v(in) val={vdd/2} fall=1 td=600p targ v(o_sup) val={(vdd+0.035)/2} fall=1 td=665p

* derived figures, ps and ps/V
.meas tran slope_ps_per_v param='(d_b4_m50_fall-d_b4_p50_fall)/0.1*1e12'
.meas tran range_b4_ps param='(d_b4_m100_fall-d_b4_p100_fall)*1e12'
.meas tran step_b3_b4_ps param='(d_b4_0_fall-d_b3_0_fall)*1e12'
.meas tran step_b4_b5_ps param='(d_b5_0_fall-d_b4_0_fall)*1e12'
.meas tran rise_fall_b4_ps param='(d_b4_0_rise-d_b4_0_fall)*1e12'
.meas tran supply_35mv_ps param='(d_b4_0_vdd35_fall-d_b4_0_fall)*1e12'
.meas tran supply_35mv_rise_ps param='(d_b4_0_vdd35_rise-d_b4_0_rise)*1e12'
.meas tran delay_b4_rise_ps param='d_b4_0_rise*1e12'
.meas tran delay_b4_fall_ps param='d_b4_0_fall*1e12'

* bias levels at the measured cycles
.meas tran vmid find v(vmid2) at=600p
.meas tran vmid_late find v(vmid2) at=1350p
.meas tran nb_min find v(nb_min2) at=600p
.meas tran nb_band find v(nb_band2) at=600p

* output pulses around the band changes (3 to 4 at 0.96 ns, 4 to 5 at 1.03 ns)
.meas tran s34_width3 trig v(o_s34) val={vdd/2} rise=1 td=790p targ v(o_s34) val={vdd/2} fall=1 td=790p
.meas tran s34_width4 trig v(o_s34) val={vdd/2} rise=1 td=1040p targ v(o_s34) val={vdd/2} fall=1 td=1040p
.meas tran s34_period2 trig v(o_s34) val={vdd/2} rise=1 td=540p targ v(o_s34) val={vdd/2} rise=1 td=740p
.meas tran s34_period3 trig v(o_s34) val={vdd/2} rise=1 td=790p targ v(o_s34) val={vdd/2} rise=1 td=990p
.meas tran s34_period4 trig v(o_s34) val={vdd/2} rise=1 td=1040p targ v(o_s34) val={vdd/2} rise=1 td=1240p
.meas tran s45_width3 trig v(o_s45) val={vdd/2} rise=1 td=790p targ v(o_s45) val={vdd/2} fall=1 td=790p
.meas tran s45_width4 trig v(o_s45) val={vdd/2} rise=1 td=1040p targ v(o_s45) val={vdd/2} fall=1 td=1040p
.meas tran s45_period2 trig v(o_s45) val={vdd/2} rise=1 td=540p targ v(o_s45) val={vdd/2} rise=1 td=740p
.meas tran s45_period3 trig v(o_s45) val={vdd/2} rise=1 td=790p targ v(o_s45) val={vdd/2} rise=1 td=990p
.meas tran s45_period4 trig v(o_s45) val={vdd/2} rise=1 td=1040p targ v(o_s45) val={vdd/2} rise=1 td=1240p

* run falls at 0.60 ns and rises at 1.08 ns, both while the clock is high
.meas tran run_width2 trig v(o_run) val={vdd/2} rise=1 td=540p targ v(o_run) val={vdd/2} fall=1 td=540p
.meas tran run_gap trig v(o_run) val={vdd/2} rise=1 td=540p targ v(o_run) val={vdd/2} rise=1 td=740p
.meas tran run_width5 trig v(o_run) val={vdd/2} rise=1 td=1100p targ v(o_run) val={vdd/2} fall=1 td=1100p
.meas tran run_stopped_max max v(o_run) from=0.85n to=1.35n

.end
