Delay line design failures
==========================

All figures are from the schematic. The sweeps named "scratch" were transient runs of the
line alone with the testbench's source, load and bias levels, made outside the project
benches while sizing; the others are bench ``tune``.

Band by switched varactors
--------------------------

A first band section added NMOS varactors (gate on the cell node, source and drain on a
decoded band bit) to two band cells. With 28 fins of varactor per node the whole band range
was 26 ps at tt, and the off state of the varactors alone doubled the band-0 delay of its
node (scratch sweep, tt). The on/off capacitance ratio of the kit FinFET is near two, so a
70 ps range would cost more delay at band 0 than the line has. The band is now a current
DAC with the delay set by the reciprocal of the current.

Band and vc legs under the same inverter
----------------------------------------

With the vc leg, the minimum leg and the band leg in parallel under every NMOS, the delay
is Q/I, so equal current units give band steps that grow as the square of the delay, and
the vc gain also scales with the square of the delay, which moves the loop gain by several
times across bands. The eight-inverter first cut also gave only 25 ps of fine range and
11 ps of band range at 138 ps (scratch sweep, tt). The line now has a fine section and a
band section in series, and the band units are weighted along the reciprocal of the delay
so each band adds 8.2 to 10.1 ps at tt. The fine range at tt is 69 ps at band 0 and 63 ps at band 7
(bench ``tune``).

Mixed starving inside one inverter
----------------------------------

Starving the fall of every inverter by vc and its rise by the band current gave 14 to
29 ps between rising- and falling-edge delays at vc 0.32 V, and the fine range fell from
31 ps at band 0 to 22 ps at band 7 (scratch sweep, tt). A slow vc fall slows the band rise
that follows it, so the sections did not add. Each section now starves both edges of its
own inverters from one reference (vc and nb_min for the fine section, the DAC for the band
section), mirrored through PMOS from the line's own supply.

Pulses lost on slow nodes
-------------------------

With two fine and two band inverters, a band current of two unit fins gave 380 ps of
delay and lost output pulses, and at band 7 and vc 0.32 V the two edges differed by 18 ps
(scratch sweep, tt). A node that needs more than about 45 ps to reach mid-supply does not
finish its swing inside the 125 ps half period. The line has three fine and three band
inverters, so no node is slower than about 35 ps at tt.

Operating point not found
-------------------------

A sweep deck with six line instances failed its operating point ("timestep too small")
for some band codes (scratch, tt). The run latch is bistable and the bias mirrors have a
zero-current state. The testbench ramps the supply from 0 V in 50 ps, and all delays are
taken from the third clock cycle on.

Band DAC headroom at ss
-----------------------

At ss the band range was 52 ps against 64 ps at tt (scratch sweep with the ss bias
levels), because the largest units left the 2-fin PMOS diode with too little drain voltage
for three series switches. The band mirror and the leg devices went to 4 fins and the
switches of units 1 to 4 to 4 fins. The steps were then 8.2 to 10.1 ps at tt and 7.3 to
8.3 ps at ss (scratch sweeps with each corner's bias levels), under the 8 ps target at ss.
Scratch sweeps of every band at vmid gave 7.0 to 8.2 ps at ss and 100 C. This is open.

Fine range at ss
----------------

The fine range at band 4 over vmid +-100 mV read 46 ps at ss on an earlier revision
(scratch sweeps). Before the supply repair, scratch sweeps of every band held at vmid and
at both ends of the VC window (vmid +-0.155 vdd) gave 77 to 83 ps at tt, 63.5 to 68 ps at ss
and 73 to 80 ps at ff on the falling edge, so the line meets the 60 ps budget at every
corner. Adjacent bands overlap by more than 85 % at every corner.

Delay against the line supply
-----------------------------

A 35 mV step on vdd_b moved the skew 11.5 ps at tt, 17.2 ps at ss and 7.2 ps at ff (bench
``loop``), because the line's delay falls with its own supply as the tree's does. Bench
``supply`` gives the change of line B plus tree B for +35 and -35 mV on their supply.

.. list-table::
   :header-rows: 1

   * - figure (bench ``supply``, schematic)
     - tt
     - ss
     - ff
   * - band 2, falling edge, +35 / -35 mV (ps)
     - -7.5 / +9.7
     - -12.4 / +15.6
     - -4.0 / +5.3
   * - worst of bands 0, 2 and 4, both edges (ps)
     - 11.5
     - 18.3
     - 6.5

The loop figures are from the whole run on revision f97686c, and the bench ``supply``
figures from ``signoff sim`` runs of this revision. Two causes were found with scratch
sweeps of line B and tree B at band 2 and vmid.

The starving current grows with vdd_b. The reference legs hang from the PMOS diode, whose
drain follows vdd_b, and the PMOS copies into the NMOS diodes have their drains at a
ground-referenced level, so the NMOS side rises about 3 % for 35 mV.

A constant current does not help by itself. With ideal current sources in place of the
starving devices the line moved only +0.3 ps for +35 mV at tt. In a chain where every stage
is starved on both sides, the next stage starts to move once its pulling switch turns on, a
threshold away from the rail that the starved node leaves, so the starved swing stays near
|Vt| whatever the supply. At 0.7 V the holding switch of an RVT stage lets go before the
pulling one is on.

With SLVT switches the pulling switch conducts well before the holding one lets go, so each
starved node swings nearly to the far rail at the starving current. The stage delay then
grows with the supply, and the more so where the threshold is high, as the tree's
sensitivity does. With ideal sources this gave +6.4 ps for +35 mV at tt. The attempts below
added cascodes so that the real current follows vdd_b less, and a 3-fin minimum leg to bound
the delay at the low end of the VC window. None is in the netlist, because each lost the dc
point or a pulse somewhere. The figures of benches ``loop``, ``model`` and ``supply`` in the
table are from ``signoff sim`` runs with the attempt in place of the netlist.

.. list-table::
   :header-rows: 1

   * - attempt
     - result
     - why it was not kept
   * - PMOS copy into the fine NMOS diode cascoded, switches RVT (scratch, tt)
     - line -1.9 ps for +35 mV (was -2.5), no change at ss
     - too small
   * - one-sided starved stages of alternating type, or a starved stage and a plain inverter, ideal sources (scratch, tt)
     - line -1.3 and -1.8 ps
     - the extra unstarved transitions fall with vdd, and a one-sided chain distorts the pulse width by its own delay
   * - SLVT switches, legs, both NMOS copies and the band units cascoded
     - line +5.0 ps at tt; line plus tree within 3.9 ps at tt and 9.9 ps at ss (scratch, band 2)
     - the cascoded fine copy weakened the NMOS side at low VC, a 30 ps rise against fall difference at band 7 and VC low at ss and 0 C, where band 7 lost pulses in the block fits of bench ``model``
   * - as above with the fine copy not cascoded
     - bench ``loop``: 7.2 ps at tt and 12.8 ps at ss, all other rows met; bench ``model`` met at tt, ss and ff
     - the start fit of bench ``loop`` found no dc point at ff
   * - as above without the cascode over the band units
     - bench ``loop``: 10.9 ps at tt, 14.5 ps at ss and 7.5 ps at ff, all other rows met; bench ``supply`` worst 7.0, 13.0 and 3.3 ps
     - the block fits of bench ``model`` found no dc point for the idle pump with its line loads at ss and 0 C

In the last attempt the fits of bench ``loop`` gave a line_vdd of +128 ps/V at tt, +85 ps/V
at ss and +132 ps/V at ff (against -66 ps/V at tt and -118 ps/V at ss before), a fine range
over the VC window of 79.4, 62.0 and 76.8 ps and band steps of 11.1 to 12.6, 9.0 to 11.9
and 9.6 to 13.6 ps. At ss the tree moves 9.8 ps on the falling edge for -35 mV and the line
took back only 0.4 ps of it at band 2. The SLVT switches with a starving current that
follows vdd_b less are the direction, but the cascode bias needs a start-up or a dc path
that the block fits and the start fit of bench ``loop`` can find at every corner. This is
open.

Edges lost under mismatch
-------------------------

The seed run of bench ``line`` on revisions c30fd1c (tt and ss) and b589953 (ff, the same
bench) (30 dies, each with its own replica bias, retime flop and two lines held at that
bias, schematic) lost or added leaf edges on 28 dies at tt and ff and 26 at ss. At band 7
with VC at vc_lo_ref only the two dies whose nb_min sat above 0.38 V passed every edge at tt
(nominal 0.349 V). At band 4 and vmid, every die whose nb_band sat below 0.26 V lost edges
at tt (nominal 0.291 V), and band 0 at vc_hi_ref lost none at any of the three corners. On
the dies that ran at vmid, the rising-edge skew at the falling-edge null spread with a sigma
of 22.6 ps at tt and 29.6 ps at ss and reached 44.6 and 96.9 ps (76.9 ps at ff). The sweep
of make line-seeds at tt on b589953 lost edges at every band and VC level but band 0 at
vc_hi_ref, from 6 on band 0 at vmid to 247 on band 7 at vc_lo_ref. The causes are those of
design review rows R21, R37 and R38: the band and minimum currents leave the replica bias
through one-fin mirrors in weak inversion, and each line starves its rising and falling
edges through separate mirrors. The fix is the resize of both blocks for mismatch, with one
starving device shared by the two pull-downs of a cell and the minimum leg and starved
stages sized for every seed's own bias.
