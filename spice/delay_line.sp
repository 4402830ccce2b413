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

* fine section, both edges starved by vc
Nbp1 p1 pfine vdd vdd pmos_rvt nfin=3 l=20n      $ 1.5x fine reference
Nsp1 x1 gated_b p1 vdd pmos_rvt nfin=2 l=20n     $ switch, not limiting
Nsn1 x1 gated_b n1 vss nmos_rvt nfin=2 l=20n     $ switch, not limiting
Nbn1 n1 nfine vss vss nmos_rvt nfin=3 l=20n      $ 1.5x fine reference
Nbp2 p2 pfine vdd vdd pmos_rvt nfin=3 l=20n      $ 1.5x fine reference
Nsp2 x2 x1 p2 vdd pmos_rvt nfin=2 l=20n          $ switch, not limiting
Nsn2 x2 x1 n2 vss nmos_rvt nfin=2 l=20n          $ switch, not limiting
Nbn2 n2 nfine vss vss nmos_rvt nfin=3 l=20n      $ 1.5x fine reference
Nbp3 p3 pfine vdd vdd pmos_rvt nfin=3 l=20n      $ 1.5x fine reference
Nsp3 x3 x2 p3 vdd pmos_rvt nfin=2 l=20n          $ switch, not limiting
Nsn3 x3 x2 n3 vss nmos_rvt nfin=2 l=20n          $ switch, not limiting
Nbn3 n3 nfine vss vss nmos_rvt nfin=3 l=20n      $ 1.5x fine reference

* fine reference, vc leg plus minimum leg
Nvr pfine vc vss vss nmos_rvt nfin=2 l=40n       $ about 7.5 uA at vmid
Nmr pfine nb_min vss vss nmos_rvt nfin=2 l=40n   $ about 2 uA floor
Npf pfine pfine vdd vdd pmos_rvt nfin=2 l=20n    $ mirror diode, own supply
Npn nfine pfine vdd vdd pmos_rvt nfin=2 l=20n    $ copies reference to nmos
Nnf nfine nfine vss vss nmos_rvt nfin=2 l=20n    $ mirror diode for legs

* band section, both edges starved by band current
Nbp4 p4 pband vdd vdd pmos_rvt nfin=4 l=20n      $ 1:1 band current
Nsp4 x4 x3 p4 vdd pmos_rvt nfin=2 l=20n          $ switch, not limiting
Nsn4 x4 x3 n4 vss nmos_rvt nfin=2 l=20n          $ switch, not limiting
Nbn4 n4 nband vss vss nmos_rvt nfin=4 l=20n      $ 1:1 band current
Nbp5 p5 pband vdd vdd pmos_rvt nfin=4 l=20n      $ 1:1 band current
Nsp5 x5 x4 p5 vdd pmos_rvt nfin=2 l=20n          $ switch, not limiting
Nsn5 x5 x4 n5 vss nmos_rvt nfin=2 l=20n          $ switch, not limiting
Nbn5 n5 nband vss vss nmos_rvt nfin=4 l=20n      $ 1:1 band current
Nbp6 p6 pband vdd vdd pmos_rvt nfin=4 l=20n      $ 1:1 band current
Nsp6 x6 x5 p6 vdd pmos_rvt nfin=2 l=20n          $ switch, not limiting
Nsn6 x6 x5 n6 vss nmos_rvt nfin=2 l=20n          $ switch, not limiting
Nbn6 n6 nband vss vss nmos_rvt nfin=4 l=20n      $ 1:1 band current

* band mirror
Npd pband pband vdd vdd pmos_rvt nfin=4 l=20n    $ sums band units
Npm nband pband vdd vdd pmos_rvt nfin=4 l=20n    $ copies to nmos side
Nnd nband nband vss vss nmos_rvt nfin=4 l=20n    $ mirror diode for legs

* output
Npo out x6 vdd vdd pmos_rvt nfin=3 l=20n         $ drives tree input, balanced
Nno out x6 vss vss nmos_rvt nfin=3 l=20n         $ drives tree input, balanced

* band units on nb_band, 0.18 uA a fin at tt
* Unit k conducts while the band is below k. The widths follow the reciprocal
* of the wanted delay, so every band adds about 9.5 ps.
Nub pband nb_band vss vss nmos_rvt nfin=26 l=40n $ band 7 current
Nu4 d4 nb_band vss vss nmos_rvt nfin=9 l=40n     $ step 3 to 4
Ns4 pband band2_b d4 vss nmos_rvt nfin=4 l=20n   $ carries units 1-4
Nu3 d3 nb_band vss vss nmos_rvt nfin=13 l=40n    $ step 2 to 3
Ns3a d4 band1_b d3 vss nmos_rvt nfin=4 l=20n     $ low drop switch
Ns3b d4 band0 d3 vss nmos_rvt nfin=4 l=20n       $ low drop switch
Nu2 d2 nb_band vss vss nmos_rvt nfin=23 l=40n    $ step 1 to 2
Ns2 d4 band1_b d2 vss nmos_rvt nfin=4 l=20n      $ low drop switch
Nu1 d1 nb_band vss vss nmos_rvt nfin=68 l=40n    $ step 0 to 1
Ns1 d2 band0_b d1 vss nmos_rvt nfin=4 l=20n      $ low drop switch
Nu5 d5 nb_band vss vss nmos_rvt nfin=6 l=40n     $ step 4 to 5
Ns5a pband band2_b d5 vss nmos_rvt nfin=1 l=20n  $ small unit current
Ns5b pband band1 e5 vss nmos_rvt nfin=1 l=20n    $ small unit current
Ns5c e5 band0_b d5 vss nmos_rvt nfin=1 l=20n     $ small unit current
Nu6 d6 nb_band vss vss nmos_rvt nfin=5 l=40n     $ step 5 to 6
Ns6a pband band2_b d6 vss nmos_rvt nfin=1 l=20n  $ small unit current
Ns6b pband band1 d6 vss nmos_rvt nfin=1 l=20n    $ small unit current
Nu7 d7 nb_band vss vss nmos_rvt nfin=4 l=40n     $ step 6 to 7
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
Cx10 x1 vss {c_local*cap_scale}
Cx11 x2 vss {c_local*cap_scale}
Cx12 x3 vss {c_local*cap_scale}
Cx13 x4 vss {c_local*cap_scale}
Cx14 x5 vss {c_local*cap_scale}
Cx15 x6 vss {c_local*cap_scale}
Cx16 p1 vss {c_local*cap_scale}
Cx17 p2 vss {c_local*cap_scale}
Cx18 p3 vss {c_local*cap_scale}
Cx19 p4 vss {c_local*cap_scale}
Cx20 p5 vss {c_local*cap_scale}
Cx21 p6 vss {c_local*cap_scale}
Cx22 n1 vss {c_local*cap_scale}
Cx23 n2 vss {c_local*cap_scale}
Cx24 n3 vss {c_local*cap_scale}
Cx25 n4 vss {c_local*cap_scale}
Cx26 n5 vss {c_local*cap_scale}
Cx27 n6 vss {c_local*cap_scale}
Cx28 pfine vss {c_local*cap_scale}
Cx29 nfine vss {c_local*cap_scale}
Cx30 pband vss {c_local*cap_scale}
Cx31 nband vss {c_local*cap_scale}
Cx32 d1 vss {c_local*cap_scale}
Cx33 d2 vss {c_local*cap_scale}
Cx34 d3 vss {c_local*cap_scale}
Cx35 d4 vss {c_local*cap_scale}
Cx36 d5 vss {c_local*cap_scale}
Cx37 e5 vss {c_local*cap_scale}
Cx38 d6 vss {c_local*cap_scale}
Cx39 d7 vss {c_local*cap_scale}
Cx40 band2_b vss {c_local*cap_scale}
Cx41 band1_b vss {c_local*cap_scale}
Cx42 band0_b vss {c_local*cap_scale}
.ends delay_line
