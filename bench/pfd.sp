skew sensor: net and minimum pulse, lead and outside against skew, clear released at eight phases

.option method=trap klu
.param tper=250p tedge=20p tda=60p
.param tw0={tda-110p} trel={tda+75p}

* uic: the operating point of this many sensors takes longer than the
* transient; every sensor starts from 0 V and settles before cycle 1

* supplies: sensors, the zero-skew sensor alone, leaf drivers, loads
Vsen vsen 0 {vdd}
Vsen0 vsen0 0 {vdd}
Vdrv vdrv 0 {vdd}
Vld vld 0 {vdd}
Vlow low 0 0

* leaves through 200 ohm and a kit inverter, pump gates of two INVx1 on up
* and dn, a flop input on lead and outside

* skew -20 ps
Vsa_m20 sa_m20 0 pulse(0 {vdd} {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_m20 sb_m20 0 pulse(0 {vdd} {tda+(-20)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_m20 sa_m20 ina_m20 {200*res_scale}
Rsb_m20 sb_m20 inb_m20 {200*res_scale}
Xda_m20 0 vdrv ina_m20 leafa_m20 INVx1_ASAP7_75t_R
Xdb_m20 0 vdrv inb_m20 leafb_m20 INVx1_ASAP7_75t_R
Cla_m20 leafa_m20 0 {c_leaf_wire*cap_scale}
Clb_m20 leafb_m20 0 {c_leaf_wire*cap_scale}
Xdut_m20 leafa_m20 leafb_m20 low low low up_m20 dn_m20 lead_m20 out_m20 vsen 0 skew_sensor
Xlup1_m20 0 vld up_m20 lup1_m20 INVx1_ASAP7_75t_R
Xlup2_m20 0 vld up_m20 lup2_m20 INVx1_ASAP7_75t_R
Cup_m20 up_m20 0 {c_local*cap_scale}
Xldn1_m20 0 vld dn_m20 ldn1_m20 INVx1_ASAP7_75t_R
Xldn2_m20 0 vld dn_m20 ldn2_m20 INVx1_ASAP7_75t_R
Cdn_m20 dn_m20 0 {c_local*cap_scale}
Clead_m20 lead_m20 0 {0.5f*cap_scale}
Cout_m20 out_m20 0 {0.5f*cap_scale}

* skew -6 ps
Vsa_m6 sa_m6 0 pulse(0 {vdd} {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_m6 sb_m6 0 pulse(0 {vdd} {tda+(-6)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_m6 sa_m6 ina_m6 {200*res_scale}
Rsb_m6 sb_m6 inb_m6 {200*res_scale}
Xda_m6 0 vdrv ina_m6 leafa_m6 INVx1_ASAP7_75t_R
Xdb_m6 0 vdrv inb_m6 leafb_m6 INVx1_ASAP7_75t_R
Cla_m6 leafa_m6 0 {c_leaf_wire*cap_scale}
Clb_m6 leafb_m6 0 {c_leaf_wire*cap_scale}
Xdut_m6 leafa_m6 leafb_m6 low low low up_m6 dn_m6 lead_m6 out_m6 vsen 0 skew_sensor
Xlup1_m6 0 vld up_m6 lup1_m6 INVx1_ASAP7_75t_R
Xlup2_m6 0 vld up_m6 lup2_m6 INVx1_ASAP7_75t_R
Cup_m6 up_m6 0 {c_local*cap_scale}
Xldn1_m6 0 vld dn_m6 ldn1_m6 INVx1_ASAP7_75t_R
Xldn2_m6 0 vld dn_m6 ldn2_m6 INVx1_ASAP7_75t_R
Cdn_m6 dn_m6 0 {c_local*cap_scale}
Clead_m6 lead_m6 0 {0.5f*cap_scale}
Cout_m6 out_m6 0 {0.5f*cap_scale}

* skew -2 ps
Vsa_m2 sa_m2 0 pulse(0 {vdd} {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_m2 sb_m2 0 pulse(0 {vdd} {tda+(-2)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_m2 sa_m2 ina_m2 {200*res_scale}
Rsb_m2 sb_m2 inb_m2 {200*res_scale}
Xda_m2 0 vdrv ina_m2 leafa_m2 INVx1_ASAP7_75t_R
Xdb_m2 0 vdrv inb_m2 leafb_m2 INVx1_ASAP7_75t_R
Cla_m2 leafa_m2 0 {c_leaf_wire*cap_scale}
Clb_m2 leafb_m2 0 {c_leaf_wire*cap_scale}
Xdut_m2 leafa_m2 leafb_m2 low low low up_m2 dn_m2 lead_m2 out_m2 vsen 0 skew_sensor
Xlup1_m2 0 vld up_m2 lup1_m2 INVx1_ASAP7_75t_R
Xlup2_m2 0 vld up_m2 lup2_m2 INVx1_ASAP7_75t_R
Cup_m2 up_m2 0 {c_local*cap_scale}
Xldn1_m2 0 vld dn_m2 ldn1_m2 INVx1_ASAP7_75t_R
Xldn2_m2 0 vld dn_m2 ldn2_m2 INVx1_ASAP7_75t_R
Cdn_m2 dn_m2 0 {c_local*cap_scale}
Clead_m2 lead_m2 0 {0.5f*cap_scale}
Cout_m2 out_m2 0 {0.5f*cap_scale}

* skew +0 ps
Vsa_p0 sa_p0 0 pulse(0 {vdd} {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_p0 sb_p0 0 pulse(0 {vdd} {tda+(0)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_p0 sa_p0 ina_p0 {200*res_scale}
Rsb_p0 sb_p0 inb_p0 {200*res_scale}
Xda_p0 0 vdrv ina_p0 leafa_p0 INVx1_ASAP7_75t_R
Xdb_p0 0 vdrv inb_p0 leafb_p0 INVx1_ASAP7_75t_R
Cla_p0 leafa_p0 0 {c_leaf_wire*cap_scale}
Clb_p0 leafb_p0 0 {c_leaf_wire*cap_scale}
Xdut_p0 leafa_p0 leafb_p0 low low low up_p0 dn_p0 lead_p0 out_p0 vsen0 0 skew_sensor
Xlup1_p0 0 vld up_p0 lup1_p0 INVx1_ASAP7_75t_R
Xlup2_p0 0 vld up_p0 lup2_p0 INVx1_ASAP7_75t_R
Cup_p0 up_p0 0 {c_local*cap_scale}
Xldn1_p0 0 vld dn_p0 ldn1_p0 INVx1_ASAP7_75t_R
Xldn2_p0 0 vld dn_p0 ldn2_p0 INVx1_ASAP7_75t_R
Cdn_p0 dn_p0 0 {c_local*cap_scale}
Clead_p0 lead_p0 0 {0.5f*cap_scale}
Cout_p0 out_p0 0 {0.5f*cap_scale}

* skew +2 ps
Vsa_p2 sa_p2 0 pulse(0 {vdd} {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_p2 sb_p2 0 pulse(0 {vdd} {tda+(2)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_p2 sa_p2 ina_p2 {200*res_scale}
Rsb_p2 sb_p2 inb_p2 {200*res_scale}
Xda_p2 0 vdrv ina_p2 leafa_p2 INVx1_ASAP7_75t_R
Xdb_p2 0 vdrv inb_p2 leafb_p2 INVx1_ASAP7_75t_R
Cla_p2 leafa_p2 0 {c_leaf_wire*cap_scale}
Clb_p2 leafb_p2 0 {c_leaf_wire*cap_scale}
Xdut_p2 leafa_p2 leafb_p2 low low low up_p2 dn_p2 lead_p2 out_p2 vsen 0 skew_sensor
Xlup1_p2 0 vld up_p2 lup1_p2 INVx1_ASAP7_75t_R
Xlup2_p2 0 vld up_p2 lup2_p2 INVx1_ASAP7_75t_R
Cup_p2 up_p2 0 {c_local*cap_scale}
Xldn1_p2 0 vld dn_p2 ldn1_p2 INVx1_ASAP7_75t_R
Xldn2_p2 0 vld dn_p2 ldn2_p2 INVx1_ASAP7_75t_R
Cdn_p2 dn_p2 0 {c_local*cap_scale}
Clead_p2 lead_p2 0 {0.5f*cap_scale}
Cout_p2 out_p2 0 {0.5f*cap_scale}

* skew +6 ps
Vsa_p6 sa_p6 0 pulse(0 {vdd} {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_p6 sb_p6 0 pulse(0 {vdd} {tda+(6)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_p6 sa_p6 ina_p6 {200*res_scale}
Rsb_p6 sb_p6 inb_p6 {200*res_scale}
Xda_p6 0 vdrv ina_p6 leafa_p6 INVx1_ASAP7_75t_R
Xdb_p6 0 vdrv inb_p6 leafb_p6 INVx1_ASAP7_75t_R
Cla_p6 leafa_p6 0 {c_leaf_wire*cap_scale}
Clb_p6 leafb_p6 0 {c_leaf_wire*cap_scale}
Xdut_p6 leafa_p6 leafb_p6 low low low up_p6 dn_p6 lead_p6 out_p6 vsen 0 skew_sensor
Xlup1_p6 0 vld up_p6 lup1_p6 INVx1_ASAP7_75t_R
Xlup2_p6 0 vld up_p6 lup2_p6 INVx1_ASAP7_75t_R
Cup_p6 up_p6 0 {c_local*cap_scale}
Xldn1_p6 0 vld dn_p6 ldn1_p6 INVx1_ASAP7_75t_R
Xldn2_p6 0 vld dn_p6 ldn2_p6 INVx1_ASAP7_75t_R
Cdn_p6 dn_p6 0 {c_local*cap_scale}
Clead_p6 lead_p6 0 {0.5f*cap_scale}
Cout_p6 out_p6 0 {0.5f*cap_scale}

* skew +20 ps
Vsa_p20 sa_p20 0 pulse(0 {vdd} {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_p20 sb_p20 0 pulse(0 {vdd} {tda+(20)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_p20 sa_p20 ina_p20 {200*res_scale}
Rsb_p20 sb_p20 inb_p20 {200*res_scale}
Xda_p20 0 vdrv ina_p20 leafa_p20 INVx1_ASAP7_75t_R
Xdb_p20 0 vdrv inb_p20 leafb_p20 INVx1_ASAP7_75t_R
Cla_p20 leafa_p20 0 {c_leaf_wire*cap_scale}
Clb_p20 leafb_p20 0 {c_leaf_wire*cap_scale}
Xdut_p20 leafa_p20 leafb_p20 low low low up_p20 dn_p20 lead_p20 out_p20 vsen 0 skew_sensor
Xlup1_p20 0 vld up_p20 lup1_p20 INVx1_ASAP7_75t_R
Xlup2_p20 0 vld up_p20 lup2_p20 INVx1_ASAP7_75t_R
Cup_p20 up_p20 0 {c_local*cap_scale}
Xldn1_p20 0 vld dn_p20 ldn1_p20 INVx1_ASAP7_75t_R
Xldn2_p20 0 vld dn_p20 ldn2_p20 INVx1_ASAP7_75t_R
Cdn_p20 dn_p20 0 {c_local*cap_scale}
Clead_p20 lead_p20 0 {0.5f*cap_scale}
Cout_p20 out_p20 0 {0.5f*cap_scale}

* clear released at eight phases for each sign of a 50 ps skew; leaves
* straight from 200 ohm with 20 ps edges to save time; once released these
* run free and also give the +-50 ps figures

* skew +50 ps, clear falls 0/8 of a period after trel
Vsa_p50c0 sa_p50c0 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_p50c0 sb_p50c0 0 pulse({vdd} 0 {tda+(50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_p50c0 sa_p50c0 leafa_p50c0 {200*res_scale}
Rsb_p50c0 sb_p50c0 leafb_p50c0 {200*res_scale}
Cla_p50c0 leafa_p50c0 0 {c_leaf_wire*cap_scale}
Clb_p50c0 leafb_p50c0 0 {c_leaf_wire*cap_scale}
Vclr_p50c0 clr_p50c0 0 pwl(0 {vdd} {trel+0*tper/8} {vdd} {trel+0*tper/8+tedge} 0)
Rclr_p50c0 clr_p50c0 clear_p50c0 {200*res_scale}
Xdut_p50c0 leafa_p50c0 leafb_p50c0 low low clear_p50c0 up_p50c0 dn_p50c0 lead_p50c0 out_p50c0 vsen 0 skew_sensor
Xlup1_p50c0 0 vld up_p50c0 lup1_p50c0 INVx1_ASAP7_75t_R
Xlup2_p50c0 0 vld up_p50c0 lup2_p50c0 INVx1_ASAP7_75t_R
Cup_p50c0 up_p50c0 0 {c_local*cap_scale}
Xldn1_p50c0 0 vld dn_p50c0 ldn1_p50c0 INVx1_ASAP7_75t_R
Xldn2_p50c0 0 vld dn_p50c0 ldn2_p50c0 INVx1_ASAP7_75t_R
Cdn_p50c0 dn_p50c0 0 {c_local*cap_scale}
Clead_p50c0 lead_p50c0 0 {0.5f*cap_scale}
Cout_p50c0 out_p50c0 0 {0.5f*cap_scale}

* skew +50 ps, clear falls 1/8 of a period after trel
Vsa_p50c1 sa_p50c1 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_p50c1 sb_p50c1 0 pulse({vdd} 0 {tda+(50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_p50c1 sa_p50c1 leafa_p50c1 {200*res_scale}
Rsb_p50c1 sb_p50c1 leafb_p50c1 {200*res_scale}
Cla_p50c1 leafa_p50c1 0 {c_leaf_wire*cap_scale}
Clb_p50c1 leafb_p50c1 0 {c_leaf_wire*cap_scale}
Vclr_p50c1 clr_p50c1 0 pwl(0 {vdd} {trel+1*tper/8} {vdd} {trel+1*tper/8+tedge} 0)
Rclr_p50c1 clr_p50c1 clear_p50c1 {200*res_scale}
Xdut_p50c1 leafa_p50c1 leafb_p50c1 low low clear_p50c1 up_p50c1 dn_p50c1 lead_p50c1 out_p50c1 vsen 0 skew_sensor
Xlup1_p50c1 0 vld up_p50c1 lup1_p50c1 INVx1_ASAP7_75t_R
Xlup2_p50c1 0 vld up_p50c1 lup2_p50c1 INVx1_ASAP7_75t_R
Cup_p50c1 up_p50c1 0 {c_local*cap_scale}
Xldn1_p50c1 0 vld dn_p50c1 ldn1_p50c1 INVx1_ASAP7_75t_R
Xldn2_p50c1 0 vld dn_p50c1 ldn2_p50c1 INVx1_ASAP7_75t_R
Cdn_p50c1 dn_p50c1 0 {c_local*cap_scale}
Clead_p50c1 lead_p50c1 0 {0.5f*cap_scale}
Cout_p50c1 out_p50c1 0 {0.5f*cap_scale}

* skew +50 ps, clear falls 2/8 of a period after trel
Vsa_p50c2 sa_p50c2 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_p50c2 sb_p50c2 0 pulse({vdd} 0 {tda+(50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_p50c2 sa_p50c2 leafa_p50c2 {200*res_scale}
Rsb_p50c2 sb_p50c2 leafb_p50c2 {200*res_scale}
Cla_p50c2 leafa_p50c2 0 {c_leaf_wire*cap_scale}
Clb_p50c2 leafb_p50c2 0 {c_leaf_wire*cap_scale}
Vclr_p50c2 clr_p50c2 0 pwl(0 {vdd} {trel+2*tper/8} {vdd} {trel+2*tper/8+tedge} 0)
Rclr_p50c2 clr_p50c2 clear_p50c2 {200*res_scale}
Xdut_p50c2 leafa_p50c2 leafb_p50c2 low low clear_p50c2 up_p50c2 dn_p50c2 lead_p50c2 out_p50c2 vsen 0 skew_sensor
Xlup1_p50c2 0 vld up_p50c2 lup1_p50c2 INVx1_ASAP7_75t_R
Xlup2_p50c2 0 vld up_p50c2 lup2_p50c2 INVx1_ASAP7_75t_R
Cup_p50c2 up_p50c2 0 {c_local*cap_scale}
Xldn1_p50c2 0 vld dn_p50c2 ldn1_p50c2 INVx1_ASAP7_75t_R
Xldn2_p50c2 0 vld dn_p50c2 ldn2_p50c2 INVx1_ASAP7_75t_R
Cdn_p50c2 dn_p50c2 0 {c_local*cap_scale}
Clead_p50c2 lead_p50c2 0 {0.5f*cap_scale}
Cout_p50c2 out_p50c2 0 {0.5f*cap_scale}

* skew +50 ps, clear falls 3/8 of a period after trel
Vsa_p50c3 sa_p50c3 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_p50c3 sb_p50c3 0 pulse({vdd} 0 {tda+(50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_p50c3 sa_p50c3 leafa_p50c3 {200*res_scale}
Rsb_p50c3 sb_p50c3 leafb_p50c3 {200*res_scale}
Cla_p50c3 leafa_p50c3 0 {c_leaf_wire*cap_scale}
Clb_p50c3 leafb_p50c3 0 {c_leaf_wire*cap_scale}
Vclr_p50c3 clr_p50c3 0 pwl(0 {vdd} {trel+3*tper/8} {vdd} {trel+3*tper/8+tedge} 0)
Rclr_p50c3 clr_p50c3 clear_p50c3 {200*res_scale}
Xdut_p50c3 leafa_p50c3 leafb_p50c3 low low clear_p50c3 up_p50c3 dn_p50c3 lead_p50c3 out_p50c3 vsen 0 skew_sensor
Xlup1_p50c3 0 vld up_p50c3 lup1_p50c3 INVx1_ASAP7_75t_R
Xlup2_p50c3 0 vld up_p50c3 lup2_p50c3 INVx1_ASAP7_75t_R
Cup_p50c3 up_p50c3 0 {c_local*cap_scale}
Xldn1_p50c3 0 vld dn_p50c3 ldn1_p50c3 INVx1_ASAP7_75t_R
Xldn2_p50c3 0 vld dn_p50c3 ldn2_p50c3 INVx1_ASAP7_75t_R
Cdn_p50c3 dn_p50c3 0 {c_local*cap_scale}
Clead_p50c3 lead_p50c3 0 {0.5f*cap_scale}
Cout_p50c3 out_p50c3 0 {0.5f*cap_scale}

* skew +50 ps, clear falls 4/8 of a period after trel
Vsa_p50c4 sa_p50c4 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_p50c4 sb_p50c4 0 pulse({vdd} 0 {tda+(50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_p50c4 sa_p50c4 leafa_p50c4 {200*res_scale}
Rsb_p50c4 sb_p50c4 leafb_p50c4 {200*res_scale}
Cla_p50c4 leafa_p50c4 0 {c_leaf_wire*cap_scale}
Clb_p50c4 leafb_p50c4 0 {c_leaf_wire*cap_scale}
Vclr_p50c4 clr_p50c4 0 pwl(0 {vdd} {trel+4*tper/8} {vdd} {trel+4*tper/8+tedge} 0)
Rclr_p50c4 clr_p50c4 clear_p50c4 {200*res_scale}
Xdut_p50c4 leafa_p50c4 leafb_p50c4 low low clear_p50c4 up_p50c4 dn_p50c4 lead_p50c4 out_p50c4 vsen 0 skew_sensor
Xlup1_p50c4 0 vld up_p50c4 lup1_p50c4 INVx1_ASAP7_75t_R
Xlup2_p50c4 0 vld up_p50c4 lup2_p50c4 INVx1_ASAP7_75t_R
Cup_p50c4 up_p50c4 0 {c_local*cap_scale}
Xldn1_p50c4 0 vld dn_p50c4 ldn1_p50c4 INVx1_ASAP7_75t_R
Xldn2_p50c4 0 vld dn_p50c4 ldn2_p50c4 INVx1_ASAP7_75t_R
Cdn_p50c4 dn_p50c4 0 {c_local*cap_scale}
Clead_p50c4 lead_p50c4 0 {0.5f*cap_scale}
Cout_p50c4 out_p50c4 0 {0.5f*cap_scale}

* skew +50 ps, clear falls 5/8 of a period after trel
Vsa_p50c5 sa_p50c5 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_p50c5 sb_p50c5 0 pulse({vdd} 0 {tda+(50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_p50c5 sa_p50c5 leafa_p50c5 {200*res_scale}
Rsb_p50c5 sb_p50c5 leafb_p50c5 {200*res_scale}
Cla_p50c5 leafa_p50c5 0 {c_leaf_wire*cap_scale}
Clb_p50c5 leafb_p50c5 0 {c_leaf_wire*cap_scale}
Vclr_p50c5 clr_p50c5 0 pwl(0 {vdd} {trel+5*tper/8} {vdd} {trel+5*tper/8+tedge} 0)
Rclr_p50c5 clr_p50c5 clear_p50c5 {200*res_scale}
Xdut_p50c5 leafa_p50c5 leafb_p50c5 low low clear_p50c5 up_p50c5 dn_p50c5 lead_p50c5 out_p50c5 vsen 0 skew_sensor
Xlup1_p50c5 0 vld up_p50c5 lup1_p50c5 INVx1_ASAP7_75t_R
Xlup2_p50c5 0 vld up_p50c5 lup2_p50c5 INVx1_ASAP7_75t_R
Cup_p50c5 up_p50c5 0 {c_local*cap_scale}
Xldn1_p50c5 0 vld dn_p50c5 ldn1_p50c5 INVx1_ASAP7_75t_R
Xldn2_p50c5 0 vld dn_p50c5 ldn2_p50c5 INVx1_ASAP7_75t_R
Cdn_p50c5 dn_p50c5 0 {c_local*cap_scale}
Clead_p50c5 lead_p50c5 0 {0.5f*cap_scale}
Cout_p50c5 out_p50c5 0 {0.5f*cap_scale}

* skew +50 ps, clear falls 6/8 of a period after trel
Vsa_p50c6 sa_p50c6 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_p50c6 sb_p50c6 0 pulse({vdd} 0 {tda+(50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_p50c6 sa_p50c6 leafa_p50c6 {200*res_scale}
Rsb_p50c6 sb_p50c6 leafb_p50c6 {200*res_scale}
Cla_p50c6 leafa_p50c6 0 {c_leaf_wire*cap_scale}
Clb_p50c6 leafb_p50c6 0 {c_leaf_wire*cap_scale}
Vclr_p50c6 clr_p50c6 0 pwl(0 {vdd} {trel+6*tper/8} {vdd} {trel+6*tper/8+tedge} 0)
Rclr_p50c6 clr_p50c6 clear_p50c6 {200*res_scale}
Xdut_p50c6 leafa_p50c6 leafb_p50c6 low low clear_p50c6 up_p50c6 dn_p50c6 lead_p50c6 out_p50c6 vsen 0 skew_sensor
Xlup1_p50c6 0 vld up_p50c6 lup1_p50c6 INVx1_ASAP7_75t_R
Xlup2_p50c6 0 vld up_p50c6 lup2_p50c6 INVx1_ASAP7_75t_R
Cup_p50c6 up_p50c6 0 {c_local*cap_scale}
Xldn1_p50c6 0 vld dn_p50c6 ldn1_p50c6 INVx1_ASAP7_75t_R
Xldn2_p50c6 0 vld dn_p50c6 ldn2_p50c6 INVx1_ASAP7_75t_R
Cdn_p50c6 dn_p50c6 0 {c_local*cap_scale}
Clead_p50c6 lead_p50c6 0 {0.5f*cap_scale}
Cout_p50c6 out_p50c6 0 {0.5f*cap_scale}

* skew +50 ps, clear falls 7/8 of a period after trel
Vsa_p50c7 sa_p50c7 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_p50c7 sb_p50c7 0 pulse({vdd} 0 {tda+(50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_p50c7 sa_p50c7 leafa_p50c7 {200*res_scale}
Rsb_p50c7 sb_p50c7 leafb_p50c7 {200*res_scale}
Cla_p50c7 leafa_p50c7 0 {c_leaf_wire*cap_scale}
Clb_p50c7 leafb_p50c7 0 {c_leaf_wire*cap_scale}
Vclr_p50c7 clr_p50c7 0 pwl(0 {vdd} {trel+7*tper/8} {vdd} {trel+7*tper/8+tedge} 0)
Rclr_p50c7 clr_p50c7 clear_p50c7 {200*res_scale}
Xdut_p50c7 leafa_p50c7 leafb_p50c7 low low clear_p50c7 up_p50c7 dn_p50c7 lead_p50c7 out_p50c7 vsen 0 skew_sensor
Xlup1_p50c7 0 vld up_p50c7 lup1_p50c7 INVx1_ASAP7_75t_R
Xlup2_p50c7 0 vld up_p50c7 lup2_p50c7 INVx1_ASAP7_75t_R
Cup_p50c7 up_p50c7 0 {c_local*cap_scale}
Xldn1_p50c7 0 vld dn_p50c7 ldn1_p50c7 INVx1_ASAP7_75t_R
Xldn2_p50c7 0 vld dn_p50c7 ldn2_p50c7 INVx1_ASAP7_75t_R
Cdn_p50c7 dn_p50c7 0 {c_local*cap_scale}
Clead_p50c7 lead_p50c7 0 {0.5f*cap_scale}
Cout_p50c7 out_p50c7 0 {0.5f*cap_scale}

* skew -50 ps, clear falls 0/8 of a period after trel
Vsa_m50c0 sa_m50c0 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_m50c0 sb_m50c0 0 pulse({vdd} 0 {tda+(-50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_m50c0 sa_m50c0 leafa_m50c0 {200*res_scale}
Rsb_m50c0 sb_m50c0 leafb_m50c0 {200*res_scale}
Cla_m50c0 leafa_m50c0 0 {c_leaf_wire*cap_scale}
Clb_m50c0 leafb_m50c0 0 {c_leaf_wire*cap_scale}
Vclr_m50c0 clr_m50c0 0 pwl(0 {vdd} {trel+0*tper/8} {vdd} {trel+0*tper/8+tedge} 0)
Rclr_m50c0 clr_m50c0 clear_m50c0 {200*res_scale}
Xdut_m50c0 leafa_m50c0 leafb_m50c0 low low clear_m50c0 up_m50c0 dn_m50c0 lead_m50c0 out_m50c0 vsen 0 skew_sensor
Xlup1_m50c0 0 vld up_m50c0 lup1_m50c0 INVx1_ASAP7_75t_R
Xlup2_m50c0 0 vld up_m50c0 lup2_m50c0 INVx1_ASAP7_75t_R
Cup_m50c0 up_m50c0 0 {c_local*cap_scale}
Xldn1_m50c0 0 vld dn_m50c0 ldn1_m50c0 INVx1_ASAP7_75t_R
Xldn2_m50c0 0 vld dn_m50c0 ldn2_m50c0 INVx1_ASAP7_75t_R
Cdn_m50c0 dn_m50c0 0 {c_local*cap_scale}
Clead_m50c0 lead_m50c0 0 {0.5f*cap_scale}
Cout_m50c0 out_m50c0 0 {0.5f*cap_scale}

* skew -50 ps, clear falls 1/8 of a period after trel
Vsa_m50c1 sa_m50c1 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_m50c1 sb_m50c1 0 pulse({vdd} 0 {tda+(-50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_m50c1 sa_m50c1 leafa_m50c1 {200*res_scale}
Rsb_m50c1 sb_m50c1 leafb_m50c1 {200*res_scale}
Cla_m50c1 leafa_m50c1 0 {c_leaf_wire*cap_scale}
Clb_m50c1 leafb_m50c1 0 {c_leaf_wire*cap_scale}
Vclr_m50c1 clr_m50c1 0 pwl(0 {vdd} {trel+1*tper/8} {vdd} {trel+1*tper/8+tedge} 0)
Rclr_m50c1 clr_m50c1 clear_m50c1 {200*res_scale}
Xdut_m50c1 leafa_m50c1 leafb_m50c1 low low clear_m50c1 up_m50c1 dn_m50c1 lead_m50c1 out_m50c1 vsen 0 skew_sensor
Xlup1_m50c1 0 vld up_m50c1 lup1_m50c1 INVx1_ASAP7_75t_R
Xlup2_m50c1 0 vld up_m50c1 lup2_m50c1 INVx1_ASAP7_75t_R
Cup_m50c1 up_m50c1 0 {c_local*cap_scale}
Xldn1_m50c1 0 vld dn_m50c1 ldn1_m50c1 INVx1_ASAP7_75t_R
Xldn2_m50c1 0 vld dn_m50c1 ldn2_m50c1 INVx1_ASAP7_75t_R
Cdn_m50c1 dn_m50c1 0 {c_local*cap_scale}
Clead_m50c1 lead_m50c1 0 {0.5f*cap_scale}
Cout_m50c1 out_m50c1 0 {0.5f*cap_scale}

* skew -50 ps, clear falls 2/8 of a period after trel
Vsa_m50c2 sa_m50c2 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_m50c2 sb_m50c2 0 pulse({vdd} 0 {tda+(-50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_m50c2 sa_m50c2 leafa_m50c2 {200*res_scale}
Rsb_m50c2 sb_m50c2 leafb_m50c2 {200*res_scale}
Cla_m50c2 leafa_m50c2 0 {c_leaf_wire*cap_scale}
Clb_m50c2 leafb_m50c2 0 {c_leaf_wire*cap_scale}
Vclr_m50c2 clr_m50c2 0 pwl(0 {vdd} {trel+2*tper/8} {vdd} {trel+2*tper/8+tedge} 0)
Rclr_m50c2 clr_m50c2 clear_m50c2 {200*res_scale}
Xdut_m50c2 leafa_m50c2 leafb_m50c2 low low clear_m50c2 up_m50c2 dn_m50c2 lead_m50c2 out_m50c2 vsen 0 skew_sensor
Xlup1_m50c2 0 vld up_m50c2 lup1_m50c2 INVx1_ASAP7_75t_R
Xlup2_m50c2 0 vld up_m50c2 lup2_m50c2 INVx1_ASAP7_75t_R
Cup_m50c2 up_m50c2 0 {c_local*cap_scale}
Xldn1_m50c2 0 vld dn_m50c2 ldn1_m50c2 INVx1_ASAP7_75t_R
Xldn2_m50c2 0 vld dn_m50c2 ldn2_m50c2 INVx1_ASAP7_75t_R
Cdn_m50c2 dn_m50c2 0 {c_local*cap_scale}
Clead_m50c2 lead_m50c2 0 {0.5f*cap_scale}
Cout_m50c2 out_m50c2 0 {0.5f*cap_scale}

* skew -50 ps, clear falls 3/8 of a period after trel
Vsa_m50c3 sa_m50c3 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_m50c3 sb_m50c3 0 pulse({vdd} 0 {tda+(-50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_m50c3 sa_m50c3 leafa_m50c3 {200*res_scale}
Rsb_m50c3 sb_m50c3 leafb_m50c3 {200*res_scale}
Cla_m50c3 leafa_m50c3 0 {c_leaf_wire*cap_scale}
Clb_m50c3 leafb_m50c3 0 {c_leaf_wire*cap_scale}
Vclr_m50c3 clr_m50c3 0 pwl(0 {vdd} {trel+3*tper/8} {vdd} {trel+3*tper/8+tedge} 0)
Rclr_m50c3 clr_m50c3 clear_m50c3 {200*res_scale}
Xdut_m50c3 leafa_m50c3 leafb_m50c3 low low clear_m50c3 up_m50c3 dn_m50c3 lead_m50c3 out_m50c3 vsen 0 skew_sensor
Xlup1_m50c3 0 vld up_m50c3 lup1_m50c3 INVx1_ASAP7_75t_R
Xlup2_m50c3 0 vld up_m50c3 lup2_m50c3 INVx1_ASAP7_75t_R
Cup_m50c3 up_m50c3 0 {c_local*cap_scale}
Xldn1_m50c3 0 vld dn_m50c3 ldn1_m50c3 INVx1_ASAP7_75t_R
Xldn2_m50c3 0 vld dn_m50c3 ldn2_m50c3 INVx1_ASAP7_75t_R
Cdn_m50c3 dn_m50c3 0 {c_local*cap_scale}
Clead_m50c3 lead_m50c3 0 {0.5f*cap_scale}
Cout_m50c3 out_m50c3 0 {0.5f*cap_scale}

* skew -50 ps, clear falls 4/8 of a period after trel
Vsa_m50c4 sa_m50c4 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_m50c4 sb_m50c4 0 pulse({vdd} 0 {tda+(-50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_m50c4 sa_m50c4 leafa_m50c4 {200*res_scale}
Rsb_m50c4 sb_m50c4 leafb_m50c4 {200*res_scale}
Cla_m50c4 leafa_m50c4 0 {c_leaf_wire*cap_scale}
Clb_m50c4 leafb_m50c4 0 {c_leaf_wire*cap_scale}
Vclr_m50c4 clr_m50c4 0 pwl(0 {vdd} {trel+4*tper/8} {vdd} {trel+4*tper/8+tedge} 0)
Rclr_m50c4 clr_m50c4 clear_m50c4 {200*res_scale}
Xdut_m50c4 leafa_m50c4 leafb_m50c4 low low clear_m50c4 up_m50c4 dn_m50c4 lead_m50c4 out_m50c4 vsen 0 skew_sensor
Xlup1_m50c4 0 vld up_m50c4 lup1_m50c4 INVx1_ASAP7_75t_R
Xlup2_m50c4 0 vld up_m50c4 lup2_m50c4 INVx1_ASAP7_75t_R
Cup_m50c4 up_m50c4 0 {c_local*cap_scale}
Xldn1_m50c4 0 vld dn_m50c4 ldn1_m50c4 INVx1_ASAP7_75t_R
Xldn2_m50c4 0 vld dn_m50c4 ldn2_m50c4 INVx1_ASAP7_75t_R
Cdn_m50c4 dn_m50c4 0 {c_local*cap_scale}
Clead_m50c4 lead_m50c4 0 {0.5f*cap_scale}
Cout_m50c4 out_m50c4 0 {0.5f*cap_scale}

* skew -50 ps, clear falls 5/8 of a period after trel
Vsa_m50c5 sa_m50c5 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_m50c5 sb_m50c5 0 pulse({vdd} 0 {tda+(-50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_m50c5 sa_m50c5 leafa_m50c5 {200*res_scale}
Rsb_m50c5 sb_m50c5 leafb_m50c5 {200*res_scale}
Cla_m50c5 leafa_m50c5 0 {c_leaf_wire*cap_scale}
Clb_m50c5 leafb_m50c5 0 {c_leaf_wire*cap_scale}
Vclr_m50c5 clr_m50c5 0 pwl(0 {vdd} {trel+5*tper/8} {vdd} {trel+5*tper/8+tedge} 0)
Rclr_m50c5 clr_m50c5 clear_m50c5 {200*res_scale}
Xdut_m50c5 leafa_m50c5 leafb_m50c5 low low clear_m50c5 up_m50c5 dn_m50c5 lead_m50c5 out_m50c5 vsen 0 skew_sensor
Xlup1_m50c5 0 vld up_m50c5 lup1_m50c5 INVx1_ASAP7_75t_R
Xlup2_m50c5 0 vld up_m50c5 lup2_m50c5 INVx1_ASAP7_75t_R
Cup_m50c5 up_m50c5 0 {c_local*cap_scale}
Xldn1_m50c5 0 vld dn_m50c5 ldn1_m50c5 INVx1_ASAP7_75t_R
Xldn2_m50c5 0 vld dn_m50c5 ldn2_m50c5 INVx1_ASAP7_75t_R
Cdn_m50c5 dn_m50c5 0 {c_local*cap_scale}
Clead_m50c5 lead_m50c5 0 {0.5f*cap_scale}
Cout_m50c5 out_m50c5 0 {0.5f*cap_scale}

* skew -50 ps, clear falls 6/8 of a period after trel
Vsa_m50c6 sa_m50c6 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_m50c6 sb_m50c6 0 pulse({vdd} 0 {tda+(-50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_m50c6 sa_m50c6 leafa_m50c6 {200*res_scale}
Rsb_m50c6 sb_m50c6 leafb_m50c6 {200*res_scale}
Cla_m50c6 leafa_m50c6 0 {c_leaf_wire*cap_scale}
Clb_m50c6 leafb_m50c6 0 {c_leaf_wire*cap_scale}
Vclr_m50c6 clr_m50c6 0 pwl(0 {vdd} {trel+6*tper/8} {vdd} {trel+6*tper/8+tedge} 0)
Rclr_m50c6 clr_m50c6 clear_m50c6 {200*res_scale}
Xdut_m50c6 leafa_m50c6 leafb_m50c6 low low clear_m50c6 up_m50c6 dn_m50c6 lead_m50c6 out_m50c6 vsen 0 skew_sensor
Xlup1_m50c6 0 vld up_m50c6 lup1_m50c6 INVx1_ASAP7_75t_R
Xlup2_m50c6 0 vld up_m50c6 lup2_m50c6 INVx1_ASAP7_75t_R
Cup_m50c6 up_m50c6 0 {c_local*cap_scale}
Xldn1_m50c6 0 vld dn_m50c6 ldn1_m50c6 INVx1_ASAP7_75t_R
Xldn2_m50c6 0 vld dn_m50c6 ldn2_m50c6 INVx1_ASAP7_75t_R
Cdn_m50c6 dn_m50c6 0 {c_local*cap_scale}
Clead_m50c6 lead_m50c6 0 {0.5f*cap_scale}
Cout_m50c6 out_m50c6 0 {0.5f*cap_scale}

* skew -50 ps, clear falls 7/8 of a period after trel
Vsa_m50c7 sa_m50c7 0 pulse({vdd} 0 {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Vsb_m50c7 sb_m50c7 0 pulse({vdd} 0 {tda+(-50)*1p} {tedge} {tedge} {tper/2-tedge} {tper})
Rsa_m50c7 sa_m50c7 leafa_m50c7 {200*res_scale}
Rsb_m50c7 sb_m50c7 leafb_m50c7 {200*res_scale}
Cla_m50c7 leafa_m50c7 0 {c_leaf_wire*cap_scale}
Clb_m50c7 leafb_m50c7 0 {c_leaf_wire*cap_scale}
Vclr_m50c7 clr_m50c7 0 pwl(0 {vdd} {trel+7*tper/8} {vdd} {trel+7*tper/8+tedge} 0)
Rclr_m50c7 clr_m50c7 clear_m50c7 {200*res_scale}
Xdut_m50c7 leafa_m50c7 leafb_m50c7 low low clear_m50c7 up_m50c7 dn_m50c7 lead_m50c7 out_m50c7 vsen 0 skew_sensor
Xlup1_m50c7 0 vld up_m50c7 lup1_m50c7 INVx1_ASAP7_75t_R
Xlup2_m50c7 0 vld up_m50c7 lup2_m50c7 INVx1_ASAP7_75t_R
Cup_m50c7 up_m50c7 0 {c_local*cap_scale}
Xldn1_m50c7 0 vld dn_m50c7 ldn1_m50c7 INVx1_ASAP7_75t_R
Xldn2_m50c7 0 vld dn_m50c7 ldn2_m50c7 INVx1_ASAP7_75t_R
Cdn_m50c7 dn_m50c7 0 {c_local*cap_scale}
Clead_m50c7 lead_m50c7 0 {0.5f*cap_scale}
Cout_m50c7 out_m50c7 0 {0.5f*cap_scale}

.tran 1p {tw0+5*tper+10p} uic

* net pulse up - dn in ps over cycle 2
.meas tran int_m50 integ par('v(up_m50c0)-v(dn_m50c0)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran net_m50_ps param='int_m50/vdd*1e12'
.meas tran int_m20 integ par('v(up_m20)-v(dn_m20)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran net_m20_ps param='int_m20/vdd*1e12'
.meas tran int_m6 integ par('v(up_m6)-v(dn_m6)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran net_m6_ps param='int_m6/vdd*1e12'
.meas tran int_m2 integ par('v(up_m2)-v(dn_m2)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran net_m2_ps param='int_m2/vdd*1e12'
.meas tran int_p0 integ par('v(up_p0)-v(dn_p0)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran net_p0_ps param='int_p0/vdd*1e12'
.meas tran int_p2 integ par('v(up_p2)-v(dn_p2)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran net_p2_ps param='int_p2/vdd*1e12'
.meas tran int_p6 integ par('v(up_p6)-v(dn_p6)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran net_p6_ps param='int_p6/vdd*1e12'
.meas tran int_p20 integ par('v(up_p20)-v(dn_p20)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran net_p20_ps param='int_p20/vdd*1e12'
.meas tran int_p50 integ par('v(up_p50c0)-v(dn_p50c0)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran net_p50_ps param='int_p50/vdd*1e12'

* least-squares gain and offset over the nine skews
.meas tran gain param='((-50)*net_m50_ps+(-20)*net_m20_ps+(-6)*net_m6_ps+(-2)*net_m2_ps+(0)*net_p0_ps+(2)*net_p2_ps+(6)*net_p6_ps+(20)*net_p20_ps+(50)*net_p50_ps)/5880'
.meas tran offset_ps param='(net_m50_ps+net_m20_ps+net_m6_ps+net_m2_ps+net_p0_ps+net_p2_ps+net_p6_ps+net_p20_ps+net_p50_ps)/9'

* pulse widths at vdd/2 in cycle 2; the shorter one is the minimum pulse
.meas tran wu_m50 trig v(up_m50c0) val={vdd/2} rise=1 from={tw0+2*tper} targ v(up_m50c0) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran wd_m50 trig v(dn_m50c0) val={vdd/2} rise=1 from={tw0+2*tper} targ v(dn_m50c0) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran min_m50_ps param='min(wu_m50,wd_m50)*1e12'
.meas tran wu_m20 trig v(up_m20) val={vdd/2} rise=1 from={tw0+2*tper} targ v(up_m20) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran wd_m20 trig v(dn_m20) val={vdd/2} rise=1 from={tw0+2*tper} targ v(dn_m20) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran min_m20_ps param='min(wu_m20,wd_m20)*1e12'
.meas tran wu_m6 trig v(up_m6) val={vdd/2} rise=1 from={tw0+2*tper} targ v(up_m6) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran wd_m6 trig v(dn_m6) val={vdd/2} rise=1 from={tw0+2*tper} targ v(dn_m6) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran min_m6_ps param='min(wu_m6,wd_m6)*1e12'
.meas tran wu_m2 trig v(up_m2) val={vdd/2} rise=1 from={tw0+2*tper} targ v(up_m2) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran wd_m2 trig v(dn_m2) val={vdd/2} rise=1 from={tw0+2*tper} targ v(dn_m2) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran min_m2_ps param='min(wu_m2,wd_m2)*1e12'
.meas tran wu_p0 trig v(up_p0) val={vdd/2} rise=1 from={tw0+2*tper} targ v(up_p0) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran wd_p0 trig v(dn_p0) val={vdd/2} rise=1 from={tw0+2*tper} targ v(dn_p0) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran min_p0_ps param='min(wu_p0,wd_p0)*1e12'
.meas tran wu_p2 trig v(up_p2) val={vdd/2} rise=1 from={tw0+2*tper} targ v(up_p2) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran wd_p2 trig v(dn_p2) val={vdd/2} rise=1 from={tw0+2*tper} targ v(dn_p2) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran min_p2_ps param='min(wu_p2,wd_p2)*1e12'
.meas tran wu_p6 trig v(up_p6) val={vdd/2} rise=1 from={tw0+2*tper} targ v(up_p6) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran wd_p6 trig v(dn_p6) val={vdd/2} rise=1 from={tw0+2*tper} targ v(dn_p6) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran min_p6_ps param='min(wu_p6,wd_p6)*1e12'
.meas tran wu_p20 trig v(up_p20) val={vdd/2} rise=1 from={tw0+2*tper} targ v(up_p20) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran wd_p20 trig v(dn_p20) val={vdd/2} rise=1 from={tw0+2*tper} targ v(dn_p20) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran min_p20_ps param='min(wu_p20,wd_p20)*1e12'
.meas tran wu_p50 trig v(up_p50c0) val={vdd/2} rise=1 from={tw0+2*tper} targ v(up_p50c0) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran wd_p50 trig v(dn_p50c0) val={vdd/2} rise=1 from={tw0+2*tper} targ v(dn_p50c0) val={vdd/2} fall=1 from={tw0+2*tper}
.meas tran min_p50_ps param='min(wu_p50,wd_p50)*1e12'

* lead and outside after the last comparison, in units of vdd
.meas tran vlead_m50 find v(lead_m50c0) at={tw0+3*tper}
.meas tran vout_m50 find v(out_m50c0) at={tw0+3*tper}
.meas tran lead_m50 param='vlead_m50/vdd'
.meas tran outside_m50 param='vout_m50/vdd'
.meas tran vlead_m20 find v(lead_m20) at={tw0+3*tper}
.meas tran vout_m20 find v(out_m20) at={tw0+3*tper}
.meas tran lead_m20 param='vlead_m20/vdd'
.meas tran outside_m20 param='vout_m20/vdd'
.meas tran vlead_m6 find v(lead_m6) at={tw0+3*tper}
.meas tran vout_m6 find v(out_m6) at={tw0+3*tper}
.meas tran lead_m6 param='vlead_m6/vdd'
.meas tran outside_m6 param='vout_m6/vdd'
.meas tran vlead_m2 find v(lead_m2) at={tw0+3*tper}
.meas tran vout_m2 find v(out_m2) at={tw0+3*tper}
.meas tran lead_m2 param='vlead_m2/vdd'
.meas tran outside_m2 param='vout_m2/vdd'
.meas tran vlead_p0 find v(lead_p0) at={tw0+3*tper}
.meas tran vout_p0 find v(out_p0) at={tw0+3*tper}
.meas tran lead_p0 param='vlead_p0/vdd'
.meas tran outside_p0 param='vout_p0/vdd'
.meas tran vlead_p2 find v(lead_p2) at={tw0+3*tper}
.meas tran vout_p2 find v(out_p2) at={tw0+3*tper}
.meas tran lead_p2 param='vlead_p2/vdd'
.meas tran outside_p2 param='vout_p2/vdd'
.meas tran vlead_p6 find v(lead_p6) at={tw0+3*tper}
.meas tran vout_p6 find v(out_p6) at={tw0+3*tper}
.meas tran lead_p6 param='vlead_p6/vdd'
.meas tran outside_p6 param='vout_p6/vdd'
.meas tran vlead_p20 find v(lead_p20) at={tw0+3*tper}
.meas tran vout_p20 find v(out_p20) at={tw0+3*tper}
.meas tran lead_p20 param='vlead_p20/vdd'
.meas tran outside_p20 param='vout_p20/vdd'
.meas tran vlead_p50 find v(lead_p50c0) at={tw0+3*tper}
.meas tran vout_p50 find v(out_p50c0) at={tw0+3*tper}
.meas tran lead_p50 param='vlead_p50/vdd'
.meas tran outside_p50 param='vout_p50/vdd'

* sensor power at zero skew over cycle 2
.meas tran isen0 avg i(vsen0) from={tw0+2*tper} to={tw0+3*tper}
.meas tran power_uw param='-isen0*vdd*1e6'

* clear release: cycles 1 to 4 hold every release and at least three full
* periods after it; a wrong sign is over 10 ps of net pulse against the skew,
* a good pair is within 5 ps of it, and a release tracks once two pairs are good
.meas tran i1_p50c0 integ par('v(up_p50c0)-v(dn_p50c0)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_p50c0 integ par('v(up_p50c0)-v(dn_p50c0)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_p50c0 integ par('v(up_p50c0)-v(dn_p50c0)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_p50c0 integ par('v(up_p50c0)-v(dn_p50c0)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_p50c0 param='((1)*i1_p50c0/vdd < -10p ? 1 : 0)+((1)*i2_p50c0/vdd < -10p ? 1 : 0)+((1)*i3_p50c0/vdd < -10p ? 1 : 0)+((1)*i4_p50c0/vdd < -10p ? 1 : 0)'
.meas tran good_p50c0 param='(abs((1)*i1_p50c0/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i2_p50c0/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i3_p50c0/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i4_p50c0/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_p50c0 param='good_p50c0 >= 2 ? 1 : 0'
.meas tran i1_p50c1 integ par('v(up_p50c1)-v(dn_p50c1)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_p50c1 integ par('v(up_p50c1)-v(dn_p50c1)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_p50c1 integ par('v(up_p50c1)-v(dn_p50c1)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_p50c1 integ par('v(up_p50c1)-v(dn_p50c1)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_p50c1 param='((1)*i1_p50c1/vdd < -10p ? 1 : 0)+((1)*i2_p50c1/vdd < -10p ? 1 : 0)+((1)*i3_p50c1/vdd < -10p ? 1 : 0)+((1)*i4_p50c1/vdd < -10p ? 1 : 0)'
.meas tran good_p50c1 param='(abs((1)*i1_p50c1/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i2_p50c1/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i3_p50c1/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i4_p50c1/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_p50c1 param='good_p50c1 >= 2 ? 1 : 0'
.meas tran i1_p50c2 integ par('v(up_p50c2)-v(dn_p50c2)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_p50c2 integ par('v(up_p50c2)-v(dn_p50c2)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_p50c2 integ par('v(up_p50c2)-v(dn_p50c2)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_p50c2 integ par('v(up_p50c2)-v(dn_p50c2)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_p50c2 param='((1)*i1_p50c2/vdd < -10p ? 1 : 0)+((1)*i2_p50c2/vdd < -10p ? 1 : 0)+((1)*i3_p50c2/vdd < -10p ? 1 : 0)+((1)*i4_p50c2/vdd < -10p ? 1 : 0)'
.meas tran good_p50c2 param='(abs((1)*i1_p50c2/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i2_p50c2/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i3_p50c2/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i4_p50c2/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_p50c2 param='good_p50c2 >= 2 ? 1 : 0'
.meas tran i1_p50c3 integ par('v(up_p50c3)-v(dn_p50c3)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_p50c3 integ par('v(up_p50c3)-v(dn_p50c3)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_p50c3 integ par('v(up_p50c3)-v(dn_p50c3)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_p50c3 integ par('v(up_p50c3)-v(dn_p50c3)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_p50c3 param='((1)*i1_p50c3/vdd < -10p ? 1 : 0)+((1)*i2_p50c3/vdd < -10p ? 1 : 0)+((1)*i3_p50c3/vdd < -10p ? 1 : 0)+((1)*i4_p50c3/vdd < -10p ? 1 : 0)'
.meas tran good_p50c3 param='(abs((1)*i1_p50c3/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i2_p50c3/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i3_p50c3/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i4_p50c3/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_p50c3 param='good_p50c3 >= 2 ? 1 : 0'
.meas tran i1_p50c4 integ par('v(up_p50c4)-v(dn_p50c4)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_p50c4 integ par('v(up_p50c4)-v(dn_p50c4)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_p50c4 integ par('v(up_p50c4)-v(dn_p50c4)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_p50c4 integ par('v(up_p50c4)-v(dn_p50c4)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_p50c4 param='((1)*i1_p50c4/vdd < -10p ? 1 : 0)+((1)*i2_p50c4/vdd < -10p ? 1 : 0)+((1)*i3_p50c4/vdd < -10p ? 1 : 0)+((1)*i4_p50c4/vdd < -10p ? 1 : 0)'
.meas tran good_p50c4 param='(abs((1)*i1_p50c4/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i2_p50c4/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i3_p50c4/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i4_p50c4/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_p50c4 param='good_p50c4 >= 2 ? 1 : 0'
.meas tran i1_p50c5 integ par('v(up_p50c5)-v(dn_p50c5)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_p50c5 integ par('v(up_p50c5)-v(dn_p50c5)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_p50c5 integ par('v(up_p50c5)-v(dn_p50c5)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_p50c5 integ par('v(up_p50c5)-v(dn_p50c5)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_p50c5 param='((1)*i1_p50c5/vdd < -10p ? 1 : 0)+((1)*i2_p50c5/vdd < -10p ? 1 : 0)+((1)*i3_p50c5/vdd < -10p ? 1 : 0)+((1)*i4_p50c5/vdd < -10p ? 1 : 0)'
.meas tran good_p50c5 param='(abs((1)*i1_p50c5/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i2_p50c5/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i3_p50c5/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i4_p50c5/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_p50c5 param='good_p50c5 >= 2 ? 1 : 0'
.meas tran i1_p50c6 integ par('v(up_p50c6)-v(dn_p50c6)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_p50c6 integ par('v(up_p50c6)-v(dn_p50c6)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_p50c6 integ par('v(up_p50c6)-v(dn_p50c6)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_p50c6 integ par('v(up_p50c6)-v(dn_p50c6)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_p50c6 param='((1)*i1_p50c6/vdd < -10p ? 1 : 0)+((1)*i2_p50c6/vdd < -10p ? 1 : 0)+((1)*i3_p50c6/vdd < -10p ? 1 : 0)+((1)*i4_p50c6/vdd < -10p ? 1 : 0)'
.meas tran good_p50c6 param='(abs((1)*i1_p50c6/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i2_p50c6/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i3_p50c6/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i4_p50c6/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_p50c6 param='good_p50c6 >= 2 ? 1 : 0'
.meas tran i1_p50c7 integ par('v(up_p50c7)-v(dn_p50c7)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_p50c7 integ par('v(up_p50c7)-v(dn_p50c7)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_p50c7 integ par('v(up_p50c7)-v(dn_p50c7)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_p50c7 integ par('v(up_p50c7)-v(dn_p50c7)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_p50c7 param='((1)*i1_p50c7/vdd < -10p ? 1 : 0)+((1)*i2_p50c7/vdd < -10p ? 1 : 0)+((1)*i3_p50c7/vdd < -10p ? 1 : 0)+((1)*i4_p50c7/vdd < -10p ? 1 : 0)'
.meas tran good_p50c7 param='(abs((1)*i1_p50c7/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i2_p50c7/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i3_p50c7/vdd-50p) < 5p ? 1 : 0)+(abs((1)*i4_p50c7/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_p50c7 param='good_p50c7 >= 2 ? 1 : 0'
.meas tran i1_m50c0 integ par('v(up_m50c0)-v(dn_m50c0)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_m50c0 integ par('v(up_m50c0)-v(dn_m50c0)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_m50c0 integ par('v(up_m50c0)-v(dn_m50c0)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_m50c0 integ par('v(up_m50c0)-v(dn_m50c0)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_m50c0 param='((-1)*i1_m50c0/vdd < -10p ? 1 : 0)+((-1)*i2_m50c0/vdd < -10p ? 1 : 0)+((-1)*i3_m50c0/vdd < -10p ? 1 : 0)+((-1)*i4_m50c0/vdd < -10p ? 1 : 0)'
.meas tran good_m50c0 param='(abs((-1)*i1_m50c0/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i2_m50c0/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i3_m50c0/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i4_m50c0/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_m50c0 param='good_m50c0 >= 2 ? 1 : 0'
.meas tran i1_m50c1 integ par('v(up_m50c1)-v(dn_m50c1)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_m50c1 integ par('v(up_m50c1)-v(dn_m50c1)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_m50c1 integ par('v(up_m50c1)-v(dn_m50c1)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_m50c1 integ par('v(up_m50c1)-v(dn_m50c1)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_m50c1 param='((-1)*i1_m50c1/vdd < -10p ? 1 : 0)+((-1)*i2_m50c1/vdd < -10p ? 1 : 0)+((-1)*i3_m50c1/vdd < -10p ? 1 : 0)+((-1)*i4_m50c1/vdd < -10p ? 1 : 0)'
.meas tran good_m50c1 param='(abs((-1)*i1_m50c1/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i2_m50c1/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i3_m50c1/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i4_m50c1/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_m50c1 param='good_m50c1 >= 2 ? 1 : 0'
.meas tran i1_m50c2 integ par('v(up_m50c2)-v(dn_m50c2)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_m50c2 integ par('v(up_m50c2)-v(dn_m50c2)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_m50c2 integ par('v(up_m50c2)-v(dn_m50c2)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_m50c2 integ par('v(up_m50c2)-v(dn_m50c2)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_m50c2 param='((-1)*i1_m50c2/vdd < -10p ? 1 : 0)+((-1)*i2_m50c2/vdd < -10p ? 1 : 0)+((-1)*i3_m50c2/vdd < -10p ? 1 : 0)+((-1)*i4_m50c2/vdd < -10p ? 1 : 0)'
.meas tran good_m50c2 param='(abs((-1)*i1_m50c2/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i2_m50c2/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i3_m50c2/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i4_m50c2/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_m50c2 param='good_m50c2 >= 2 ? 1 : 0'
.meas tran i1_m50c3 integ par('v(up_m50c3)-v(dn_m50c3)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_m50c3 integ par('v(up_m50c3)-v(dn_m50c3)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_m50c3 integ par('v(up_m50c3)-v(dn_m50c3)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_m50c3 integ par('v(up_m50c3)-v(dn_m50c3)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_m50c3 param='((-1)*i1_m50c3/vdd < -10p ? 1 : 0)+((-1)*i2_m50c3/vdd < -10p ? 1 : 0)+((-1)*i3_m50c3/vdd < -10p ? 1 : 0)+((-1)*i4_m50c3/vdd < -10p ? 1 : 0)'
.meas tran good_m50c3 param='(abs((-1)*i1_m50c3/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i2_m50c3/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i3_m50c3/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i4_m50c3/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_m50c3 param='good_m50c3 >= 2 ? 1 : 0'
.meas tran i1_m50c4 integ par('v(up_m50c4)-v(dn_m50c4)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_m50c4 integ par('v(up_m50c4)-v(dn_m50c4)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_m50c4 integ par('v(up_m50c4)-v(dn_m50c4)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_m50c4 integ par('v(up_m50c4)-v(dn_m50c4)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_m50c4 param='((-1)*i1_m50c4/vdd < -10p ? 1 : 0)+((-1)*i2_m50c4/vdd < -10p ? 1 : 0)+((-1)*i3_m50c4/vdd < -10p ? 1 : 0)+((-1)*i4_m50c4/vdd < -10p ? 1 : 0)'
.meas tran good_m50c4 param='(abs((-1)*i1_m50c4/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i2_m50c4/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i3_m50c4/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i4_m50c4/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_m50c4 param='good_m50c4 >= 2 ? 1 : 0'
.meas tran i1_m50c5 integ par('v(up_m50c5)-v(dn_m50c5)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_m50c5 integ par('v(up_m50c5)-v(dn_m50c5)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_m50c5 integ par('v(up_m50c5)-v(dn_m50c5)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_m50c5 integ par('v(up_m50c5)-v(dn_m50c5)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_m50c5 param='((-1)*i1_m50c5/vdd < -10p ? 1 : 0)+((-1)*i2_m50c5/vdd < -10p ? 1 : 0)+((-1)*i3_m50c5/vdd < -10p ? 1 : 0)+((-1)*i4_m50c5/vdd < -10p ? 1 : 0)'
.meas tran good_m50c5 param='(abs((-1)*i1_m50c5/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i2_m50c5/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i3_m50c5/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i4_m50c5/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_m50c5 param='good_m50c5 >= 2 ? 1 : 0'
.meas tran i1_m50c6 integ par('v(up_m50c6)-v(dn_m50c6)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_m50c6 integ par('v(up_m50c6)-v(dn_m50c6)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_m50c6 integ par('v(up_m50c6)-v(dn_m50c6)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_m50c6 integ par('v(up_m50c6)-v(dn_m50c6)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_m50c6 param='((-1)*i1_m50c6/vdd < -10p ? 1 : 0)+((-1)*i2_m50c6/vdd < -10p ? 1 : 0)+((-1)*i3_m50c6/vdd < -10p ? 1 : 0)+((-1)*i4_m50c6/vdd < -10p ? 1 : 0)'
.meas tran good_m50c6 param='(abs((-1)*i1_m50c6/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i2_m50c6/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i3_m50c6/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i4_m50c6/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_m50c6 param='good_m50c6 >= 2 ? 1 : 0'
.meas tran i1_m50c7 integ par('v(up_m50c7)-v(dn_m50c7)') from={tw0+1*tper} to={tw0+2*tper}
.meas tran i2_m50c7 integ par('v(up_m50c7)-v(dn_m50c7)') from={tw0+2*tper} to={tw0+3*tper}
.meas tran i3_m50c7 integ par('v(up_m50c7)-v(dn_m50c7)') from={tw0+3*tper} to={tw0+4*tper}
.meas tran i4_m50c7 integ par('v(up_m50c7)-v(dn_m50c7)') from={tw0+4*tper} to={tw0+5*tper}
.meas tran wrong_m50c7 param='((-1)*i1_m50c7/vdd < -10p ? 1 : 0)+((-1)*i2_m50c7/vdd < -10p ? 1 : 0)+((-1)*i3_m50c7/vdd < -10p ? 1 : 0)+((-1)*i4_m50c7/vdd < -10p ? 1 : 0)'
.meas tran good_m50c7 param='(abs((-1)*i1_m50c7/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i2_m50c7/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i3_m50c7/vdd-50p) < 5p ? 1 : 0)+(abs((-1)*i4_m50c7/vdd-50p) < 5p ? 1 : 0)'
.meas tran track_m50c7 param='good_m50c7 >= 2 ? 1 : 0'
.meas tran clear_wrong_sign param='wrong_p50c0+wrong_p50c1+wrong_p50c2+wrong_p50c3+wrong_p50c4+wrong_p50c5+wrong_p50c6+wrong_p50c7+wrong_m50c0+wrong_m50c1+wrong_m50c2+wrong_m50c3+wrong_m50c4+wrong_m50c5+wrong_m50c6+wrong_m50c7'
.meas tran clear_good_pairs param='good_p50c0+good_p50c1+good_p50c2+good_p50c3+good_p50c4+good_p50c5+good_p50c6+good_p50c7+good_m50c0+good_m50c1+good_m50c2+good_m50c3+good_m50c4+good_m50c5+good_m50c6+good_m50c7'
.meas tran clear_released_ok param='track_p50c0+track_p50c1+track_p50c2+track_p50c3+track_p50c4+track_p50c5+track_p50c6+track_p50c7+track_m50c0+track_m50c1+track_m50c2+track_m50c3+track_m50c4+track_m50c5+track_m50c6+track_m50c7'
.meas tran clear_releases param='16'
