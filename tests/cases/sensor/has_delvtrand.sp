.subckt skew_sensor in out vdd vss
Nsmall out in vss vss nmos_rvt nfin=1 l=20n delvtrand=0.01
.ends skew_sensor
