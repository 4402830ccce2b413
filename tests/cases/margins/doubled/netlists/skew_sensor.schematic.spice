.subckt skew_sensor a b up dn vdd vss
.ends
