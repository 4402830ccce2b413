replica bias start-up and outputs

* supply ramps from 0 V, enable of xon follows it, xlate waits
vsup vdd 0 pwl(0 0 2n {vdd})
rlate en_src en_late {200*res_scale}
vlate en_src 0 pwl(0 0 10n 0 10.02n {vdd})
xon vdd nb_min nb_band iref_pump vmid vc_hi vc_lo vdd 0 replica_bias
xlate en_late nb_min2 nb_band2 iref_pump2 vmid2 vc_hi2 vc_lo2 vdd 0 replica_bias

* pump input, the pump's reference diode
vpump iref_pump pump_in 0
Npump pump_in pump_in 0 0 nmos_rvt nfin=34 l=40n
vpump2 iref_pump2 pump_in2 0
Npump2 pump_in2 pump_in2 0 0 nmos_rvt nfin=34 l=40n

* two lines on nb_min and nb_band, band 0 is the heaviest load
vpf pfine 0 0.28
vpb pband 0 0.25
Nmin_a pfine nb_min 0 0 nmos_rvt nfin=2 l=40n
Nmin_b pfine nb_min 0 0 nmos_rvt nfin=2 l=40n
Nband_a pband nb_band 0 0 nmos_rvt nfin=154 l=40n
Nband_b pband nb_band 0 0 nmos_rvt nfin=154 l=40n

* fine reference of one line cell at vmid with its own mirror diode, read through vcell
* its own supply keeps it out of the supply current
vcsup vdd_cell 0 pwl(0 0 2n {vdd})
Ncell_p cell_d cell_d vdd_cell vdd_cell pmos_rvt nfin=2 l=20n
vcell cell_d cell 0
Ncell_vc cell vmid 0 0 nmos_rvt nfin=2 l=40n
Ncell_min cell nb_min 0 0 nmos_rvt nfin=2 l=40n

* vc window comparators, the pump preset switch and the pump's idle calibration units (2 x 7 x 24.3 fF)
cwin_hi vc_hi 0 {1f*cap_scale}
cwin_lo vc_lo 0 {1f*cap_scale}
cpreset vmid 0 {2f*cap_scale}
ccal_units vmid 0 {340.2f*cap_scale}
ccal_units2 vmid2 0 {340.2f*cap_scale}

.option method=trap
.tran 1p 150n 0 10p

.meas tran vmid find v(vmid) at=149.5n
.meas tran vmid_per_vdd param='vmid/vdd'
.meas tran vc_hi_ref find v(vc_hi) at=149.5n
.meas tran vc_lo_ref find v(vc_lo) at=149.5n
.meas tran vc_hi_mv find par('(v(vc_hi)-v(vmid))*1000') at=149.5n
.meas tran vc_lo_mv find par('(v(vmid)-v(vc_lo))*1000') at=149.5n
.meas tran nb_min find v(nb_min) at=149.5n
.meas tran nb_band find v(nb_band) at=149.5n
.meas tran iref_pump_ua find par('i(vpump)*1e6') at=149.5n
.meas tran pump_in find v(pump_in) at=149.5n
.meas tran cell_ua find par('i(vcell)*1e6') at=149.5n
.meas tran supply_ua_one_enabled find par('-i(vsup)*1e6') at=9.5n
.meas tran late_off_ua find par('i(vpump2)*1e6') at=9.5n
.meas tran late_off_vmid find v(vmid2) at=9.5n
.meas tran late_iref_ua find par('i(vpump2)*1e6') at=149.5n
.meas tran late_vmid find v(vmid2) at=149.5n

* xlate against the settled xon, from its enable edge
.meas tran late_t90 when par('i(vpump2)-0.9*i(vpump)')=0 rise=1 from=10n
.meas tran enable_settle_ns param='(late_t90-10.02e-9)*1e9'
.meas tran late_vmid_t90 when par('v(vmid2)-0.9*v(vmid)')=0 rise=1 from=10n
.meas tran vmid_settle_ns param='(late_vmid_t90-10.02e-9)*1e9'
.end
