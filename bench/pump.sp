* charge pump testbench

* at tt plain Newton iterations did not find the dc point of these pumps with their own bias, and
* ngspice went on to gmin stepping after them, so the deck starts with gmin stepping (noopiter)
.option method=trap noopiter
* every case has its own replica bias for iref and vmid, and vmid here only places the initial conditions
.param vmid={0.576*vdd} tper=250p tedge=20p tend=150p
.param ts=0.3n te1=1.3n

* The short cases run first, then the three settled cases alone, after alterparam and reset in the
* control section below, so the short cases do not run for the settled cases' whole span, and last
* the lock case with cal set.
.param settled=0 cm_start=0
.csparam vdd_level={vdd}

* supplies and static levels
Vdd vdd 0 {vdd}
Vpos vdd_pos 0 {vdd}
Vdrv vdrv 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* 200 ohm source and a kit inverter pair give real edges
.subckt edge src out vdrv
Rsrc src in {200*res_scale}
Xi1 0 vdrv in mid INVx1_ASAP7_75t_R
Xi2 0 vdrv mid out INVx1_ASAP7_75t_R
.ends edge

* what the loop hangs on each control node: the VC gate of a delay line's fine reference and the VC
* monitor's 128-fin input follower, each with its own bias as in the blocks
.subckt vc_load vc vc_lo vdd
Nline pfine vc 0 0 nmos_rvt nfin=2 l=40n
Nline_d pfine pfine vdd vdd pmos_rvt nfin=2 l=20n
Nmon vdd vc follow 0 nmos_slvt nfin=128 l=20n
Nmon_s follow vc_lo 0 0 nmos_sram nfin=256 l=40n
.ends vc_load

.if (settled == 0)

* pulse pairs end together, as after the detector's reset
Vw20 sw20 0 pulse(0 {vdd} {tend-20p-tedge/2} {tedge} {tedge} {20p-tedge+0.01p} {tper})
Vw30 sw30 0 pulse(0 {vdd} {tend-30p-tedge/2} {tedge} {tedge} {30p-tedge+0.01p} {tper})
Vpre pre 0 pwl(0 0 0.3n 0 {0.3n+tedge} {vdd} 0.8n {vdd} {0.8n+tedge} 0)

* case pos
Xu_pos sw30 up_pos vdrv edge
Xd_pos sw20 dn_pos vdrv edge
Xb_pos vdd nbm_pos nbb_pos ir_pos vm_pos vh_pos vl_pos vdd 0 replica_bias
Vir_pos ir_pos ir_pos_in 0
Xp_pos up_pos dn_pos a_pos b_pos lo lo hi lo lo lo lo lo lo lo lo hi lo vm_pos ir_pos_in vdd_pos 0 charge_pump

* case neg
Xu_neg sw20 up_neg vdrv edge
Xd_neg sw30 dn_neg vdrv edge
Xb_neg vdd nbm_neg nbb_neg ir_neg vm_neg vh_neg vl_neg vdd 0 replica_bias
Xp_neg up_neg dn_neg a_neg b_neg lo lo hi lo lo lo lo lo lo lo lo hi lo vm_neg ir_neg vdd 0 charge_pump

* case t0
Xu_t0 sw30 up_t0 vdrv edge
Xd_t0 sw20 dn_t0 vdrv edge
Xb_t0 vdd nbm_t0 nbb_t0 ir_t0 vm_t0 vh_t0 vl_t0 vdd 0 replica_bias
Xp_t0 up_t0 dn_t0 a_t0 b_t0 lo lo lo lo lo lo lo lo lo lo lo hi lo vm_t0 ir_t0 vdd 0 charge_pump

* case t15
Xu_t15 sw30 up_t15 vdrv edge
Xd_t15 sw20 dn_t15 vdrv edge
Xb_t15 vdd nbm_t15 nbb_t15 ir_t15 vm_t15 vh_t15 vl_t15 vdd 0 replica_bias
Xp_t15 up_t15 dn_t15 a_t15 b_t15 hi hi hi hi lo lo lo lo lo lo lo hi lo vm_t15 ir_t15 vdd 0 charge_pump

* case cal15
Xu_cal15 sw30 up_cal15 vdrv edge
Xd_cal15 sw20 dn_cal15 vdrv edge
Xb_cal15 vdd nbm_cal15 nbb_cal15 ir_cal15 vm_cal15 vh_cal15 vl_cal15 vdd 0 replica_bias
Xp_cal15 up_cal15 dn_cal15 a_cal15 b_cal15 hi hi hi hi lo lo lo lo lo lo hi hi lo vm_cal15 ir_cal15 vdd 0 charge_pump

* case hold, pump_en low
Xu_hold sw30 up_hold vdrv edge
Xd_hold sw20 dn_hold vdrv edge
Xb_hold vdd nbm_hold nbb_hold ir_hold vm_hold vh_hold vl_hold vdd 0 replica_bias
Xp_hold up_hold dn_hold a_hold b_hold lo lo hi lo lo lo lo lo lo lo lo lo lo vm_hold ir_hold vdd 0 charge_pump

* case preset, pump_en low
Xu_pre sw30 up_pre vdrv edge
Xd_pre sw20 dn_pre vdrv edge
Xb_pre vdd nbm_pre nbb_pre ir_pre vm_pre vh_pre vl_pre vdd 0 replica_bias
Xp_pre up_pre dn_pre a_pre b_pre lo lo hi lo lo lo lo lo lo lo lo lo pre vm_pre ir_pre vdd 0 charge_pump

* balance cases, DN alone at codes -32, -16, -4 to +3, +15 and +31
Xd_balm32 sw30 dn_balm32 vdrv edge
Xb_balm32 vdd nbm_balm32 nbb_balm32 ir_balm32 vm_balm32 vh_balm32 vl_balm32 vdd 0 replica_bias
Xp_balm32 lo dn_balm32 a_balm32 b_balm32 lo lo hi lo lo lo lo lo lo hi lo hi lo vm_balm32 ir_balm32 vdd 0 charge_pump

Xd_balm16 sw30 dn_balm16 vdrv edge
Xb_balm16 vdd nbm_balm16 nbb_balm16 ir_balm16 vm_balm16 vh_balm16 vl_balm16 vdd 0 replica_bias
Xp_balm16 lo dn_balm16 a_balm16 b_balm16 lo lo hi lo lo lo lo lo hi hi lo hi lo vm_balm16 ir_balm16 vdd 0 charge_pump

Xd_balm4 sw30 dn_balm4 vdrv edge
Xb_balm4 vdd nbm_balm4 nbb_balm4 ir_balm4 vm_balm4 vh_balm4 vl_balm4 vdd 0 replica_bias
Xp_balm4 lo dn_balm4 a_balm4 b_balm4 lo lo hi lo lo lo hi hi hi hi lo hi lo vm_balm4 ir_balm4 vdd 0 charge_pump

Xd_balm3 sw30 dn_balm3 vdrv edge
Xb_balm3 vdd nbm_balm3 nbb_balm3 ir_balm3 vm_balm3 vh_balm3 vl_balm3 vdd 0 replica_bias
Xp_balm3 lo dn_balm3 a_balm3 b_balm3 lo lo hi lo hi lo hi hi hi hi lo hi lo vm_balm3 ir_balm3 vdd 0 charge_pump

Xd_balm2 sw30 dn_balm2 vdrv edge
Xb_balm2 vdd nbm_balm2 nbb_balm2 ir_balm2 vm_balm2 vh_balm2 vl_balm2 vdd 0 replica_bias
Xp_balm2 lo dn_balm2 a_balm2 b_balm2 lo lo hi lo lo hi hi hi hi hi lo hi lo vm_balm2 ir_balm2 vdd 0 charge_pump

Xd_balm1 sw30 dn_balm1 vdrv edge
Xb_balm1 vdd nbm_balm1 nbb_balm1 ir_balm1 vm_balm1 vh_balm1 vl_balm1 vdd 0 replica_bias
Xp_balm1 lo dn_balm1 a_balm1 b_balm1 lo lo hi lo hi hi hi hi hi hi lo hi lo vm_balm1 ir_balm1 vdd 0 charge_pump

Xd_bal0 sw30 dn_bal0 vdrv edge
Xb_bal0 vdd nbm_bal0 nbb_bal0 ir_bal0 vm_bal0 vh_bal0 vl_bal0 vdd 0 replica_bias
Xp_bal0 lo dn_bal0 a_bal0 b_bal0 lo lo hi lo lo lo lo lo lo lo lo hi lo vm_bal0 ir_bal0 vdd 0 charge_pump

Xd_balp1 sw30 dn_balp1 vdrv edge
Xb_balp1 vdd nbm_balp1 nbb_balp1 ir_balp1 vm_balp1 vh_balp1 vl_balp1 vdd 0 replica_bias
Xp_balp1 lo dn_balp1 a_balp1 b_balp1 lo lo hi lo hi lo lo lo lo lo lo hi lo vm_balp1 ir_balp1 vdd 0 charge_pump

Xd_balp2 sw30 dn_balp2 vdrv edge
Xb_balp2 vdd nbm_balp2 nbb_balp2 ir_balp2 vm_balp2 vh_balp2 vl_balp2 vdd 0 replica_bias
Xp_balp2 lo dn_balp2 a_balp2 b_balp2 lo lo hi lo lo hi lo lo lo lo lo hi lo vm_balp2 ir_balp2 vdd 0 charge_pump

Xd_balp3 sw30 dn_balp3 vdrv edge
Xb_balp3 vdd nbm_balp3 nbb_balp3 ir_balp3 vm_balp3 vh_balp3 vl_balp3 vdd 0 replica_bias
Xp_balp3 lo dn_balp3 a_balp3 b_balp3 lo lo hi lo hi hi lo lo lo lo lo hi lo vm_balp3 ir_balp3 vdd 0 charge_pump

Xd_balp15 sw30 dn_balp15 vdrv edge
Xb_balp15 vdd nbm_balp15 nbb_balp15 ir_balp15 vm_balp15 vh_balp15 vl_balp15 vdd 0 replica_bias
Xp_balp15 lo dn_balp15 a_balp15 b_balp15 lo lo hi lo hi hi hi hi lo lo lo hi lo vm_balp15 ir_balp15 vdd 0 charge_pump

Xd_balp31 sw30 dn_balp31 vdrv edge
Xb_balp31 vdd nbm_balp31 nbb_balp31 ir_balp31 vm_balp31 vh_balp31 vl_balp31 vdd 0 replica_bias
Xp_balp31 lo dn_balp31 a_balp31 b_balp31 lo lo hi lo hi hi hi hi hi lo lo hi lo vm_balp31 ir_balp31 vdd 0 charge_pump

* case hip
Xu_hip sw30 up_hip vdrv edge
Xd_hip sw20 dn_hip vdrv edge
Xb_hip vdd nbm_hip nbb_hip ir_hip vm_hip vh_hip vl_hip vdd 0 replica_bias
Xp_hip up_hip dn_hip a_hip b_hip lo lo hi lo lo lo lo lo lo lo lo hi lo vm_hip ir_hip vdd 0 charge_pump

* case hin
Xu_hin sw20 up_hin vdrv edge
Xd_hin sw30 dn_hin vdrv edge
Xb_hin vdd nbm_hin nbb_hin ir_hin vm_hin vh_hin vl_hin vdd 0 replica_bias
Xp_hin up_hin dn_hin a_hin b_hin lo lo hi lo lo lo lo lo lo lo lo hi lo vm_hin ir_hin vdd 0 charge_pump

.ic v(a_pos)={vmid} v(b_pos)={vmid} v(a_neg)={vmid} v(b_neg)={vmid} v(a_t0)={vmid} v(b_t0)={vmid}
.ic v(a_t15)={vmid} v(b_t15)={vmid} v(a_cal15)={vmid} v(b_cal15)={vmid}
.ic v(a_hold)={vmid-100m} v(b_hold)={vmid+100m} v(a_pre)={vmid-100m} v(b_pre)={vmid+100m}
.ic v(a_hip)={vmid+120m} v(b_hip)={vmid-120m} v(a_hin)={vmid+120m} v(b_hin)={vmid-120m}
.ic v(a_balm16)={vmid} v(b_balm16)={vmid} v(a_balm4)={vmid} v(b_balm4)={vmid} v(a_balm3)={vmid} v(b_balm3)={vmid}
.ic v(a_balm2)={vmid} v(b_balm2)={vmid} v(a_balm1)={vmid} v(b_balm1)={vmid} v(a_bal0)={vmid} v(b_bal0)={vmid}
.ic v(a_balp1)={vmid} v(b_balp1)={vmid} v(a_balp2)={vmid} v(b_balp2)={vmid} v(a_balp3)={vmid} v(b_balp3)={vmid}
.ic v(a_balp15)={vmid} v(b_balp15)={vmid} v(a_balm32)={vmid} v(b_balm32)={vmid} v(a_balp31)={vmid} v(b_balp31)={vmid}

* At ff this deck found no dc point by gmin or source stepping once the balance legs' switches were
* lvt, because the node between an off switch and its leg is held only by leakage. A start with
* those nodes at ff's supply finds it, and one at 0.7 V did not.
.nodeset v(xp_pos.sdn_s)=0.735 v(xp_pos.sdn_l0)=0.735 v(xp_pos.sdn_l1)=0.735 v(xp_pos.sdn_l2)=0.735 v(xp_pos.sdn_l3)=0.735 v(xp_pos.sdn_l4)=0.735 v(xp_pos.sdn_h0)=0.735 v(xp_pos.sdn_h1)=0.735 v(xp_pos.sdn_h2)=0.735 v(xp_pos.sdn_h3)=0.735 v(xp_pos.sdn_h4)=0.735 v(xp_pos.sdn_h0m)=0.735 v(xp_pos.sdn_h1m)=0.735 v(xp_pos.sdn_h2m)=0.735 v(xp_pos.sdn_h3m)=0.735 v(xp_pos.sdn_h4m)=0.735
.nodeset v(xp_pos.kdn_s)=0 v(xp_pos.kdn_l0)=0 v(xp_pos.kdn_l1)=0 v(xp_pos.kdn_l2)=0 v(xp_pos.kdn_l3)=0 v(xp_pos.kdn_l4)=0 v(xp_pos.kdn_h0)=0 v(xp_pos.kdn_h1)=0 v(xp_pos.kdn_h2)=0 v(xp_pos.kdn_h3)=0 v(xp_pos.kdn_h4)=0 v(xp_pos.kdn_h0m)=0 v(xp_pos.kdn_h1m)=0 v(xp_pos.kdn_h2m)=0 v(xp_pos.kdn_h3m)=0 v(xp_pos.kdn_h4m)=0
.nodeset v(xp_neg.sdn_s)=0.735 v(xp_neg.sdn_l0)=0.735 v(xp_neg.sdn_l1)=0.735 v(xp_neg.sdn_l2)=0.735 v(xp_neg.sdn_l3)=0.735 v(xp_neg.sdn_l4)=0.735 v(xp_neg.sdn_h0)=0.735 v(xp_neg.sdn_h1)=0.735 v(xp_neg.sdn_h2)=0.735 v(xp_neg.sdn_h3)=0.735 v(xp_neg.sdn_h4)=0.735 v(xp_neg.sdn_h0m)=0.735 v(xp_neg.sdn_h1m)=0.735 v(xp_neg.sdn_h2m)=0.735 v(xp_neg.sdn_h3m)=0.735 v(xp_neg.sdn_h4m)=0.735
.nodeset v(xp_neg.kdn_s)=0 v(xp_neg.kdn_l0)=0 v(xp_neg.kdn_l1)=0 v(xp_neg.kdn_l2)=0 v(xp_neg.kdn_l3)=0 v(xp_neg.kdn_l4)=0 v(xp_neg.kdn_h0)=0 v(xp_neg.kdn_h1)=0 v(xp_neg.kdn_h2)=0 v(xp_neg.kdn_h3)=0 v(xp_neg.kdn_h4)=0 v(xp_neg.kdn_h0m)=0 v(xp_neg.kdn_h1m)=0 v(xp_neg.kdn_h2m)=0 v(xp_neg.kdn_h3m)=0 v(xp_neg.kdn_h4m)=0
.nodeset v(xp_t0.sdn_s)=0.735 v(xp_t0.sdn_l0)=0.735 v(xp_t0.sdn_l1)=0.735 v(xp_t0.sdn_l2)=0.735 v(xp_t0.sdn_l3)=0.735 v(xp_t0.sdn_l4)=0.735 v(xp_t0.sdn_h0)=0.735 v(xp_t0.sdn_h1)=0.735 v(xp_t0.sdn_h2)=0.735 v(xp_t0.sdn_h3)=0.735 v(xp_t0.sdn_h4)=0.735 v(xp_t0.sdn_h0m)=0.735 v(xp_t0.sdn_h1m)=0.735 v(xp_t0.sdn_h2m)=0.735 v(xp_t0.sdn_h3m)=0.735 v(xp_t0.sdn_h4m)=0.735
.nodeset v(xp_t0.kdn_s)=0 v(xp_t0.kdn_l0)=0 v(xp_t0.kdn_l1)=0 v(xp_t0.kdn_l2)=0 v(xp_t0.kdn_l3)=0 v(xp_t0.kdn_l4)=0 v(xp_t0.kdn_h0)=0 v(xp_t0.kdn_h1)=0 v(xp_t0.kdn_h2)=0 v(xp_t0.kdn_h3)=0 v(xp_t0.kdn_h4)=0 v(xp_t0.kdn_h0m)=0 v(xp_t0.kdn_h1m)=0 v(xp_t0.kdn_h2m)=0 v(xp_t0.kdn_h3m)=0 v(xp_t0.kdn_h4m)=0
.nodeset v(xp_t15.sdn_s)=0.735 v(xp_t15.sdn_l0)=0.735 v(xp_t15.sdn_l1)=0.735 v(xp_t15.sdn_l2)=0.735 v(xp_t15.sdn_l3)=0.735 v(xp_t15.sdn_l4)=0.735 v(xp_t15.sdn_h0)=0.735 v(xp_t15.sdn_h1)=0.735 v(xp_t15.sdn_h2)=0.735 v(xp_t15.sdn_h3)=0.735 v(xp_t15.sdn_h4)=0.735 v(xp_t15.sdn_h0m)=0.735 v(xp_t15.sdn_h1m)=0.735 v(xp_t15.sdn_h2m)=0.735 v(xp_t15.sdn_h3m)=0.735 v(xp_t15.sdn_h4m)=0.735
.nodeset v(xp_t15.kdn_s)=0 v(xp_t15.kdn_l0)=0 v(xp_t15.kdn_l1)=0 v(xp_t15.kdn_l2)=0 v(xp_t15.kdn_l3)=0 v(xp_t15.kdn_l4)=0 v(xp_t15.kdn_h0)=0 v(xp_t15.kdn_h1)=0 v(xp_t15.kdn_h2)=0 v(xp_t15.kdn_h3)=0 v(xp_t15.kdn_h4)=0 v(xp_t15.kdn_h0m)=0 v(xp_t15.kdn_h1m)=0 v(xp_t15.kdn_h2m)=0 v(xp_t15.kdn_h3m)=0 v(xp_t15.kdn_h4m)=0
.nodeset v(xp_cal15.sdn_s)=0.735 v(xp_cal15.sdn_l0)=0.735 v(xp_cal15.sdn_l1)=0.735 v(xp_cal15.sdn_l2)=0.735 v(xp_cal15.sdn_l3)=0.735 v(xp_cal15.sdn_l4)=0.735 v(xp_cal15.sdn_h0)=0.735 v(xp_cal15.sdn_h1)=0.735 v(xp_cal15.sdn_h2)=0.735 v(xp_cal15.sdn_h3)=0.735 v(xp_cal15.sdn_h4)=0.735 v(xp_cal15.sdn_h0m)=0.735 v(xp_cal15.sdn_h1m)=0.735 v(xp_cal15.sdn_h2m)=0.735 v(xp_cal15.sdn_h3m)=0.735 v(xp_cal15.sdn_h4m)=0.735
.nodeset v(xp_cal15.kdn_s)=0 v(xp_cal15.kdn_l0)=0 v(xp_cal15.kdn_l1)=0 v(xp_cal15.kdn_l2)=0 v(xp_cal15.kdn_l3)=0 v(xp_cal15.kdn_l4)=0 v(xp_cal15.kdn_h0)=0 v(xp_cal15.kdn_h1)=0 v(xp_cal15.kdn_h2)=0 v(xp_cal15.kdn_h3)=0 v(xp_cal15.kdn_h4)=0 v(xp_cal15.kdn_h0m)=0 v(xp_cal15.kdn_h1m)=0 v(xp_cal15.kdn_h2m)=0 v(xp_cal15.kdn_h3m)=0 v(xp_cal15.kdn_h4m)=0
.nodeset v(xp_hold.sdn_s)=0.735 v(xp_hold.sdn_l0)=0.735 v(xp_hold.sdn_l1)=0.735 v(xp_hold.sdn_l2)=0.735 v(xp_hold.sdn_l3)=0.735 v(xp_hold.sdn_l4)=0.735 v(xp_hold.sdn_h0)=0.735 v(xp_hold.sdn_h1)=0.735 v(xp_hold.sdn_h2)=0.735 v(xp_hold.sdn_h3)=0.735 v(xp_hold.sdn_h4)=0.735 v(xp_hold.sdn_h0m)=0.735 v(xp_hold.sdn_h1m)=0.735 v(xp_hold.sdn_h2m)=0.735 v(xp_hold.sdn_h3m)=0.735 v(xp_hold.sdn_h4m)=0.735
.nodeset v(xp_hold.kdn_s)=0 v(xp_hold.kdn_l0)=0 v(xp_hold.kdn_l1)=0 v(xp_hold.kdn_l2)=0 v(xp_hold.kdn_l3)=0 v(xp_hold.kdn_l4)=0 v(xp_hold.kdn_h0)=0 v(xp_hold.kdn_h1)=0 v(xp_hold.kdn_h2)=0 v(xp_hold.kdn_h3)=0 v(xp_hold.kdn_h4)=0 v(xp_hold.kdn_h0m)=0 v(xp_hold.kdn_h1m)=0 v(xp_hold.kdn_h2m)=0 v(xp_hold.kdn_h3m)=0 v(xp_hold.kdn_h4m)=0
.nodeset v(xp_pre.sdn_s)=0.735 v(xp_pre.sdn_l0)=0.735 v(xp_pre.sdn_l1)=0.735 v(xp_pre.sdn_l2)=0.735 v(xp_pre.sdn_l3)=0.735 v(xp_pre.sdn_l4)=0.735 v(xp_pre.sdn_h0)=0.735 v(xp_pre.sdn_h1)=0.735 v(xp_pre.sdn_h2)=0.735 v(xp_pre.sdn_h3)=0.735 v(xp_pre.sdn_h4)=0.735 v(xp_pre.sdn_h0m)=0.735 v(xp_pre.sdn_h1m)=0.735 v(xp_pre.sdn_h2m)=0.735 v(xp_pre.sdn_h3m)=0.735 v(xp_pre.sdn_h4m)=0.735
.nodeset v(xp_pre.kdn_s)=0 v(xp_pre.kdn_l0)=0 v(xp_pre.kdn_l1)=0 v(xp_pre.kdn_l2)=0 v(xp_pre.kdn_l3)=0 v(xp_pre.kdn_l4)=0 v(xp_pre.kdn_h0)=0 v(xp_pre.kdn_h1)=0 v(xp_pre.kdn_h2)=0 v(xp_pre.kdn_h3)=0 v(xp_pre.kdn_h4)=0 v(xp_pre.kdn_h0m)=0 v(xp_pre.kdn_h1m)=0 v(xp_pre.kdn_h2m)=0 v(xp_pre.kdn_h3m)=0 v(xp_pre.kdn_h4m)=0
.nodeset v(xp_balm32.sdn_s)=0.735 v(xp_balm32.sdn_l0)=0.735 v(xp_balm32.sdn_l1)=0.735 v(xp_balm32.sdn_l2)=0.735 v(xp_balm32.sdn_l3)=0.735 v(xp_balm32.sdn_l4)=0.735 v(xp_balm32.sdn_h0)=0.735 v(xp_balm32.sdn_h1)=0.735 v(xp_balm32.sdn_h2)=0.735 v(xp_balm32.sdn_h3)=0.735 v(xp_balm32.sdn_h4)=0.735 v(xp_balm32.sdn_h0m)=0.735 v(xp_balm32.sdn_h1m)=0.735 v(xp_balm32.sdn_h2m)=0.735 v(xp_balm32.sdn_h3m)=0.735 v(xp_balm32.sdn_h4m)=0.735
.nodeset v(xp_balm32.kdn_s)=0 v(xp_balm32.kdn_l0)=0 v(xp_balm32.kdn_l1)=0 v(xp_balm32.kdn_l2)=0 v(xp_balm32.kdn_l3)=0 v(xp_balm32.kdn_l4)=0 v(xp_balm32.kdn_h0)=0 v(xp_balm32.kdn_h1)=0 v(xp_balm32.kdn_h2)=0 v(xp_balm32.kdn_h3)=0 v(xp_balm32.kdn_h4)=0 v(xp_balm32.kdn_h0m)=0 v(xp_balm32.kdn_h1m)=0 v(xp_balm32.kdn_h2m)=0 v(xp_balm32.kdn_h3m)=0 v(xp_balm32.kdn_h4m)=0
.nodeset v(xp_balm16.sdn_s)=0.735 v(xp_balm16.sdn_l0)=0.735 v(xp_balm16.sdn_l1)=0.735 v(xp_balm16.sdn_l2)=0.735 v(xp_balm16.sdn_l3)=0.735 v(xp_balm16.sdn_l4)=0.735 v(xp_balm16.sdn_h0)=0.735 v(xp_balm16.sdn_h1)=0.735 v(xp_balm16.sdn_h2)=0.735 v(xp_balm16.sdn_h3)=0.735 v(xp_balm16.sdn_h4)=0.735 v(xp_balm16.sdn_h0m)=0.735 v(xp_balm16.sdn_h1m)=0.735 v(xp_balm16.sdn_h2m)=0.735 v(xp_balm16.sdn_h3m)=0.735 v(xp_balm16.sdn_h4m)=0.735
.nodeset v(xp_balm16.kdn_s)=0 v(xp_balm16.kdn_l0)=0 v(xp_balm16.kdn_l1)=0 v(xp_balm16.kdn_l2)=0 v(xp_balm16.kdn_l3)=0 v(xp_balm16.kdn_l4)=0 v(xp_balm16.kdn_h0)=0 v(xp_balm16.kdn_h1)=0 v(xp_balm16.kdn_h2)=0 v(xp_balm16.kdn_h3)=0 v(xp_balm16.kdn_h4)=0 v(xp_balm16.kdn_h0m)=0 v(xp_balm16.kdn_h1m)=0 v(xp_balm16.kdn_h2m)=0 v(xp_balm16.kdn_h3m)=0 v(xp_balm16.kdn_h4m)=0
.nodeset v(xp_balm4.sdn_s)=0.735 v(xp_balm4.sdn_l0)=0.735 v(xp_balm4.sdn_l1)=0.735 v(xp_balm4.sdn_l2)=0.735 v(xp_balm4.sdn_l3)=0.735 v(xp_balm4.sdn_l4)=0.735 v(xp_balm4.sdn_h0)=0.735 v(xp_balm4.sdn_h1)=0.735 v(xp_balm4.sdn_h2)=0.735 v(xp_balm4.sdn_h3)=0.735 v(xp_balm4.sdn_h4)=0.735 v(xp_balm4.sdn_h0m)=0.735 v(xp_balm4.sdn_h1m)=0.735 v(xp_balm4.sdn_h2m)=0.735 v(xp_balm4.sdn_h3m)=0.735 v(xp_balm4.sdn_h4m)=0.735
.nodeset v(xp_balm4.kdn_s)=0 v(xp_balm4.kdn_l0)=0 v(xp_balm4.kdn_l1)=0 v(xp_balm4.kdn_l2)=0 v(xp_balm4.kdn_l3)=0 v(xp_balm4.kdn_l4)=0 v(xp_balm4.kdn_h0)=0 v(xp_balm4.kdn_h1)=0 v(xp_balm4.kdn_h2)=0 v(xp_balm4.kdn_h3)=0 v(xp_balm4.kdn_h4)=0 v(xp_balm4.kdn_h0m)=0 v(xp_balm4.kdn_h1m)=0 v(xp_balm4.kdn_h2m)=0 v(xp_balm4.kdn_h3m)=0 v(xp_balm4.kdn_h4m)=0
.nodeset v(xp_balm3.sdn_s)=0.735 v(xp_balm3.sdn_l0)=0.735 v(xp_balm3.sdn_l1)=0.735 v(xp_balm3.sdn_l2)=0.735 v(xp_balm3.sdn_l3)=0.735 v(xp_balm3.sdn_l4)=0.735 v(xp_balm3.sdn_h0)=0.735 v(xp_balm3.sdn_h1)=0.735 v(xp_balm3.sdn_h2)=0.735 v(xp_balm3.sdn_h3)=0.735 v(xp_balm3.sdn_h4)=0.735 v(xp_balm3.sdn_h0m)=0.735 v(xp_balm3.sdn_h1m)=0.735 v(xp_balm3.sdn_h2m)=0.735 v(xp_balm3.sdn_h3m)=0.735 v(xp_balm3.sdn_h4m)=0.735
.nodeset v(xp_balm3.kdn_s)=0 v(xp_balm3.kdn_l0)=0 v(xp_balm3.kdn_l1)=0 v(xp_balm3.kdn_l2)=0 v(xp_balm3.kdn_l3)=0 v(xp_balm3.kdn_l4)=0 v(xp_balm3.kdn_h0)=0 v(xp_balm3.kdn_h1)=0 v(xp_balm3.kdn_h2)=0 v(xp_balm3.kdn_h3)=0 v(xp_balm3.kdn_h4)=0 v(xp_balm3.kdn_h0m)=0 v(xp_balm3.kdn_h1m)=0 v(xp_balm3.kdn_h2m)=0 v(xp_balm3.kdn_h3m)=0 v(xp_balm3.kdn_h4m)=0
.nodeset v(xp_balm2.sdn_s)=0.735 v(xp_balm2.sdn_l0)=0.735 v(xp_balm2.sdn_l1)=0.735 v(xp_balm2.sdn_l2)=0.735 v(xp_balm2.sdn_l3)=0.735 v(xp_balm2.sdn_l4)=0.735 v(xp_balm2.sdn_h0)=0.735 v(xp_balm2.sdn_h1)=0.735 v(xp_balm2.sdn_h2)=0.735 v(xp_balm2.sdn_h3)=0.735 v(xp_balm2.sdn_h4)=0.735 v(xp_balm2.sdn_h0m)=0.735 v(xp_balm2.sdn_h1m)=0.735 v(xp_balm2.sdn_h2m)=0.735 v(xp_balm2.sdn_h3m)=0.735 v(xp_balm2.sdn_h4m)=0.735
.nodeset v(xp_balm2.kdn_s)=0 v(xp_balm2.kdn_l0)=0 v(xp_balm2.kdn_l1)=0 v(xp_balm2.kdn_l2)=0 v(xp_balm2.kdn_l3)=0 v(xp_balm2.kdn_l4)=0 v(xp_balm2.kdn_h0)=0 v(xp_balm2.kdn_h1)=0 v(xp_balm2.kdn_h2)=0 v(xp_balm2.kdn_h3)=0 v(xp_balm2.kdn_h4)=0 v(xp_balm2.kdn_h0m)=0 v(xp_balm2.kdn_h1m)=0 v(xp_balm2.kdn_h2m)=0 v(xp_balm2.kdn_h3m)=0 v(xp_balm2.kdn_h4m)=0
.nodeset v(xp_balm1.sdn_s)=0.735 v(xp_balm1.sdn_l0)=0.735 v(xp_balm1.sdn_l1)=0.735 v(xp_balm1.sdn_l2)=0.735 v(xp_balm1.sdn_l3)=0.735 v(xp_balm1.sdn_l4)=0.735 v(xp_balm1.sdn_h0)=0.735 v(xp_balm1.sdn_h1)=0.735 v(xp_balm1.sdn_h2)=0.735 v(xp_balm1.sdn_h3)=0.735 v(xp_balm1.sdn_h4)=0.735 v(xp_balm1.sdn_h0m)=0.735 v(xp_balm1.sdn_h1m)=0.735 v(xp_balm1.sdn_h2m)=0.735 v(xp_balm1.sdn_h3m)=0.735 v(xp_balm1.sdn_h4m)=0.735
.nodeset v(xp_balm1.kdn_s)=0 v(xp_balm1.kdn_l0)=0 v(xp_balm1.kdn_l1)=0 v(xp_balm1.kdn_l2)=0 v(xp_balm1.kdn_l3)=0 v(xp_balm1.kdn_l4)=0 v(xp_balm1.kdn_h0)=0 v(xp_balm1.kdn_h1)=0 v(xp_balm1.kdn_h2)=0 v(xp_balm1.kdn_h3)=0 v(xp_balm1.kdn_h4)=0 v(xp_balm1.kdn_h0m)=0 v(xp_balm1.kdn_h1m)=0 v(xp_balm1.kdn_h2m)=0 v(xp_balm1.kdn_h3m)=0 v(xp_balm1.kdn_h4m)=0
.nodeset v(xp_bal0.sdn_s)=0.735 v(xp_bal0.sdn_l0)=0.735 v(xp_bal0.sdn_l1)=0.735 v(xp_bal0.sdn_l2)=0.735 v(xp_bal0.sdn_l3)=0.735 v(xp_bal0.sdn_l4)=0.735 v(xp_bal0.sdn_h0)=0.735 v(xp_bal0.sdn_h1)=0.735 v(xp_bal0.sdn_h2)=0.735 v(xp_bal0.sdn_h3)=0.735 v(xp_bal0.sdn_h4)=0.735 v(xp_bal0.sdn_h0m)=0.735 v(xp_bal0.sdn_h1m)=0.735 v(xp_bal0.sdn_h2m)=0.735 v(xp_bal0.sdn_h3m)=0.735 v(xp_bal0.sdn_h4m)=0.735
.nodeset v(xp_bal0.kdn_s)=0 v(xp_bal0.kdn_l0)=0 v(xp_bal0.kdn_l1)=0 v(xp_bal0.kdn_l2)=0 v(xp_bal0.kdn_l3)=0 v(xp_bal0.kdn_l4)=0 v(xp_bal0.kdn_h0)=0 v(xp_bal0.kdn_h1)=0 v(xp_bal0.kdn_h2)=0 v(xp_bal0.kdn_h3)=0 v(xp_bal0.kdn_h4)=0 v(xp_bal0.kdn_h0m)=0 v(xp_bal0.kdn_h1m)=0 v(xp_bal0.kdn_h2m)=0 v(xp_bal0.kdn_h3m)=0 v(xp_bal0.kdn_h4m)=0
.nodeset v(xp_balp1.sdn_s)=0.735 v(xp_balp1.sdn_l0)=0.735 v(xp_balp1.sdn_l1)=0.735 v(xp_balp1.sdn_l2)=0.735 v(xp_balp1.sdn_l3)=0.735 v(xp_balp1.sdn_l4)=0.735 v(xp_balp1.sdn_h0)=0.735 v(xp_balp1.sdn_h1)=0.735 v(xp_balp1.sdn_h2)=0.735 v(xp_balp1.sdn_h3)=0.735 v(xp_balp1.sdn_h4)=0.735 v(xp_balp1.sdn_h0m)=0.735 v(xp_balp1.sdn_h1m)=0.735 v(xp_balp1.sdn_h2m)=0.735 v(xp_balp1.sdn_h3m)=0.735 v(xp_balp1.sdn_h4m)=0.735
.nodeset v(xp_balp1.kdn_s)=0 v(xp_balp1.kdn_l0)=0 v(xp_balp1.kdn_l1)=0 v(xp_balp1.kdn_l2)=0 v(xp_balp1.kdn_l3)=0 v(xp_balp1.kdn_l4)=0 v(xp_balp1.kdn_h0)=0 v(xp_balp1.kdn_h1)=0 v(xp_balp1.kdn_h2)=0 v(xp_balp1.kdn_h3)=0 v(xp_balp1.kdn_h4)=0 v(xp_balp1.kdn_h0m)=0 v(xp_balp1.kdn_h1m)=0 v(xp_balp1.kdn_h2m)=0 v(xp_balp1.kdn_h3m)=0 v(xp_balp1.kdn_h4m)=0
.nodeset v(xp_balp2.sdn_s)=0.735 v(xp_balp2.sdn_l0)=0.735 v(xp_balp2.sdn_l1)=0.735 v(xp_balp2.sdn_l2)=0.735 v(xp_balp2.sdn_l3)=0.735 v(xp_balp2.sdn_l4)=0.735 v(xp_balp2.sdn_h0)=0.735 v(xp_balp2.sdn_h1)=0.735 v(xp_balp2.sdn_h2)=0.735 v(xp_balp2.sdn_h3)=0.735 v(xp_balp2.sdn_h4)=0.735 v(xp_balp2.sdn_h0m)=0.735 v(xp_balp2.sdn_h1m)=0.735 v(xp_balp2.sdn_h2m)=0.735 v(xp_balp2.sdn_h3m)=0.735 v(xp_balp2.sdn_h4m)=0.735
.nodeset v(xp_balp2.kdn_s)=0 v(xp_balp2.kdn_l0)=0 v(xp_balp2.kdn_l1)=0 v(xp_balp2.kdn_l2)=0 v(xp_balp2.kdn_l3)=0 v(xp_balp2.kdn_l4)=0 v(xp_balp2.kdn_h0)=0 v(xp_balp2.kdn_h1)=0 v(xp_balp2.kdn_h2)=0 v(xp_balp2.kdn_h3)=0 v(xp_balp2.kdn_h4)=0 v(xp_balp2.kdn_h0m)=0 v(xp_balp2.kdn_h1m)=0 v(xp_balp2.kdn_h2m)=0 v(xp_balp2.kdn_h3m)=0 v(xp_balp2.kdn_h4m)=0
.nodeset v(xp_balp3.sdn_s)=0.735 v(xp_balp3.sdn_l0)=0.735 v(xp_balp3.sdn_l1)=0.735 v(xp_balp3.sdn_l2)=0.735 v(xp_balp3.sdn_l3)=0.735 v(xp_balp3.sdn_l4)=0.735 v(xp_balp3.sdn_h0)=0.735 v(xp_balp3.sdn_h1)=0.735 v(xp_balp3.sdn_h2)=0.735 v(xp_balp3.sdn_h3)=0.735 v(xp_balp3.sdn_h4)=0.735 v(xp_balp3.sdn_h0m)=0.735 v(xp_balp3.sdn_h1m)=0.735 v(xp_balp3.sdn_h2m)=0.735 v(xp_balp3.sdn_h3m)=0.735 v(xp_balp3.sdn_h4m)=0.735
.nodeset v(xp_balp3.kdn_s)=0 v(xp_balp3.kdn_l0)=0 v(xp_balp3.kdn_l1)=0 v(xp_balp3.kdn_l2)=0 v(xp_balp3.kdn_l3)=0 v(xp_balp3.kdn_l4)=0 v(xp_balp3.kdn_h0)=0 v(xp_balp3.kdn_h1)=0 v(xp_balp3.kdn_h2)=0 v(xp_balp3.kdn_h3)=0 v(xp_balp3.kdn_h4)=0 v(xp_balp3.kdn_h0m)=0 v(xp_balp3.kdn_h1m)=0 v(xp_balp3.kdn_h2m)=0 v(xp_balp3.kdn_h3m)=0 v(xp_balp3.kdn_h4m)=0
.nodeset v(xp_balp15.sdn_s)=0.735 v(xp_balp15.sdn_l0)=0.735 v(xp_balp15.sdn_l1)=0.735 v(xp_balp15.sdn_l2)=0.735 v(xp_balp15.sdn_l3)=0.735 v(xp_balp15.sdn_l4)=0.735 v(xp_balp15.sdn_h0)=0.735 v(xp_balp15.sdn_h1)=0.735 v(xp_balp15.sdn_h2)=0.735 v(xp_balp15.sdn_h3)=0.735 v(xp_balp15.sdn_h4)=0.735 v(xp_balp15.sdn_h0m)=0.735 v(xp_balp15.sdn_h1m)=0.735 v(xp_balp15.sdn_h2m)=0.735 v(xp_balp15.sdn_h3m)=0.735 v(xp_balp15.sdn_h4m)=0.735
.nodeset v(xp_balp15.kdn_s)=0 v(xp_balp15.kdn_l0)=0 v(xp_balp15.kdn_l1)=0 v(xp_balp15.kdn_l2)=0 v(xp_balp15.kdn_l3)=0 v(xp_balp15.kdn_l4)=0 v(xp_balp15.kdn_h0)=0 v(xp_balp15.kdn_h1)=0 v(xp_balp15.kdn_h2)=0 v(xp_balp15.kdn_h3)=0 v(xp_balp15.kdn_h4)=0 v(xp_balp15.kdn_h0m)=0 v(xp_balp15.kdn_h1m)=0 v(xp_balp15.kdn_h2m)=0 v(xp_balp15.kdn_h3m)=0 v(xp_balp15.kdn_h4m)=0
.nodeset v(xp_balp31.sdn_s)=0.735 v(xp_balp31.sdn_l0)=0.735 v(xp_balp31.sdn_l1)=0.735 v(xp_balp31.sdn_l2)=0.735 v(xp_balp31.sdn_l3)=0.735 v(xp_balp31.sdn_l4)=0.735 v(xp_balp31.sdn_h0)=0.735 v(xp_balp31.sdn_h1)=0.735 v(xp_balp31.sdn_h2)=0.735 v(xp_balp31.sdn_h3)=0.735 v(xp_balp31.sdn_h4)=0.735 v(xp_balp31.sdn_h0m)=0.735 v(xp_balp31.sdn_h1m)=0.735 v(xp_balp31.sdn_h2m)=0.735 v(xp_balp31.sdn_h3m)=0.735 v(xp_balp31.sdn_h4m)=0.735
.nodeset v(xp_balp31.kdn_s)=0 v(xp_balp31.kdn_l0)=0 v(xp_balp31.kdn_l1)=0 v(xp_balp31.kdn_l2)=0 v(xp_balp31.kdn_l3)=0 v(xp_balp31.kdn_l4)=0 v(xp_balp31.kdn_h0)=0 v(xp_balp31.kdn_h1)=0 v(xp_balp31.kdn_h2)=0 v(xp_balp31.kdn_h3)=0 v(xp_balp31.kdn_h4)=0 v(xp_balp31.kdn_h0m)=0 v(xp_balp31.kdn_h1m)=0 v(xp_balp31.kdn_h2m)=0 v(xp_balp31.kdn_h3m)=0 v(xp_balp31.kdn_h4m)=0
.nodeset v(xp_hip.sdn_s)=0.735 v(xp_hip.sdn_l0)=0.735 v(xp_hip.sdn_l1)=0.735 v(xp_hip.sdn_l2)=0.735 v(xp_hip.sdn_l3)=0.735 v(xp_hip.sdn_l4)=0.735 v(xp_hip.sdn_h0)=0.735 v(xp_hip.sdn_h1)=0.735 v(xp_hip.sdn_h2)=0.735 v(xp_hip.sdn_h3)=0.735 v(xp_hip.sdn_h4)=0.735 v(xp_hip.sdn_h0m)=0.735 v(xp_hip.sdn_h1m)=0.735 v(xp_hip.sdn_h2m)=0.735 v(xp_hip.sdn_h3m)=0.735 v(xp_hip.sdn_h4m)=0.735
.nodeset v(xp_hip.kdn_s)=0 v(xp_hip.kdn_l0)=0 v(xp_hip.kdn_l1)=0 v(xp_hip.kdn_l2)=0 v(xp_hip.kdn_l3)=0 v(xp_hip.kdn_l4)=0 v(xp_hip.kdn_h0)=0 v(xp_hip.kdn_h1)=0 v(xp_hip.kdn_h2)=0 v(xp_hip.kdn_h3)=0 v(xp_hip.kdn_h4)=0 v(xp_hip.kdn_h0m)=0 v(xp_hip.kdn_h1m)=0 v(xp_hip.kdn_h2m)=0 v(xp_hip.kdn_h3m)=0 v(xp_hip.kdn_h4m)=0
.nodeset v(xp_hin.sdn_s)=0.735 v(xp_hin.sdn_l0)=0.735 v(xp_hin.sdn_l1)=0.735 v(xp_hin.sdn_l2)=0.735 v(xp_hin.sdn_l3)=0.735 v(xp_hin.sdn_l4)=0.735 v(xp_hin.sdn_h0)=0.735 v(xp_hin.sdn_h1)=0.735 v(xp_hin.sdn_h2)=0.735 v(xp_hin.sdn_h3)=0.735 v(xp_hin.sdn_h4)=0.735 v(xp_hin.sdn_h0m)=0.735 v(xp_hin.sdn_h1m)=0.735 v(xp_hin.sdn_h2m)=0.735 v(xp_hin.sdn_h3m)=0.735 v(xp_hin.sdn_h4m)=0.735
.nodeset v(xp_hin.kdn_s)=0 v(xp_hin.kdn_l0)=0 v(xp_hin.kdn_l1)=0 v(xp_hin.kdn_l2)=0 v(xp_hin.kdn_l3)=0 v(xp_hin.kdn_l4)=0 v(xp_hin.kdn_h0)=0 v(xp_hin.kdn_h1)=0 v(xp_hin.kdn_h2)=0 v(xp_hin.kdn_h3)=0 v(xp_hin.kdn_h4)=0 v(xp_hin.kdn_h0m)=0 v(xp_hin.kdn_h1m)=0 v(xp_hin.kdn_h2m)=0 v(xp_hin.kdn_h3m)=0 v(xp_hin.kdn_h4m)=0

.tran 1p {te1+50p}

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
.meas tran a0_t0 find v(a_t0) at={ts}
.meas tran a1_t0 find v(a_t0) at={te1}
.meas tran b0_t0 find v(b_t0) at={ts}
.meas tran b1_t0 find v(b_t0) at={te1}
.meas tran a0_t15 find v(a_t15) at={ts}
.meas tran a1_t15 find v(a_t15) at={te1}
.meas tran b0_t15 find v(b_t15) at={ts}
.meas tran b1_t15 find v(b_t15) at={te1}
.meas tran a0_cal15 find v(a_cal15) at={ts}
.meas tran a1_cal15 find v(a_cal15) at={te1}
.meas tran b0_cal15 find v(b_cal15) at={ts}
.meas tran b1_cal15 find v(b_cal15) at={te1}
.meas tran a0_hip find v(a_hip) at={ts}
.meas tran a1_hip find v(a_hip) at={te1}
.meas tran b0_hip find v(b_hip) at={ts}
.meas tran b1_hip find v(b_hip) at={te1}
.meas tran a0_hin find v(a_hin) at={ts}
.meas tran a1_hin find v(a_hin) at={te1}
.meas tran b0_hin find v(b_hin) at={ts}
.meas tran b1_hin find v(b_hin) at={te1}

* change per update and per ps of net width
.meas tran vca_pos_mv_ps param='(a1_pos-a0_pos)/4*1e3/net_pos_ps'
.meas tran vcb_pos_mv_ps param='(b1_pos-b0_pos)/4*1e3/net_pos_ps'
.meas tran vca_neg_mv_ps param='(a1_neg-a0_neg)/4*1e3/net_neg_ps'
.meas tran vcb_neg_mv_ps param='(b1_neg-b0_neg)/4*1e3/net_neg_ps'
.meas tran vca_gain_mv_ps param='((a1_pos-a0_pos)-(a1_neg-a0_neg))/4*1e3/(net_pos_ps-net_neg_ps)'
.meas tran vcb_gain_mv_ps param='((b1_pos-b0_pos)-(b1_neg-b0_neg))/4*1e3/(net_pos_ps-net_neg_ps)'
* the bench has no mismatch, so the pump is symmetric, and VCB at vmid - 120 mV in cases hip and hin
* stands for VCA there too
.meas tran vca_gain_high_mv_ps param='((a1_hip-a0_hip)-(a1_hin-a0_hin))/4*1e3/(net_pos_ps-net_neg_ps)'
.meas tran vcb_gain_low_mv_ps param='((b1_hip-b0_hip)-(b1_hin-b0_hin))/4*1e3/(net_pos_ps-net_neg_ps)'
.meas tran gain_low_dev_pct param='(vcb_gain_low_mv_ps/vcb_gain_mv_ps-1)*100'
.meas tran gain_high_dev_pct param='(vca_gain_high_mv_ps/vca_gain_mv_ps-1)*100'

* offset in ps of net width, from the mirrored pairs of cases, whose net widths cancel
.meas tran diff_gain_mv_ps param='vcb_gain_mv_ps-vca_gain_mv_ps'
.meas tran offset_ps param='(((b1_pos-b0_pos)-(a1_pos-a0_pos))+((b1_neg-b0_neg)-(a1_neg-a0_neg)))/8*1e3/diff_gain_mv_ps'
.meas tran offset_high_ps param='(((b1_hip-b0_hip)-(a1_hip-a0_hip))+((b1_hin-b0_hin)-(a1_hin-a0_hin)))/8*1e3/diff_gain_mv_ps'

* trim and calibration ratios against code 4, net +10 ps
* the law is (4 + trim) / 8, so 0.5 at code 0 and 2.375 at code 15, and the capacitance that cal adds
* leaves one eighth of the gain at code 15 as well (bench pumpcal takes it at code 4)
.meas tran trim0_ratio param='((b1_t0-b0_t0)-(a1_t0-a0_t0))/((b1_pos-b0_pos)-(a1_pos-a0_pos))'
.meas tran trim15_ratio param='((b1_t15-b0_t15)-(a1_t15-a0_t15))/((b1_pos-b0_pos)-(a1_pos-a0_pos))'
.meas tran cal15_ratio param='((b1_cal15-b0_cal15)-(a1_cal15-a0_cal15))/((b1_t15-b0_t15)-(a1_t15-a0_t15))'
.meas tran trim0_error_pct param='(trim0_ratio/0.5-1)*100'
.meas tran trim15_error_pct param='(trim15_ratio/2.375-1)*100'
.meas tran cal15_error_pct param='(cal15_ratio*8-1)*100'

* DN charge at each balance code against code 0, from the differential change
.meas tran a0_balm16 find v(a_balm16) at={ts}
.meas tran a1_balm16 find v(a_balm16) at={te1}
.meas tran b0_balm16 find v(b_balm16) at={ts}
.meas tran b1_balm16 find v(b_balm16) at={te1}
.meas tran a0_balm32 find v(a_balm32) at={ts}
.meas tran a1_balm32 find v(a_balm32) at={te1}
.meas tran b0_balm32 find v(b_balm32) at={ts}
.meas tran b1_balm32 find v(b_balm32) at={te1}
.meas tran a0_balm4 find v(a_balm4) at={ts}
.meas tran a1_balm4 find v(a_balm4) at={te1}
.meas tran b0_balm4 find v(b_balm4) at={ts}
.meas tran b1_balm4 find v(b_balm4) at={te1}
.meas tran a0_balm3 find v(a_balm3) at={ts}
.meas tran a1_balm3 find v(a_balm3) at={te1}
.meas tran b0_balm3 find v(b_balm3) at={ts}
.meas tran b1_balm3 find v(b_balm3) at={te1}
.meas tran a0_balm2 find v(a_balm2) at={ts}
.meas tran a1_balm2 find v(a_balm2) at={te1}
.meas tran b0_balm2 find v(b_balm2) at={ts}
.meas tran b1_balm2 find v(b_balm2) at={te1}
.meas tran a0_balm1 find v(a_balm1) at={ts}
.meas tran a1_balm1 find v(a_balm1) at={te1}
.meas tran b0_balm1 find v(b_balm1) at={ts}
.meas tran b1_balm1 find v(b_balm1) at={te1}
.meas tran a0_bal0 find v(a_bal0) at={ts}
.meas tran a1_bal0 find v(a_bal0) at={te1}
.meas tran b0_bal0 find v(b_bal0) at={ts}
.meas tran b1_bal0 find v(b_bal0) at={te1}
.meas tran a0_balp1 find v(a_balp1) at={ts}
.meas tran a1_balp1 find v(a_balp1) at={te1}
.meas tran b0_balp1 find v(b_balp1) at={ts}
.meas tran b1_balp1 find v(b_balp1) at={te1}
.meas tran a0_balp2 find v(a_balp2) at={ts}
.meas tran a1_balp2 find v(a_balp2) at={te1}
.meas tran b0_balp2 find v(b_balp2) at={ts}
.meas tran b1_balp2 find v(b_balp2) at={te1}
.meas tran a0_balp3 find v(a_balp3) at={ts}
.meas tran a1_balp3 find v(a_balp3) at={te1}
.meas tran b0_balp3 find v(b_balp3) at={ts}
.meas tran b1_balp3 find v(b_balp3) at={te1}
.meas tran a0_balp15 find v(a_balp15) at={ts}
.meas tran a1_balp15 find v(a_balp15) at={te1}
.meas tran b0_balp15 find v(b_balp15) at={ts}
.meas tran b1_balp15 find v(b_balp15) at={te1}
.meas tran a0_balp31 find v(a_balp31) at={ts}
.meas tran a1_balp31 find v(a_balp31) at={te1}
.meas tran b0_balp31 find v(b_balp31) at={ts}
.meas tran b1_balp31 find v(b_balp31) at={te1}
.meas tran balm32_ratio param='((a1_balm32-a0_balm32)-(b1_balm32-b0_balm32))/((a1_bal0-a0_bal0)-(b1_bal0-b0_bal0))'
.meas tran balm16_ratio param='((a1_balm16-a0_balm16)-(b1_balm16-b0_balm16))/((a1_bal0-a0_bal0)-(b1_bal0-b0_bal0))'
.meas tran balm4_ratio param='((a1_balm4-a0_balm4)-(b1_balm4-b0_balm4))/((a1_bal0-a0_bal0)-(b1_bal0-b0_bal0))'
.meas tran balm3_ratio param='((a1_balm3-a0_balm3)-(b1_balm3-b0_balm3))/((a1_bal0-a0_bal0)-(b1_bal0-b0_bal0))'
.meas tran balm2_ratio param='((a1_balm2-a0_balm2)-(b1_balm2-b0_balm2))/((a1_bal0-a0_bal0)-(b1_bal0-b0_bal0))'
.meas tran balm1_ratio param='((a1_balm1-a0_balm1)-(b1_balm1-b0_balm1))/((a1_bal0-a0_bal0)-(b1_bal0-b0_bal0))'
.meas tran balp1_ratio param='((a1_balp1-a0_balp1)-(b1_balp1-b0_balp1))/((a1_bal0-a0_bal0)-(b1_bal0-b0_bal0))'
.meas tran balp2_ratio param='((a1_balp2-a0_balp2)-(b1_balp2-b0_balp2))/((a1_bal0-a0_bal0)-(b1_bal0-b0_bal0))'
.meas tran balp3_ratio param='((a1_balp3-a0_balp3)-(b1_balp3-b0_balp3))/((a1_bal0-a0_bal0)-(b1_bal0-b0_bal0))'
.meas tran balp15_ratio param='((a1_balp15-a0_balp15)-(b1_balp15-b0_balp15))/((a1_bal0-a0_bal0)-(b1_bal0-b0_bal0))'
.meas tran balp31_ratio param='((a1_balp31-a0_balp31)-(b1_balp31-b0_balp31))/((a1_bal0-a0_bal0)-(b1_bal0-b0_bal0))'
* the step is taken over the middle half of the code, the range at its ends
.meas tran balance_step param='(balp15_ratio-balm16_ratio)/31'
.meas tran balance_step_whole param='(balp31_ratio-balm32_ratio)/63'
.meas tran balance_range param='min(1-balm32_ratio,balp31_ratio-1)'
* The codes are sign and magnitude inside the pump, so no step near code 0 should swap legs. The
* largest step between adjacent codes from -4 to +3 against their mean shows a decoding slip.
.meas tran balance_near_step param='(balp3_ratio-balm4_ratio)/7'
.meas tran balance_near_worst param='max(max(max(max(max(max(abs(balm3_ratio-balm4_ratio),abs(balm2_ratio-balm3_ratio)),abs(balm1_ratio-balm2_ratio)),abs(1-balm1_ratio)),abs(balp1_ratio-1)),abs(balp2_ratio-balp1_ratio)),abs(balp3_ratio-balp2_ratio))/balance_near_step'

* droop with pump_en low, and the preset from the window's edges
.meas tran ah0 find v(a_hold) at={ts}
.meas tran ah1 find v(a_hold) at={te1}
.meas tran bh0 find v(b_hold) at={ts}
.meas tran bh1 find v(b_hold) at={te1}
.meas tran droop_vca_mv_ns param='(ah1-ah0)*1e3/((te1-ts)*1e9)'
.meas tran droop_vcb_mv_ns param='(bh1-bh0)*1e3/((te1-ts)*1e9)'
.meas tran ap find v(a_pre) at=1.1n
.meas tran bp find v(b_pre) at=1.1n
.meas tran vmid_pre find v(vm_pre) at=1.1n
.meas tran preset_error_mv param='max(abs(ap-vmid_pre),abs(bp-vmid_pre))*1e3'

* reference current of the nominal case
.meas tran iref_ua find par('i(vir_pos)*1e6') at={ts}

* supply of the nominal case, whole cycles
.meas tran ipos avg i(vpos) from={ts} to={te1}
.meas tran power_uw param='-ipos*vdd*1e6'

.elseif (settled == 1)

* settled common mode
* Equal 35 ps pulses every cycle, as the sensor gives them at lock, and UP or DN 10 ps wider.
* A net pulse every cycle would rail VCA and VCB, so a resistor between them carries the net
* charge back. It moves charge from one node to the other and none into the common mode, as the
* loop's own feedback does, and it holds the net cases about 50 mV either side of vmid. The lock
* case starts 20 mV above vmid, and its decay gives the loop's time constant.
.param tcm=36n twin=1n tenv=4n tspan=14n
Vw35 sw35 0 pulse(0 {vdd} {tend-35p-tedge/2} {tedge} {tedge} {35p-tedge+0.01p} {tper})
Vw45 sw45 0 pulse(0 {vdd} {tend-45p-tedge/2} {tedge} {tedge} {45p-tedge+0.01p} {tper})

* case lock
Xu_lock sw35 up_lock vdrv edge
Xd_lock sw35 dn_lock vdrv edge
Xb_lock vdd nbm_lock nbb_lock ir_lock vm_lock vh_lock vl_lock vdd 0 replica_bias
Xp_lock up_lock dn_lock a_lock b_lock lo lo hi lo lo lo lo lo lo lo lo hi lo vm_lock ir_lock vdd 0 charge_pump
Rl_lock a_lock b_lock {300k*res_scale}

* case up
Xu_up sw45 up_up vdrv edge
Xd_up sw35 dn_up vdrv edge
Xb_up vdd nbm_up nbb_up ir_up vm_up vh_up vl_up vdd 0 replica_bias
Xp_up up_up dn_up a_up b_up lo lo hi lo lo lo lo lo lo lo lo hi lo vm_up ir_up vdd 0 charge_pump
Rl_up a_up b_up {300k*res_scale}

* case down
Xu_down sw35 up_down vdrv edge
Xd_down sw45 dn_down vdrv edge
Xb_down vdd nbm_down nbb_down ir_down vm_down vh_down vl_down vdd 0 replica_bias
Xp_down up_down dn_down a_down b_down lo lo hi lo lo lo lo lo lo lo lo hi lo vm_down ir_down vdd 0 charge_pump
Rl_down a_down b_down {300k*res_scale}

.ic v(a_lock)={vmid+20m} v(b_lock)={vmid+20m} v(a_up)={vmid-50m} v(b_up)={vmid+50m} v(a_down)={vmid+50m} v(b_down)={vmid-50m}

* The settled cases average over whole cycles, so they take steps of up to 2 ps: at tt the common
* mode of each case came within 0.2 mV of that at 1 ps and the time constant within 0.3 %, in two
* thirds of the time.
.tran 2p {tcm} 0 2p

* whole cycles over the last nanosecond of every case
.meas tran cm_lock_mv avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tcm-twin} to={tcm}
.meas tran cm_up_mv avg par('((v(a_up)+v(b_up))/2-v(vm_up))*1e3') from={tcm-twin} to={tcm}
.meas tran cm_down_mv avg par('((v(a_down)+v(b_down))/2-v(vm_down))*1e3') from={tcm-twin} to={tcm}
.meas tran up_vca_mv avg par('(v(a_up)-v(vm_up))*1e3') from={tcm-twin} to={tcm}
.meas tran up_vcb_mv avg par('(v(b_up)-v(vm_up))*1e3') from={tcm-twin} to={tcm}
.meas tran down_vca_mv avg par('(v(a_down)-v(vm_down))*1e3') from={tcm-twin} to={tcm}
.meas tran down_vcb_mv avg par('(v(b_down)-v(vm_down))*1e3') from={tcm-twin} to={tcm}

* The loop rings, so its time constant is taken from the envelope of the lock case: the largest
* deviation from the settled value of whole-cycle averages every 2 ns, over 4 to 16 ns and 14 ns later.
* A span that has not fallen gives a time constant of 10^6 ns, which fails the settling row.
.meas tran cm_env0 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv-tper} to={tenv}
.meas tran cm_env1 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv+2e-9-tper} to={tenv+2e-9}
.meas tran cm_env2 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv+4e-9-tper} to={tenv+4e-9}
.meas tran cm_env3 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv+6e-9-tper} to={tenv+6e-9}
.meas tran cm_env4 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv+8e-9-tper} to={tenv+8e-9}
.meas tran cm_env5 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv+10e-9-tper} to={tenv+10e-9}
.meas tran cm_env6 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv+12e-9-tper} to={tenv+12e-9}
.meas tran cm_env7 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv+14e-9-tper} to={tenv+14e-9}
.meas tran cm_env8 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv+16e-9-tper} to={tenv+16e-9}
.meas tran cm_env9 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv+18e-9-tper} to={tenv+18e-9}
.meas tran cm_env10 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv+20e-9-tper} to={tenv+20e-9}
.meas tran cm_env11 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv+22e-9-tper} to={tenv+22e-9}
.meas tran cm_env12 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv+24e-9-tper} to={tenv+24e-9}
.meas tran cm_env13 avg par('((v(a_lock)+v(b_lock))/2-v(vm_lock))*1e3') from={tenv+26e-9-tper} to={tenv+26e-9}
.meas tran cm_env_first param='max(max(max(max(max(max(abs(cm_env0-cm_lock_mv),abs(cm_env1-cm_lock_mv)),abs(cm_env2-cm_lock_mv)),abs(cm_env3-cm_lock_mv)),abs(cm_env4-cm_lock_mv)),abs(cm_env5-cm_lock_mv)),abs(cm_env6-cm_lock_mv))'
.meas tran cm_env_second param='max(max(max(max(max(max(abs(cm_env7-cm_lock_mv),abs(cm_env8-cm_lock_mv)),abs(cm_env9-cm_lock_mv)),abs(cm_env10-cm_lock_mv)),abs(cm_env11-cm_lock_mv)),abs(cm_env12-cm_lock_mv)),abs(cm_env13-cm_lock_mv))'
.meas tran cm_tau_ns param='tspan*1e9/log(max(cm_env_first/max(cm_env_second,1e-9),1.000001))'
.meas tran cm_settled_taus param='(tcm-twin)*1e9/cm_tau_ns'
.meas tran cm_settled_mv param='abs(cm_lock_mv) >= max(abs(cm_up_mv),abs(cm_down_mv)) ? cm_lock_mv : (abs(cm_up_mv) >= abs(cm_down_mv) ? cm_up_mv : cm_down_mv)'

.elseif (settled == 2)

* settled common mode with cal set
* The added capacitance makes the common-mode loop eight times slower, so from vmid it would take
* about 300 ns to settle. Its settling point does not depend on the capacitance, so the case starts
* at the full pump's settled common mode at lock (cm_start) and its drift shows whether it stays.
.param tcal=16n tcal_win=1n
Vw35c sw35 0 pulse(0 {vdd} {tend-35p-tedge/2} {tedge} {tedge} {35p-tedge+0.01p} {tper})

Xu_lcal sw35 up_lcal vdrv edge
Xd_lcal sw35 dn_lcal vdrv edge
Xb_lcal vdd nbm_lcal nbb_lcal ir_lcal vm_lcal vh_lcal vl_lcal vdd 0 replica_bias
Xp_lcal up_lcal dn_lcal a_lcal b_lcal lo lo hi lo lo lo lo lo lo lo hi hi lo vm_lcal ir_lcal vdd 0 charge_pump
Xla_lcal a_lcal vl_lcal vdd vc_load
Xlb_lcal b_lcal vl_lcal vdd vc_load
Rl_lcal a_lcal b_lcal {300k*res_scale}

.ic v(a_lcal)={vmid+cm_start} v(b_lcal)={vmid+cm_start}

* steps of up to 2 ps, as in the settled cases: 0.1 mV from the common mode at 1 ps at tt
.tran 2p {tcal} 0 2p

.meas tran cm_cal_start_mv avg par('((v(a_lcal)+v(b_lcal))/2-v(vm_lcal))*1e3') from={tcal/2-tcal_win} to={tcal/2}
.meas tran cm_settled_cal_mv avg par('((v(a_lcal)+v(b_lcal))/2-v(vm_lcal))*1e3') from={tcal-tcal_win} to={tcal}
.meas tran cm_cal_drift_mv_ns param='(cm_settled_cal_mv-cm_cal_start_mv)/(tcal/2*1e9)'

.else

* held DN current at every balance code
* One pump with DN held on and VCA and VCB held at vmid, one operating point a code, stepped from
* the control section below. Each code of the transient cases costs a pump, so only the held
* currents cover the whole code.
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Xb_held vdd nbm_held nbb_held ir_held vm_held vh_held vl_held vdd 0 replica_bias
Xp_held lo hi a_held b_held lo lo hi lo c0 c1 c2 c3 c4 c5 lo hi lo vm_held ir_held vdd 0 charge_pump
Ehold_a hold_a 0 vm_held 0 1
Vhold_a hold_a a_held 0
Ehold_b hold_b 0 vm_held 0 1
Vhold_b hold_b b_held 0

.endif

.control
set num_threads=1
run
alterparam settled=1
reset
run
* the lock case's window of cm_lock_mv, tcm - twin to tcm, gives the cal case its start
let cm_lock_wave = (v(a_lock)+v(b_lock))/2-v(vm_lock)
meas tran cm_lock_start avg cm_lock_wave from=35n to=36n
alterparam settled=2
alterparam cm_start=$&cm_lock_start
reset
run
* held DN current, the mean of source and sink, from code -32 to +31
alterparam settled=3
reset
* the vectors live in the constant plot, which destroy all keeps
destroy all
let held = vector(64)
let k = 0
while k < 64
  let bits = k + 32 - 64*(k gt 31)
  let level0 = vdd_level*(bits - 2*floor(bits/2))
  let level1 = vdd_level*(floor(bits/2) - 2*floor(bits/4))
  let level2 = vdd_level*(floor(bits/4) - 2*floor(bits/8))
  let level3 = vdd_level*(floor(bits/8) - 2*floor(bits/16))
  let level4 = vdd_level*(floor(bits/16) - 2*floor(bits/32))
  let level5 = vdd_level*floor(bits/32)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  alter vc5 dc = $&level5
  op
  let held[k] = (i(vhold_b) - i(vhold_a))/2
  destroy all
  let k = k + 1
end
* adjacent steps against the mean step, and the ends against code 0
let held_steps = held[1,63] - held[0,62]
let held_mean_step = (held[63] - held[0])/63
let held_step_min = vecmin(held_steps)/held_mean_step
let held_step_max = vecmax(held_steps)/held_mean_step
let held_m32 = held[0]/held[32]
let held_p31 = held[63]/held[32]
echo "balance_held_step_min = $&held_step_min"
echo "balance_held_step_max = $&held_step_max"
echo "balance_held_m32_ratio = $&held_m32"
echo "balance_held_p31_ratio = $&held_p31"
* batch mode would run the last circuit once more after the control section
quit
.endc

.end
