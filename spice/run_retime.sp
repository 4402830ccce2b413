.subckt run_retime clk run run_q vdd vss

* clock phases
Npc1 clk_b clk vdd vdd pmos_rvt nfin=1 l=20n      $ light load on the clock
Nnc1 clk_b clk vss vss nmos_rvt nfin=1 l=20n      $ light load on the clock
Npc2 clk_d clk_b vdd vdd pmos_rvt nfin=1 l=20n    $ drives four clocked gates
Nnc2 clk_d clk_b vss vss nmos_rvt nfin=1 l=20n    $ drives four clocked gates

* master, transparent while clk is low
Npm1 m1 run vdd vdd pmos_rvt nfin=1 l=20n         $ minimum, run is slow
Npm2 master clk_d m1 vdd pmos_rvt nfin=1 l=20n    $ minimum, run is slow
Nnm2 master clk_b m2 vss nmos_rvt nfin=1 l=20n    $ minimum, run is slow
Nnm1 m2 run vss vss nmos_rvt nfin=1 l=20n         $ minimum, run is slow
Npm3 master_b master vdd vdd pmos_rvt nfin=1 l=20n $ feeds keeper only
Nnm3 master_b master vss vss nmos_rvt nfin=1 l=20n $ feeds keeper only
Npk1 k1 master_b vdd vdd pmos_rvt nfin=1 l=20n    $ keeper, clocked, no fight
Npk2 master clk_b k1 vdd pmos_rvt nfin=1 l=20n    $ keeper, clocked, no fight
Nnk2 master clk_d k2 vss nmos_rvt nfin=1 l=20n    $ keeper, clocked, no fight
Nnk1 k2 master_b vss vss nmos_rvt nfin=1 l=20n    $ keeper, clocked, no fight

* slave, transparent while clk is high
Nps1 s1 master vdd vdd pmos_rvt nfin=1 l=20n      $ one gate and a keeper load
Nps2 slave clk_b s1 vdd pmos_rvt nfin=1 l=20n     $ one gate and a keeper load
Nns2 slave clk_d s2 vss nmos_rvt nfin=1 l=20n     $ one gate and a keeper load
Nns1 s2 master vss vss nmos_rvt nfin=1 l=20n      $ one gate and a keeper load
Nps3 slave_b slave vdd vdd pmos_rvt nfin=1 l=20n  $ feeds keeper and driver
Nns3 slave_b slave vss vss nmos_rvt nfin=1 l=20n  $ feeds keeper and driver
Npk3 k3 slave_b vdd vdd pmos_rvt nfin=1 l=20n     $ keeper, clocked, no fight
Npk4 slave clk_d k3 vdd pmos_rvt nfin=1 l=20n     $ keeper, clocked, no fight
Nnk4 slave clk_b k4 vss nmos_rvt nfin=1 l=20n     $ keeper, clocked, no fight
Nnk3 k4 slave_b vss vss nmos_rvt nfin=1 l=20n     $ keeper, clocked, no fight

* driver to both line gates
Npq run_q slave_b vdd vdd pmos_rvt nfin=2 l=20n   $ two latch inputs and the wire
Nnq run_q slave_b vss vss nmos_rvt nfin=2 l=20n   $ two latch inputs and the wire

* local wiring
Cx1 clk_b vss {c_local*cap_scale}
Cx2 clk_d vss {c_local*cap_scale}
Cx3 m1 vss {c_local*cap_scale}
Cx4 m2 vss {c_local*cap_scale}
Cx5 master vss {c_local*cap_scale}
Cx6 master_b vss {c_local*cap_scale}
Cx7 k1 vss {c_local*cap_scale}
Cx8 k2 vss {c_local*cap_scale}
Cx9 s1 vss {c_local*cap_scale}
Cx10 s2 vss {c_local*cap_scale}
Cx11 slave vss {c_local*cap_scale}
Cx12 slave_b vss {c_local*cap_scale}
Cx13 k3 vss {c_local*cap_scale}
Cx14 k4 vss {c_local*cap_scale}
.ends run_retime
