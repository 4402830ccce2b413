* charge pump testbench

.option method=trap
* every case has its own replica bias for iref and vmid, and vmid here only places the initial conditions
.param vmid={0.576*vdd} tper=250p tedge=20p tend=150p
.param ts=0.3n te1=1.3n te2=2.3n

* supplies and static levels
Vdd vdd 0 {vdd}
Vpos vdd_pos 0 {vdd}
Vdrv vdrv 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vpre pre 0 pwl(0 0 1.5n 0 {1.5n+tedge} {vdd} 2n {vdd} {2n+tedge} 0)

* 200 ohm source and a kit inverter pair give real edges
.subckt edge src out vdrv
Rsrc src in {200*res_scale}
Xi1 0 vdrv in mid INVx1_ASAP7_75t_R
Xi2 0 vdrv mid out INVx1_ASAP7_75t_R
.ends edge

* pulse pairs end together, as after the detector's reset
Vw20 sw20 0 pulse(0 {vdd} {tend-20p-tedge/2} {tedge} {tedge} {20p-tedge+0.01p} {tper})
Vw30 sw30 0 pulse(0 {vdd} {tend-30p-tedge/2} {tedge} {tedge} {30p-tedge+0.01p} {tper})

* case pos
Xu_pos sw30 up_pos vdrv edge
Xd_pos sw20 dn_pos vdrv edge
Xb_pos vdd nbm_pos nbb_pos ir_pos vm_pos vh_pos vl_pos vdd 0 replica_bias
Vir_pos ir_pos ir_pos_in 0
Xp_pos up_pos dn_pos a_pos b_pos lo lo hi lo lo hi lo vm_pos ir_pos_in vdd_pos 0 charge_pump

* case neg
Xu_neg sw20 up_neg vdrv edge
Xd_neg sw30 dn_neg vdrv edge
Xb_neg vdd nbm_neg nbb_neg ir_neg vm_neg vh_neg vl_neg vdd 0 replica_bias
Xp_neg up_neg dn_neg a_neg b_neg lo lo hi lo lo hi lo vm_neg ir_neg vdd 0 charge_pump

* case eq
Xu_eq sw20 up_eq vdrv edge
Xd_eq sw20 dn_eq vdrv edge
Xb_eq vdd nbm_eq nbb_eq ir_eq vm_eq vh_eq vl_eq vdd 0 replica_bias
Xp_eq up_eq dn_eq a_eq b_eq lo lo hi lo lo hi lo vm_eq ir_eq vdd 0 charge_pump

* case eqm
Xu_eqm sw20 up_eqm vdrv edge
Xd_eqm sw20 dn_eqm vdrv edge
Xb_eqm vdd nbm_eqm nbb_eqm ir_eqm vm_eqm vh_eqm vl_eqm vdd 0 replica_bias
Xp_eqm up_eqm dn_eqm a_eqm b_eqm lo lo hi lo lo hi lo vm_eqm ir_eqm vdd 0 charge_pump

* case t0
Xu_t0 sw30 up_t0 vdrv edge
Xd_t0 sw20 dn_t0 vdrv edge
Xb_t0 vdd nbm_t0 nbb_t0 ir_t0 vm_t0 vh_t0 vl_t0 vdd 0 replica_bias
Xp_t0 up_t0 dn_t0 a_t0 b_t0 lo lo lo lo lo hi lo vm_t0 ir_t0 vdd 0 charge_pump

* case t15
Xu_t15 sw30 up_t15 vdrv edge
Xd_t15 sw20 dn_t15 vdrv edge
Xb_t15 vdd nbm_t15 nbb_t15 ir_t15 vm_t15 vh_t15 vl_t15 vdd 0 replica_bias
Xp_t15 up_t15 dn_t15 a_t15 b_t15 hi hi hi hi lo hi lo vm_t15 ir_t15 vdd 0 charge_pump

* case cal
Xu_cal sw30 up_cal vdrv edge
Xd_cal sw20 dn_cal vdrv edge
Xb_cal vdd nbm_cal nbb_cal ir_cal vm_cal vh_cal vl_cal vdd 0 replica_bias
Xp_cal up_cal dn_cal a_cal b_cal lo lo hi lo hi hi lo vm_cal ir_cal vdd 0 charge_pump

* case cal15
Xu_cal15 sw30 up_cal15 vdrv edge
Xd_cal15 sw20 dn_cal15 vdrv edge
Xb_cal15 vdd nbm_cal15 nbb_cal15 ir_cal15 vm_cal15 vh_cal15 vl_cal15 vdd 0 replica_bias
Xp_cal15 up_cal15 dn_cal15 a_cal15 b_cal15 hi hi hi hi hi hi lo vm_cal15 ir_cal15 vdd 0 charge_pump

* case hold
Xu_hold sw30 up_hold vdrv edge
Xd_hold sw20 dn_hold vdrv edge
Xb_hold vdd nbm_hold nbb_hold ir_hold vm_hold vh_hold vl_hold vdd 0 replica_bias
Xp_hold up_hold dn_hold a_hold b_hold lo lo hi lo lo lo pre vm_hold ir_hold vdd 0 charge_pump

* case lop
Xu_lop sw30 up_lop vdrv edge
Xd_lop sw20 dn_lop vdrv edge
Xb_lop vdd nbm_lop nbb_lop ir_lop vm_lop vh_lop vl_lop vdd 0 replica_bias
Xp_lop up_lop dn_lop a_lop b_lop lo lo hi lo lo hi lo vm_lop ir_lop vdd 0 charge_pump

* case lon
Xu_lon sw20 up_lon vdrv edge
Xd_lon sw30 dn_lon vdrv edge
Xb_lon vdd nbm_lon nbb_lon ir_lon vm_lon vh_lon vl_lon vdd 0 replica_bias
Xp_lon up_lon dn_lon a_lon b_lon lo lo hi lo lo hi lo vm_lon ir_lon vdd 0 charge_pump

* case hip
Xu_hip sw30 up_hip vdrv edge
Xd_hip sw20 dn_hip vdrv edge
Xb_hip vdd nbm_hip nbb_hip ir_hip vm_hip vh_hip vl_hip vdd 0 replica_bias
Xp_hip up_hip dn_hip a_hip b_hip lo lo hi lo lo hi lo vm_hip ir_hip vdd 0 charge_pump

* case hin
Xu_hin sw20 up_hin vdrv edge
Xd_hin sw30 dn_hin vdrv edge
Xb_hin vdd nbm_hin nbb_hin ir_hin vm_hin vh_hin vl_hin vdd 0 replica_bias
Xp_hin up_hin dn_hin a_hin b_hin lo lo hi lo lo hi lo vm_hin ir_hin vdd 0 charge_pump

.ic v(a_pos)={vmid} v(b_pos)={vmid} v(a_neg)={vmid} v(b_neg)={vmid} v(a_eq)={vmid+20m} v(b_eq)={vmid+20m} v(a_eqm)={vmid-20m} v(b_eqm)={vmid-20m} v(a_t0)={vmid} v(b_t0)={vmid}
.ic v(a_t15)={vmid} v(b_t15)={vmid} v(a_cal)={vmid} v(b_cal)={vmid} v(a_cal15)={vmid} v(b_cal15)={vmid} v(a_hold)={vmid-100m} v(b_hold)={vmid+100m} v(a_lop)={vmid-120m} v(b_lop)={vmid+120m}
.ic v(a_lon)={vmid-120m} v(b_lon)={vmid+120m} v(a_hip)={vmid+120m} v(b_hip)={vmid-120m} v(a_hin)={vmid+120m} v(b_hin)={vmid-120m}

.tran 1p 2.4n

* pulse widths at the pump pins
.meas tran w_up_pos trig v(up_pos) val={vdd/2} rise=2 targ v(up_pos) val={vdd/2} fall=2
.meas tran w_dn_pos trig v(dn_pos) val={vdd/2} rise=2 targ v(dn_pos) val={vdd/2} fall=2
.meas tran w_up_neg trig v(up_neg) val={vdd/2} rise=2 targ v(up_neg) val={vdd/2} fall=2
.meas tran w_dn_neg trig v(dn_neg) val={vdd/2} rise=2 targ v(dn_neg) val={vdd/2} fall=2
.meas tran net_pos_ps param='(w_up_pos-w_dn_pos)*1e12'
.meas tran net_neg_ps param='(w_up_neg-w_dn_neg)*1e12'

* control voltages four updates apart
.meas tran a0_pos find v(a_pos) at={ts}
.meas tran a1_pos find v(a_pos) at={te1}
.meas tran b0_pos find v(b_pos) at={ts}
.meas tran b1_pos find v(b_pos) at={te1}
.meas tran a0_neg find v(a_neg) at={ts}
.meas tran a1_neg find v(a_neg) at={te1}
.meas tran b0_neg find v(b_neg) at={ts}
.meas tran b1_neg find v(b_neg) at={te1}
.meas tran a0_eq find v(a_eq) at={ts}
.meas tran a1_eq find v(a_eq) at={te1}
.meas tran b0_eq find v(b_eq) at={ts}
.meas tran b1_eq find v(b_eq) at={te1}
.meas tran a0_t0 find v(a_t0) at={ts}
.meas tran a1_t0 find v(a_t0) at={te1}
.meas tran b0_t0 find v(b_t0) at={ts}
.meas tran b1_t0 find v(b_t0) at={te1}
.meas tran a0_t15 find v(a_t15) at={ts}
.meas tran a1_t15 find v(a_t15) at={te1}
.meas tran b0_t15 find v(b_t15) at={ts}
.meas tran b1_t15 find v(b_t15) at={te1}
.meas tran a0_cal find v(a_cal) at={ts}
.meas tran a1_cal find v(a_cal) at={te1}
.meas tran b0_cal find v(b_cal) at={ts}
.meas tran b1_cal find v(b_cal) at={te1}
.meas tran a0_cal15 find v(a_cal15) at={ts}
.meas tran a1_cal15 find v(a_cal15) at={te1}
.meas tran b0_cal15 find v(b_cal15) at={ts}
.meas tran b1_cal15 find v(b_cal15) at={te1}
.meas tran a0_lop find v(a_lop) at={ts}
.meas tran a1_lop find v(a_lop) at={te1}
.meas tran b0_lop find v(b_lop) at={ts}
.meas tran b1_lop find v(b_lop) at={te1}
.meas tran a0_lon find v(a_lon) at={ts}
.meas tran a1_lon find v(a_lon) at={te1}
.meas tran b0_lon find v(b_lon) at={ts}
.meas tran b1_lon find v(b_lon) at={te1}
.meas tran a0_hip find v(a_hip) at={ts}
.meas tran a1_hip find v(a_hip) at={te1}
.meas tran b0_hip find v(b_hip) at={ts}
.meas tran b1_hip find v(b_hip) at={te1}
.meas tran a0_hin find v(a_hin) at={ts}
.meas tran a1_hin find v(a_hin) at={te1}
.meas tran b0_hin find v(b_hin) at={ts}
.meas tran b1_hin find v(b_hin) at={te1}
.meas tran a2_eq find v(a_eq) at={te2}
.meas tran b2_eq find v(b_eq) at={te2}
.meas tran a0_eqm find v(a_eqm) at={ts}
.meas tran b0_eqm find v(b_eqm) at={ts}
.meas tran a1_eqm find v(a_eqm) at={te1}
.meas tran b1_eqm find v(b_eqm) at={te1}
.meas tran a2_eqm find v(a_eqm) at={te2}
.meas tran b2_eqm find v(b_eqm) at={te2}

* change per update and per ps of net width
.meas tran vca_pos_mv_ps param='(a1_pos-a0_pos)/4*1e3/net_pos_ps'
.meas tran vcb_pos_mv_ps param='(b1_pos-b0_pos)/4*1e3/net_pos_ps'
.meas tran vca_neg_mv_ps param='(a1_neg-a0_neg)/4*1e3/net_neg_ps'
.meas tran vcb_neg_mv_ps param='(b1_neg-b0_neg)/4*1e3/net_neg_ps'
.meas tran vca_gain_mv_ps param='((a1_pos-a0_pos)-(a1_neg-a0_neg))/4*1e3/(net_pos_ps-net_neg_ps)'
.meas tran vcb_gain_mv_ps param='((b1_pos-b0_pos)-(b1_neg-b0_neg))/4*1e3/(net_pos_ps-net_neg_ps)'
.meas tran vca_gain_low_mv_ps param='((a1_lop-a0_lop)-(a1_lon-a0_lon))/4*1e3/(net_pos_ps-net_neg_ps)'
.meas tran vca_gain_high_mv_ps param='((a1_hip-a0_hip)-(a1_hin-a0_hin))/4*1e3/(net_pos_ps-net_neg_ps)'
.meas tran vcb_gain_low_mv_ps param='((b1_hip-b0_hip)-(b1_hin-b0_hin))/4*1e3/(net_pos_ps-net_neg_ps)'
.meas tran vcb_gain_high_mv_ps param='((b1_lop-b0_lop)-(b1_lon-b0_lon))/4*1e3/(net_pos_ps-net_neg_ps)'
.meas tran gain_low_dev_pct param='(vca_gain_low_mv_ps/vca_gain_mv_ps-1)*100'
.meas tran gain_high_dev_pct param='(vca_gain_high_mv_ps/vca_gain_mv_ps-1)*100'

* offset for equal pulses, in ps of net width
.meas tran diff_gain_mv_ps param='vcb_gain_mv_ps-vca_gain_mv_ps'
.meas tran offset_ps param='(((b1_eq-b0_eq)-(a1_eq-a0_eq))+((b1_eqm-b0_eqm)-(a1_eqm-a0_eqm)))/8*1e3/diff_gain_mv_ps'
.meas tran offset_low_ps param='(((b1_lop-b0_lop)-(a1_lop-a0_lop))+((b1_lon-b0_lon)-(a1_lon-a0_lon)))/8*1e3/diff_gain_mv_ps'
.meas tran offset_high_ps param='(((b1_hip-b0_hip)-(a1_hip-a0_hip))+((b1_hin-b0_hin)-(a1_hin-a0_hin)))/8*1e3/diff_gain_mv_ps'

* common mode, started 20 mV above and below vmid, fitted to one exponential
.meas tran vmid_eq0 find v(vm_eq) at={ts}
.meas tran vmid_eq2 find v(vm_eq) at={te2}
.meas tran vmid_eqm0 find v(vm_eqm) at={ts}
.meas tran vmid_eqm2 find v(vm_eqm) at={te2}
.meas tran cmp0 param='((a0_eq+b0_eq)/2-vmid_eq0)*1e3'
.meas tran cmp2 param='((a2_eq+b2_eq)/2-vmid_eq2)*1e3'
.meas tran cmm0 param='((a0_eqm+b0_eqm)/2-vmid_eqm0)*1e3'
.meas tran cmm2 param='((a2_eqm+b2_eqm)/2-vmid_eqm2)*1e3'
.meas tran cm_decay param='(cmp2-cmm2)/(cmp0-cmm0)'
.meas tran cm_tau_ns param='2/log(1/min(max(cm_decay,1e-3),0.9999))'
.meas tran cm_settled_mv param='(cmp2+cmm2)/(2*(1-min(cm_decay,0.9999)))'
.meas tran cm_end_mv param='cmp2'

* trim and calibration ratios against code 4, net +10 ps
* the law is (4 + trim) / 8, so 0.5 at code 0 and 2.375 at code 15, and cal leaves one eighth
.meas tran trim0_ratio param='((b1_t0-b0_t0)-(a1_t0-a0_t0))/((b1_pos-b0_pos)-(a1_pos-a0_pos))'
.meas tran trim15_ratio param='((b1_t15-b0_t15)-(a1_t15-a0_t15))/((b1_pos-b0_pos)-(a1_pos-a0_pos))'
.meas tran cal_ratio param='((b1_cal-b0_cal)-(a1_cal-a0_cal))/((b1_pos-b0_pos)-(a1_pos-a0_pos))'
.meas tran cal15_ratio param='((b1_cal15-b0_cal15)-(a1_cal15-a0_cal15))/((b1_t15-b0_t15)-(a1_t15-a0_t15))'
.meas tran trim0_error_pct param='(trim0_ratio/0.5-1)*100'
.meas tran trim15_error_pct param='(trim15_ratio/2.375-1)*100'
.meas tran cal_error_pct param='(cal_ratio*8-1)*100'
.meas tran cal15_error_pct param='(cal15_ratio*8-1)*100'

* hold with pump_en low, then preset
.meas tran ah0 find v(a_hold) at={ts}
.meas tran ah1 find v(a_hold) at=1.4n
.meas tran bh0 find v(b_hold) at={ts}
.meas tran bh1 find v(b_hold) at=1.4n
.meas tran droop_vca_mv_ns param='(ah1-ah0)*1e3/1.1'
.meas tran droop_vcb_mv_ns param='(bh1-bh0)*1e3/1.1'
.meas tran ap find v(a_hold) at=2.3n
.meas tran bp find v(b_hold) at=2.3n
.meas tran vmid_hold find v(vm_hold) at=2.3n
.meas tran preset_error_mv param='max(abs(ap-vmid_hold),abs(bp-vmid_hold))*1e3'

* reference current of the nominal case
.meas tran iref_ua find par('i(vir_pos)*1e6') at={ts}

* supply of the nominal case, whole cycles
.meas tran ipos avg i(vpos) from={ts} to={te2}
.meas tran power_uw param='-ipos*vdd*1e6'

.end
