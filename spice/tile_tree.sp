.subckt tile_tree in leaf vdd vss extra=0

* stage 1
Nmp1 n1 in vdd vdd pmos_rvt nfin=3 l=20n  $ kit invx1 size
Nmn1 n1 in vss vss nmos_rvt nfin=3 l=20n  $ kit invx1 size
Nmp1d d1 n1 vdd vdd pmos_rvt nfin=9 l=20n  $ three fan-out loads in one
Nmn1d d1 n1 vss vss nmos_rvt nfin=9 l=20n  $ three fan-out loads in one
Cw1 n1 vss {c_tree_wire*cap_scale}
Cl1 n1 vss {c_local*cap_scale}
Cd1 d1 vss {c_local*cap_scale}

* stage 2
Nmp2 n2 n1 vdd vdd pmos_rvt nfin=3 l=20n  $ kit invx1 size
Nmn2 n2 n1 vss vss nmos_rvt nfin=3 l=20n  $ kit invx1 size
Nmp2d d2 n2 vdd vdd pmos_rvt nfin=9 l=20n  $ three fan-out loads in one
Nmn2d d2 n2 vss vss nmos_rvt nfin=9 l=20n  $ three fan-out loads in one
Cw2 n2 vss {c_tree_wire*cap_scale}
Cl2 n2 vss {c_local*cap_scale}
Cd2 d2 vss {c_local*cap_scale}

* stage 3
Nmp3 n3 n2 vdd vdd pmos_rvt nfin=3 l=20n  $ kit invx1 size
Nmn3 n3 n2 vss vss nmos_rvt nfin=3 l=20n  $ kit invx1 size
Nmp3d d3 n3 vdd vdd pmos_rvt nfin=9 l=20n  $ three fan-out loads in one
Nmn3d d3 n3 vss vss nmos_rvt nfin=9 l=20n  $ three fan-out loads in one
Cw3 n3 vss {c_tree_wire*cap_scale}
Ce3 n3 vss {extra*cap_scale}
Cl3 n3 vss {c_local*cap_scale}
Cd3 d3 vss {c_local*cap_scale}

* stage 4 drives the leaf
Nmp4 leaf n3 vdd vdd pmos_rvt nfin=3 l=20n  $ kit invx1 size
Nmn4 leaf n3 vss vss nmos_rvt nfin=3 l=20n  $ kit invx1 size
Nmp4d d4 leaf vdd vdd pmos_rvt nfin=9 l=20n  $ three fan-out loads in one
Nmn4d d4 leaf vss vss nmos_rvt nfin=9 l=20n  $ three fan-out loads in one
Cw4 leaf vss {c_tree_wire*cap_scale}
Ce4 leaf vss {extra*cap_scale}
Cd4 d4 vss {c_local*cap_scale}

.ends tile_tree
