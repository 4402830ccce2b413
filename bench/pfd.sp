skew sensor: net and minimum pulse, lead and outside against skew, clear released at eight phases

.option method=trap klu
.param tper=250p tedge=20p tda=60p
.param tw0={tda-110p}

* every case holds clear for two cycles, so that the retime flop has been set
* by the leaves before any release
.param trel={tda+75p+2*tper}

* uic: the operating point of this many sensors takes longer than the
* transient; every sensor starts from 0 V and settles while clear is held

* supplies: sensors, the zero-skew sensor alone, leaf drivers, loads
Vsen vsen 0 {vdd}
Vsen0 vsen0 0 {vdd}
Vdrv vdrv 0 {vdd}
Vld vld 0 {vdd}

* leaf B's pulse as a function of time: a pulse source at nine skews would set
* forty breakpoints a period, and each one cuts the time step of every case
.func leaf_level(t) {min(1, max(0, min((t-tper*floor(t/tper))/tedge, (tper/2+tedge-t+tper*floor(t/tper))/tedge)))}

* one case: leaves through 200 ohm and a kit inverter, clear released phase/8
* of a period after trel, pump gates of two INVx1 on up and dn, a flop input
* on lead and outside
.subckt pfd_case up dn lead outside vsen vdrv vld skew=0 phase=0
Vsa sa 0 pulse(0 {vdd} {tda} {tedge} {tedge} {tper/2-tedge} {tper})
Bsb sb 0 V = {vdd}*u(time-({tda+skew}))*leaf_level(time-({tda+skew}))
Rsa sa ina {200*res_scale}
Rsb sb inb {200*res_scale}
Xda 0 vdrv ina leafa INVx1_ASAP7_75t_R
Xdb 0 vdrv inb leafb INVx1_ASAP7_75t_R
Cla leafa 0 {c_leaf_wire*cap_scale}
Clb leafb 0 {c_leaf_wire*cap_scale}
Vclr clr 0 pwl(0 {vdd} {trel+phase*tper/8} {vdd} {trel+phase*tper/8+tedge} 0)
Rclr clr clear {200*res_scale}
Xdut leafa leafb 0 0 clear up dn lead outside vsen 0 skew_sensor
Xlup1 0 vld up lup1 INVx1_ASAP7_75t_R
Xlup2 0 vld up lup2 INVx1_ASAP7_75t_R
Cup up 0 {c_local*cap_scale}
Xldn1 0 vld dn ldn1 INVx1_ASAP7_75t_R
Xldn2 0 vld dn ldn2 INVx1_ASAP7_75t_R
Cdn dn 0 {c_local*cap_scale}
Clead lead 0 {0.5f*cap_scale}
Cout outside 0 {0.5f*cap_scale}
.ends pfd_case

* skews, released at phase 0
Xm20 up_m20 dn_m20 lead_m20 out_m20 vsen vdrv vld pfd_case skew=-20p
Xm6 up_m6 dn_m6 lead_m6 out_m6 vsen vdrv vld pfd_case skew=-6p
Xm2 up_m2 dn_m2 lead_m2 out_m2 vsen vdrv vld pfd_case skew=-2p
Xp0 up_p0 dn_p0 lead_p0 out_p0 vsen0 vdrv vld pfd_case skew=0
Xp2 up_p2 dn_p2 lead_p2 out_p2 vsen vdrv vld pfd_case skew=2p
Xp6 up_p6 dn_p6 lead_p6 out_p6 vsen vdrv vld pfd_case skew=6p
Xp20 up_p20 dn_p20 lead_p20 out_p20 vsen vdrv vld pfd_case skew=20p

* +50 and -50 ps, released at eight phases; phase 0 also gives the +-50 ps figures
Xp50 up_p50 dn_p50 lead_p50 out_p50 vsen vdrv vld pfd_case skew=50p phase=0
Xp50c1 up_p50c1 dn_p50c1 lead_p50c1 out_p50c1 vsen vdrv vld pfd_case skew=50p phase=1
Xp50c2 up_p50c2 dn_p50c2 lead_p50c2 out_p50c2 vsen vdrv vld pfd_case skew=50p phase=2
Xp50c3 up_p50c3 dn_p50c3 lead_p50c3 out_p50c3 vsen vdrv vld pfd_case skew=50p phase=3
Xp50c4 up_p50c4 dn_p50c4 lead_p50c4 out_p50c4 vsen vdrv vld pfd_case skew=50p phase=4
Xp50c5 up_p50c5 dn_p50c5 lead_p50c5 out_p50c5 vsen vdrv vld pfd_case skew=50p phase=5
Xp50c6 up_p50c6 dn_p50c6 lead_p50c6 out_p50c6 vsen vdrv vld pfd_case skew=50p phase=6
Xp50c7 up_p50c7 dn_p50c7 lead_p50c7 out_p50c7 vsen vdrv vld pfd_case skew=50p phase=7
Xm50 up_m50 dn_m50 lead_m50 out_m50 vsen vdrv vld pfd_case skew=-50p phase=0
Xm50c1 up_m50c1 dn_m50c1 lead_m50c1 out_m50c1 vsen vdrv vld pfd_case skew=-50p phase=1
Xm50c2 up_m50c2 dn_m50c2 lead_m50c2 out_m50c2 vsen vdrv vld pfd_case skew=-50p phase=2
Xm50c3 up_m50c3 dn_m50c3 lead_m50c3 out_m50c3 vsen vdrv vld pfd_case skew=-50p phase=3
Xm50c4 up_m50c4 dn_m50c4 lead_m50c4 out_m50c4 vsen vdrv vld pfd_case skew=-50p phase=4
Xm50c5 up_m50c5 dn_m50c5 lead_m50c5 out_m50c5 vsen vdrv vld pfd_case skew=-50p phase=5
Xm50c6 up_m50c6 dn_m50c6 lead_m50c6 out_m50c6 vsen vdrv vld pfd_case skew=-50p phase=6
Xm50c7 up_m50c7 dn_m50c7 lead_m50c7 out_m50c7 vsen vdrv vld pfd_case skew=-50p phase=7

.tran 1p {tw0+7*tper+10p} 0 2p uic

.control
set num_threads=1
run

* cycle k runs from cycle0+k*period, as tw0 and tper above; a release at
* phase 0 gives its first pair in cycle 3, and the figures against skew are
* read from the second pair, in cycle 4
let cycle0 = -50e-12
let period = 250e-12
let read_from = cycle0+4*period
let read_to = read_from+period
meas tran supply find v(vsen) at=$&read_from
let half = supply/2

* net pulse up - dn in ps, pulse widths at vdd/2, lead and outside in units
* of vdd at the end of the cycle; the shorter pulse is the minimum pulse
compose skews values (-50) (-20) (-6) (-2) 0 2 6 20 50
let index = 0
let sum_sn = 0
let sum_ss = 0
let sum_n = 0
foreach case m50 m20 m6 m2 p0 p2 p6 p20 p50
  let pulse_{$case} = v(up_{$case})-v(dn_{$case})
  meas tran int_{$case} integ pulse_{$case} from=$&read_from to=$&read_to
  meas tran wu_{$case} trig v(up_{$case}) val=$&half rise=1 from=$&read_from targ v(up_{$case}) val=$&half fall=1 from=$&read_from
  meas tran wd_{$case} trig v(dn_{$case}) val=$&half rise=1 from=$&read_from targ v(dn_{$case}) val=$&half fall=1 from=$&read_from
  meas tran vlead_{$case} find v(lead_{$case}) at=$&read_to
  meas tran vout_{$case} find v(out_{$case}) at=$&read_to
  let net = int_{$case}/supply*1e12
  let sum_sn = sum_sn+skews[index]*net
  let sum_ss = sum_ss+skews[index]*skews[index]
  let sum_n = sum_n+net
  let shorter = ((wu_{$case} lt wd_{$case})*wu_{$case}+(wu_{$case} ge wd_{$case})*wd_{$case})*1e12
  let lead = vlead_{$case}/supply
  let outside = vout_{$case}/supply
  echo net_{$case}_ps = $&net
  echo min_{$case}_ps = $&shorter
  echo lead_{$case} = $&lead
  echo outside_{$case} = $&outside
  let index = index+1
end

* least-squares gain and offset over the nine skews
let gain = sum_sn/sum_ss
let offset_ps = sum_n/length(skews)
echo gain = $&gain
echo offset_ps = $&offset_ps

* sensor power at zero skew in the read cycle
let sensor_current = i(vsen0)
meas tran isen0 avg sensor_current from=$&read_from to=$&read_to
let power_uw = -isen0*supply*1e6
echo power_uw = $&power_uw

* clear release: cycles 3 to 6 hold every release and at least three full
* periods after it; a wrong sign is over 10 ps of net pulse against the skew,
* a good pair is within 5 ps of it, and a release tracks once two pairs are good
let clear_wrong_sign = 0
let clear_good_pairs = 0
let clear_released_ok = 0
compose signs values 1 1 1 1 1 1 1 1 (-1) (-1) (-1) (-1) (-1) (-1) (-1) (-1)
let index = 0
foreach case p50 p50c1 p50c2 p50c3 p50c4 p50c5 p50c6 p50c7 m50 m50c1 m50c2 m50c3 m50c4 m50c5 m50c6 m50c7
  let pulse_{$case} = v(up_{$case})-v(dn_{$case})
  let good = 0
  foreach cycle 3 4 5 6
    let from = cycle0+$cycle*period
    let to = from+period
    meas tran i{$cycle}_{$case} integ pulse_{$case} from=$&from to=$&to
    let net = signs[index]*i{$cycle}_{$case}/supply
    let clear_wrong_sign = clear_wrong_sign+(net lt (-10e-12))
    let good = good+(abs(net-50e-12) lt 5e-12)
  end
  let clear_good_pairs = clear_good_pairs+good
  let clear_released_ok = clear_released_ok+(good ge 2)
  let index = index+1
end
let clear_releases = length(signs)
echo clear_wrong_sign = $&clear_wrong_sign
echo clear_good_pairs = $&clear_good_pairs
echo clear_released_ok = $&clear_released_ok
echo clear_releases = $&clear_releases
.endc

.end
