.subckt skew_sensor in out vdd vss
Nsmall out in vss vss nmos_rvt l=20n
.ends skew_sensor
