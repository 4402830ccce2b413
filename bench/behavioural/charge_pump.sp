* behavioural charge pump for loop benches only

.subckt charge_pump up dn vca vcb trim0 trim1 trim2 trim3 bal0 bal1 bal2 bal3 bal4 bal5 cal pump_en preset vmid iref vdd vss

* load for the bias current, near a diode's voltage at 10 uA
rref iref vss {30k*res_scale}

* capacitor pair
cca vca vss {20f*cap_scale}
ccb vcb vss {20f*cap_scale}

* switch levels
* each input is read linearly from 30 % to 70 % of the supply, so a pulse delivers charge by its mid-level width
bup_on up_on vss v=min(max(2.5*v(up,vss)/max(v(vdd,vss), 0.1)-0.75, 0), 1)
bdn_on dn_on vss v=min(max(2.5*v(dn,vss)/max(v(vdd,vss), 0.1)-0.75, 0), 1)
bcode code vss v=(v(trim0,vss)+2*v(trim1,vss)+4*v(trim2,vss)+8*v(trim3,vss))/max(v(vdd,vss), 0.1)
bamps amps vss v=8.8u*(4+v(code,vss))/8
+ *(v(cal,vss) > v(vdd,vss)/2 ? 0.125 : 1)*(v(pump_en,vss) > v(vdd,vss)/2 ? 1 : 0)
rup_on up_on vss 1meg
rdn_on dn_on vss 1meg
rcode code vss 1meg
* the balance code scales the dn current by 2 % a step, bal5 the sign
bbal dn_scale vss v=1+0.02*(v(bal0,vss)+2*v(bal1,vss)+4*v(bal2,vss)+8*v(bal3,vss)+16*v(bal4,vss)-32*v(bal5,vss))/max(v(vdd,vss), 0.1)
rbal dn_scale vss 1meg
ramps amps vss 1meg

* steering
* up sinks from vca and sources into vcb, and each side fades out within 50 mV of a rail
bpa vca vss i=v(amps,vss)*(v(up_on,vss)*min(max(v(vca,vss)/50m, 0), 1)
+ -v(dn_scale,vss)*v(dn_on,vss)*min(max(v(vdd,vca)/50m, 0), 1))
bpb vcb vss i=v(amps,vss)*(v(dn_scale,vss)*v(dn_on,vss)*min(max(v(vcb,vss)/50m, 0), 1)
+ -v(up_on,vss)*min(max(v(vdd,vcb)/50m, 0), 1))

* common mode towards vmid, 20 ns on 20 fF
* the error is formed once and fed through linear sources, because current sources written as
* expressions of both capacitors kept the deck's operating point from converging
bcm cm_error vss v=(v(vca,vss)+v(vcb,vss))/2-v(vmid,vss)
gcma vca vss cm_error vss 1u
gcmb vcb vss cm_error vss 1u

* preset shorts both sides to vmid
bpra vca vmid i=(v(preset,vss) > v(vdd,vss)/2 ? 1m : 0)*v(vca,vmid)
bprb vcb vmid i=(v(preset,vss) > v(vdd,vss)/2 ? 1m : 0)*v(vcb,vmid)

.ends charge_pump
