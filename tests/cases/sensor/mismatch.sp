* a small sensor for the mismatch copies

.subckt skew_sensor in out vdd vss
* inverter and a wide pull-down
Nsmall out in vss vss nmos_rvt nfin=1 l=20n   $ one fin
Nlarge out in vss vss nmos_rvt nfin=16 l=20n   $ sixteen fins
Npull out in vdd vdd pmos_rvt
+ nfin=4 l=20n
Rb out vss {1g*res_scale}
Cx out vss {c_local*cap_scale}
.ends skew_sensor
