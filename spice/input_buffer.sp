.subckt input_buffer in out_a out_b out_div vdd vss

* input stage
Nmp1 mid in vdd vdd pmos_rvt nfin=4 l=20n  $ light load on the 200 ohm source
Nmn1 mid in vss vss nmos_rvt nfin=3 l=20n  $ balances rise and fall
Cmid mid vss {c_local*cap_scale}

* matched output drivers from one node
Nmpa out_a mid vdd vdd pmos_rvt nfin=4 l=20n  $ same as the other two
Nmna out_a mid vss vss nmos_rvt nfin=3 l=20n  $ same as the other two
Nmpb out_b mid vdd vdd pmos_rvt nfin=4 l=20n  $ copy of the a driver
Nmnb out_b mid vss vss nmos_rvt nfin=3 l=20n  $ copy of the a driver
Nmpd out_div mid vdd vdd pmos_rvt nfin=4 l=20n  $ copy of the a driver
Nmnd out_div mid vss vss nmos_rvt nfin=3 l=20n  $ copy of the a driver

.ends input_buffer
