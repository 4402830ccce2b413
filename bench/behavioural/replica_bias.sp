* behavioural replica bias for loop benches only

.subckt replica_bias enable nb_min nb_band iref_pump vmid vc_hi_ref vc_lo_ref vdd vss

* levels of the transistor bias at tt (bench bias, schematic)
benable on vss v=v(enable,vss) > v(vdd,vss)/2 ? 1 : 0
ron on vss 1meg
bmid vmid vss v=0.403*v(on,vss)
bhi vc_hi_ref vss v=0.511*v(on,vss)
blo vc_lo_ref vss v=0.296*v(on,vss)
bmin nb_min vss v=0.349*v(on,vss)
bband nb_band vss v=0.291*v(on,vss)

* pump reference current out of iref_pump
bpump vdd iref_pump i=10u*v(on,vss)

.ends replica_bias
