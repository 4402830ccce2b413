* charge pump testbench: the gain that cal leaves

* at tt plain Newton iterations did not find the dc point of these pumps with their own bias, and
* ngspice went on to gmin stepping after them, so the deck starts with gmin stepping (noopiter)
.option method=trap noopiter
* every case has its own replica bias for iref and vmid, and vmid here only places the initial conditions
.param vmid={0.576*vdd} tper=250p tedge=20p tend=150p
.param ts=0.3n te1=1.3n

* supplies and static levels
Vdd vdd 0 {vdd}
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

* pulse pairs end together, as after the detector's reset
Vw20 sw20 0 pulse(0 {vdd} {tend-20p-tedge/2} {tedge} {tedge} {20p-tedge+0.01p} {tper})
Vw30 sw30 0 pulse(0 {vdd} {tend-30p-tedge/2} {tedge} {tedge} {30p-tedge+0.01p} {tper})

* case pos, unloaded as in bench pump
Xu_pos sw30 up_pos vdrv edge
Xd_pos sw20 dn_pos vdrv edge
Xb_pos vdd nbm_pos nbb_pos ir_pos vm_pos vh_pos vl_pos vdd 0 replica_bias
Xp_pos up_pos dn_pos a_pos b_pos lo lo hi lo lo lo lo lo lo lo lo hi lo vm_pos ir_pos vdd 0 charge_pump

* cal against its loaded twin of case pos, both with the loop's loads on VCA and VCB, since the gain
* with cal set is that of eight times the capacitance the nodes carry in the loop
Xu_posl sw30 up_posl vdrv edge
Xd_posl sw20 dn_posl vdrv edge
Xb_posl vdd nbm_posl nbb_posl ir_posl vm_posl vh_posl vl_posl vdd 0 replica_bias
Xp_posl up_posl dn_posl a_posl b_posl lo lo hi lo lo lo lo lo lo lo lo hi lo vm_posl ir_posl vdd 0 charge_pump
Xla_posl a_posl vl_posl vdd vc_load
Xlb_posl b_posl vl_posl vdd vc_load

Xu_cal sw30 up_cal vdrv edge
Xd_cal sw20 dn_cal vdrv edge
Xb_cal vdd nbm_cal nbb_cal ir_cal vm_cal vh_cal vl_cal vdd 0 replica_bias
Xp_cal up_cal dn_cal a_cal b_cal lo lo hi lo lo lo lo lo lo lo hi hi lo vm_cal ir_cal vdd 0 charge_pump
Xla_cal a_cal vl_cal vdd vc_load
Xlb_cal b_cal vl_cal vdd vc_load

.ic v(a_pos)={vmid} v(b_pos)={vmid} v(a_posl)={vmid} v(b_posl)={vmid} v(a_cal)={vmid} v(b_cal)={vmid}

.tran 1p {te1+50p}

* control voltages four updates apart
.meas tran a0_pos find v(a_pos) at={ts}
.meas tran a1_pos find v(a_pos) at={te1}
.meas tran b0_pos find v(b_pos) at={ts}
.meas tran b1_pos find v(b_pos) at={te1}
.meas tran a0_posl find v(a_posl) at={ts}
.meas tran a1_posl find v(a_posl) at={te1}
.meas tran b0_posl find v(b_posl) at={ts}
.meas tran b1_posl find v(b_posl) at={te1}
.meas tran a0_cal find v(a_cal) at={ts}
.meas tran a1_cal find v(a_cal) at={te1}
.meas tran b0_cal find v(b_cal) at={ts}
.meas tran b1_cal find v(b_cal) at={te1}

* the capacitance that cal adds leaves one eighth of the gain
.meas tran cal_ratio param='((b1_cal-b0_cal)-(a1_cal-a0_cal))/((b1_posl-b0_posl)-(a1_posl-a0_posl))'
.meas tran cal_error_pct param='(cal_ratio*8-1)*100'
.meas tran loaded_gain_ratio param='((b1_posl-b0_posl)-(a1_posl-a0_posl))/((b1_pos-b0_pos)-(a1_pos-a0_pos))'

.end
