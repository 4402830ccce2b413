.subckt xspice in out vdd vss
Ainv in out inv_ideal
.model inv_ideal d_inverter(rise_delay=1p fall_delay=1p)
.ends xspice
