.subckt delay_line in out vc band0 band1 band2 run nb_min nb_band vdd vss

* run latch, transparent while in is low
Npi in_b in vdd vdd pmos_rvt nfin=1 l=20n        $ latch clock only
Nni in_b in vss vss nmos_rvt nfin=1 l=20n        $ latch clock only
Npl1 l1 in vdd vdd pmos_rvt nfin=1 l=20n         $ minimum, capacitive load
Npl2 run_b run l1 vdd pmos_rvt nfin=1 l=20n      $ minimum, capacitive load
Nnl2 run_b run l2 vss nmos_rvt nfin=1 l=20n      $ minimum, capacitive load
Nnl1 l2 in_b vss vss nmos_rvt nfin=1 l=20n       $ minimum, capacitive load
Npq run_q run_b vdd vdd pmos_rvt nfin=1 l=20n    $ drives gate and keeper
Nnq run_q run_b vss vss nmos_rvt nfin=1 l=20n    $ drives gate and keeper
Npk1 k1 in_b vdd vdd pmos_rvt nfin=1 l=20n       $ keeper, clocked, no fight
Npk2 run_b run_q k1 vdd pmos_rvt nfin=1 l=20n    $ keeper, clocked, no fight
Nnk2 run_b run_q k2 vss nmos_rvt nfin=1 l=20n    $ keeper, clocked, no fight
Nnk1 k2 in vss vss nmos_rvt nfin=1 l=20n         $ keeper, clocked, no fight

* clock gate, in nand run_q
Npg1 gated_b in vdd vdd pmos_rvt nfin=2 l=20n    $ balances rise against fall
Npg2 gated_b run_q vdd vdd pmos_rvt nfin=2 l=20n $ balances rise against fall
Nng1 gated_b in g1 vss nmos_rvt nfin=4 l=20n     $ series stack, sized up
Nng2 g1 run_q vss vss nmos_rvt nfin=4 l=20n      $ series stack, sized up

* fine cells, one starving device under both pull-downs
Npa1 m1 gated_b vdd vdd pmos_rvt nfin=6 l=20n    $ wins early against the held switch
Nna1 m1 gated_b s1 vss nmos_rvt nfin=1 l=20n     $ small source and drain charge
Npb1 x1 m1 vdd vdd pmos_rvt nfin=3 l=20n         $ evens rise against fall at ss
Nnb1 x1 m1 s1 vss nmos_rvt nfin=1 l=20n          $ small source and drain charge
Nst1 s1 nfine vss vss nmos_rvt nfin=4 l=40n      $ 1:1 fine copy
Npa2 m2 x1 vdd vdd pmos_rvt nfin=6 l=20n         $ wins early against the held switch
Nna2 m2 x1 s2 vss nmos_rvt nfin=1 l=20n          $ small source and drain charge
Npb2 x2 m2 vdd vdd pmos_rvt nfin=3 l=20n         $ evens rise against fall at ss
Nnb2 x2 m2 s2 vss nmos_rvt nfin=1 l=20n          $ small source and drain charge
Nst2 s2 nfine vss vss nmos_rvt nfin=4 l=40n      $ 1:1 fine copy

* fine reference, vc leg plus minimum leg
Nvr pfine vc vss vss nmos_rvt nfin=4 l=100n      $ about 5.3 uA at vmid
Nmr pfine nb_min vss vss nmos_rvt nfin=16 l=500n $ about 1.6 uA floor
Npf pfine pfine vdd vdd pmos_rvt nfin=20 l=20n   $ mirror diode, own supply
Npn nfine pfine vdd vdd pmos_rvt nfin=16 l=20n   $ copies 4/5 to nmos side
Nnf nfine nfine vss vss nmos_rvt nfin=4 l=40n    $ mirror diode for legs

* band cells, one starving device under both pull-downs
Npa3 m3 x2 vdd vdd pmos_rvt nfin=6 l=20n         $ wins early against the held switch
Nna3 m3 x2 s3 vss nmos_rvt nfin=1 l=20n          $ small source and drain charge
Npb3 x3 m3 vdd vdd pmos_rvt nfin=3 l=20n         $ evens rise against fall at ss
Nnb3 x3 m3 s3 vss nmos_rvt nfin=1 l=20n          $ small source and drain charge
Nst3 s3 nband vss vss nmos_rvt nfin=4 l=40n      $ 4/9 of the band current
Npa4 m4 x3 vdd vdd pmos_rvt nfin=6 l=20n         $ wins early against the held switch
Nna4 m4 x3 s4 vss nmos_rvt nfin=1 l=20n          $ small source and drain charge
Npb4 x4 m4 vdd vdd pmos_rvt nfin=3 l=20n         $ evens rise against fall at ss
Nnb4 x4 m4 s4 vss nmos_rvt nfin=1 l=20n          $ small source and drain charge
Nst4 s4 nband vss vss nmos_rvt nfin=4 l=40n      $ 4/9 of the band current

* band mirror
Npd pband pband vdd vdd pmos_rvt nfin=36 l=20n   $ sums band units, low drop
Npm nband pband vdd vdd pmos_rvt nfin=32 l=20n   $ copies 8/9 to nmos side
Nnd nband nband vss vss nmos_rvt nfin=8 l=40n    $ mirror diode for legs

* output
Npo out x4 vdd vdd pmos_rvt nfin=4 l=20n         $ trip raised for the slow fall of x4
Nno out x4 vss vss nmos_rvt nfin=2 l=20n         $ trip raised for the slow fall of x4

* band units on nb_band, about 0.08 uA a fin at tt
* Unit k conducts while the band is below k. The widths follow the reciprocal
* of the wanted delay, so every band adds about 9.5 ps.
Nub pband nb_band vss vss nmos_rvt nfin=59 l=100n $ band 7 current
Nu4 d4 nb_band vss vss nmos_rvt nfin=38 l=100n   $ step 3 to 4
Ns4 pband band2_b d4 vss nmos_rvt nfin=4 l=20n   $ carries units 1-4
Nu3 d3 nb_band vss vss nmos_rvt nfin=29 l=100n   $ step 2 to 3
Ns3a d4 band1_b d3 vss nmos_rvt nfin=4 l=20n     $ low drop switch
Ns3b d4 band0 d3 vss nmos_rvt nfin=4 l=20n       $ low drop switch
Nu2 d2 nb_band vss vss nmos_rvt nfin=52 l=100n   $ step 1 to 2
Ns2 d4 band1_b d2 vss nmos_rvt nfin=4 l=20n      $ low drop switch
Nu1 d1 nb_band vss vss nmos_rvt nfin=154 l=100n  $ step 0 to 1
Ns1 d2 band0_b d1 vss nmos_rvt nfin=4 l=20n      $ low drop switch
Nu5 d5 nb_band vss vss nmos_rvt nfin=17 l=100n   $ step 4 to 5
Ns5a pband band2_b d5 vss nmos_rvt nfin=1 l=20n  $ small unit current
Ns5b pband band1 e5 vss nmos_rvt nfin=1 l=20n    $ small unit current
Ns5c e5 band0_b d5 vss nmos_rvt nfin=1 l=20n     $ small unit current
Nu6 d6 nb_band vss vss nmos_rvt nfin=11 l=100n   $ step 5 to 6
Ns6a pband band2_b d6 vss nmos_rvt nfin=1 l=20n  $ small unit current
Ns6b pband band1 d6 vss nmos_rvt nfin=1 l=20n    $ small unit current
Nu7 d7 nb_band vss vss nmos_rvt nfin=9 l=100n    $ step 6 to 7
Ns7a pband band2_b d7 vss nmos_rvt nfin=1 l=20n  $ small unit current
Ns7b pband band1 d7 vss nmos_rvt nfin=1 l=20n    $ small unit current
Ns7c pband band0 d7 vss nmos_rvt nfin=1 l=20n    $ small unit current

* band code inverters
Np2 band2_b band2 vdd vdd pmos_rvt nfin=1 l=20n  $ static gate load only
Nn2 band2_b band2 vss vss nmos_rvt nfin=1 l=20n  $ static gate load only
Np1 band1_b band1 vdd vdd pmos_rvt nfin=1 l=20n  $ static gate load only
Nn1 band1_b band1 vss vss nmos_rvt nfin=1 l=20n  $ static gate load only
Np0 band0_b band0 vdd vdd pmos_rvt nfin=1 l=20n  $ static gate load only
Nn0 band0_b band0 vss vss nmos_rvt nfin=1 l=20n  $ static gate load only

* local wiring
Cx1 in_b vss {c_local*cap_scale}
Cx2 l1 vss {c_local*cap_scale}
Cx3 l2 vss {c_local*cap_scale}
Cx4 run_b vss {c_local*cap_scale}
Cx5 run_q vss {c_local*cap_scale}
Cx6 k1 vss {c_local*cap_scale}
Cx7 k2 vss {c_local*cap_scale}
Cx8 gated_b vss {c_local*cap_scale}
Cx9 g1 vss {c_local*cap_scale}
Cx10 m1 vss {c_local*cap_scale}
Cx11 s1 vss {c_local*cap_scale}
Cx12 x1 vss {c_local*cap_scale}
Cx13 m2 vss {c_local*cap_scale}
Cx14 s2 vss {c_local*cap_scale}
Cx15 x2 vss {c_local*cap_scale}
Cx16 m3 vss {c_local*cap_scale}
Cx17 s3 vss {c_local*cap_scale}
Cx18 x3 vss {c_local*cap_scale}
Cx19 m4 vss {c_local*cap_scale}
Cx20 s4 vss {c_local*cap_scale}
Cx21 x4 vss {c_local*cap_scale}
Cx22 pfine vss {c_local*cap_scale}
Cx23 nfine vss {c_local*cap_scale}
Cx24 pband vss {c_local*cap_scale}
Cx25 nband vss {c_local*cap_scale}
Cx26 d1 vss {c_local*cap_scale}
Cx27 d2 vss {c_local*cap_scale}
Cx28 d3 vss {c_local*cap_scale}
Cx29 d4 vss {c_local*cap_scale}
Cx30 d5 vss {c_local*cap_scale}
Cx31 e5 vss {c_local*cap_scale}
Cx32 d6 vss {c_local*cap_scale}
Cx33 d7 vss {c_local*cap_scale}
Cx34 band2_b vss {c_local*cap_scale}
Cx35 band1_b vss {c_local*cap_scale}
Cx36 band0_b vss {c_local*cap_scale}
.ends delay_line
