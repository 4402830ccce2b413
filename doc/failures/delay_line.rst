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

Cells sharing one starving device
---------------------------------

The line was rebuilt from cells of two inverters whose NMOS pull-downs share one starving
device. The first cut had three fine and three band cells, 4-fin pull-ups, 2-fin switches
and starving devices of 4 fins (fine) and 6 fins (band). Bench ``tune`` at tt (schematic,
netlist not committed) gave 146 ps rising and 109 ps falling at band 4 and vmid, a fine
range of 33 ps on the falling edge and band steps of 3.0 ps.

When a switch turns on, its node shares charge with the cell's source node and, through the
other switch, whose gate is still high, with the cell's other node. A scratch transient of
one line at tt showed the starved node falling from 0.73 to 0.30 V in 5 ps while the source
node rose to 0.24 V, and the next inverter tripped near 0.21 V, so only a small part of the
swing was starved. The switches are now one fin, the starving devices two fins, and the
line has two fine and two band cells, which also removes the fixed delay of two fast
transitions. Sweeps with six cells and the small devices ran past 230 ps at band 4 and lost
pulses at band 7 (scratch, tt). Three band cells with 3-fin starving devices gave band steps
of 6.3 ps at ss (scratch).

Rise against fall in the shared cell
------------------------------------

In the cell, the edge that enters falling must turn on a pull-up whose own switch is still
held on by the full starving current, while the edge that enters rising meets a pull-up
whose switch has nearly let go. With equal pull-ups the rising delay was 38 ps longer at tt
(bench ``tune``, first cut). A 6-fin first pull-up and a 3-fin second pull-up leave 34 ps at
band 4 and vmid at tt, 25 ps at ss and 41 ps at ff (bench ``tune``, revision 938afa3). The
offset is the same in both lines of a die. An 8-fin and a 2-fin pull-up gave 14 ps at tt
but made the falling edge the slower one at ss, where the 2-fin pull-up trips late, and at
band 7 and vc_lo at ss line A merged its first two pulses after the quiet start, so bench
``line`` stopped on "an output edge comes before its input edge" (netlist of revision
679699c).

Fine range at ff against the slow end at ss
-------------------------------------------

With the fine reference copied 1:1, the fine range at band 4 over vmid +-100 mV was
55.6 ps at ff (bench ``tune``, revision 679699c). The fine current is now copied at 4/5.
The copies tried are listed below (bench ``tune``, scratch copies of the project). The first
four had 8-fin and 2-fin pull-ups.

.. list-table::
   :header-rows: 1

   * - fine copy, minimum leg
     - fine range tt / ss / ff (ps)
     - result
   * - 1:1, 2 fins
     - 70.1 / 60.4 / 55.6
     - ff misses 60 ps
   * - 1:1, 1 fin
     - pulses lost at vmid - 100 mV at tt and ss
     - the minimum leg no longer bounds the delay
   * - 1:1 with a 3-fin vc leg
     - 64.1 / 55.4 / 47.3
     - more fine current shortens the range
   * - 4/5, 3 fins
     - 58.6 / 47.9 / 49.5
     - the floor takes the range everywhere
   * - 6/7, 2 fins, pull-ups 6 and 3 fins
     - 69.9 / 59.2 / 55.2
     - ss and ff miss (bench ``line`` at ss gave 58.4 ps)
   * - 4/5, 2 fins, pull-ups 6 and 3 fins
     - 76.7 / 66.2 / 60.4
     - kept

The margin at ff is 0.4 ps.

Line mismatch
-------------

Both lines of each of the 30 seeds (1001 to 1030, each line with its own draw of
``bench/mismatch.py``) were run into nominal trees, tree B with its extra load, with the
bias held at the nominal replica bias levels of the corner (scratch, revision 938afa3,
schematic). For the low currents, nb_band and nb_min are the levels of the replica's own
diodes at 0.8 times their current. Figures are leaf delays, B less A, read on the input
edges from 1.9 to 2.7 ns, and edges are counted from 2.05 to 3.05 ns. The currents 20 %
high, band 0 at ss and the seeds of the replica bias were not run.

.. list-table::
   :header-rows: 1

   * - point (tt unless named)
     - seeds with lost or added edges
     - rise less fall, B less A: sigma, worst (ps)
     - falling delay, B less A: sigma, worst (ps)
   * - band 4, vmid, every device drawn
     - 2 (1012 line A passes every other pulse, 1029 line B stops)
     - 12.4, -30.2
     - 43.2, 94.7
   * - band 7, vc_lo, every device drawn
     - 25 (36 of the 60 lines pass every other pulse or stop)
     - 15.8, 29.3 (the 5 seeds that pass)
     - 29.3, 42.4 (the 5 seeds that pass)
   * - band 0, vc_hi, every device drawn
     - 0
     - 6.5, 14.3
     - 8.4, 31.7
   * - band 4, vmid, every device drawn, ss
     - 6 (all on line B)
     - 13.3, 36.3
     - 37.6, 89.3
   * - band 7, vc_lo, every device drawn, ss
     - 25 (32 of the 60 lines)
     - 14.4, 25.6 (the 5 seeds that pass)
     - 21.6, 42.9 (the 5 seeds that pass)
   * - band 4, vmid, every device drawn, band and minimum currents 20 % low
     - 3
     - 12.9, -32.4
     - 45.3, 100.2
   * - band 4, vmid, only the cells' starving devices drawn
     - 0
     - 8.0, -16.1
     - 29.5, 106.0
   * - band 4, vmid, only the references, mirrors and band units drawn
     - 0
     - 12.2, -35.6
     - 43.2, 108.9
   * - band 4, vmid, only the pull-ups, switches, gate, latch and output drawn
     - 0
     - 5.7, 12.5
     - 4.6, 26.0

The starving devices and the references run in weak inversion at 20 nm, where the 14 mV
sigma of a 2-fin device moves its current by about a third. The two edges of a line do not
carry the same starved time (34 ps apart at band 4 and vmid at tt), so a current error
moves them unequally, and the references, common to every cell of a line, add as much as
the starving devices. Doubling the starving devices and the NMOS diodes brought the
falling-delay sigma to 40.5 ps and left the rise-fall sigma at 12.6 ps (scratch, tt), and
cost the fine range at ff (53.9 ps, bench ``tune``, scratch copy). The line misses the
2.5 ps sigma of the rise-fall difference between the lines by a factor of five. The next
steps are references and starving devices in strong inversion (longer devices with more
fins, the starving current unchanged), and cells in which both edges carry the same starved
time at every corner.

At band 7 and vc_lo most lines lose pulses although the nominal line passes bench ``line``
at every corner. A starved node falls quickly to the level of its cell's source node and
then only as fast as the starving device drains both, and the next cell trips close to that
level, so a line whose starving current draws low does not finish the swing inside the
half period. This is the loss of R38 in the new cells. Both misses are open.

References with more fins
-------------------------

With the replica bias sized for mismatch, the line's own references were given more fins,
and longer channels where the gate is static or driven by VC. Both lines of the 30 seeds
were run as in the section above (scratch, schematic, nominal bias levels of tt, band 4 and
vmid). The first row is the netlist of revision 9c434bd with the new bias.

.. list-table::
   :header-rows: 1

   * - references and starving devices
     - lines with lost or added edges
     - rise less fall, B less A: sigma, worst (ps)
     - falling delay, B less A: sigma, worst (ps)
     - nominal rows
   * - as revision 9c434bd
     - 3
     - 9.9, 31.6
     - 41.1, 116.3
     - met
   * - VC leg 24 fins at 600 nm, minimum leg 42 fins at 1 um, mirrors four times the fins,
       NMOS diodes and starving devices 8 fins at 100 nm, band units at 340 nm
     - 0
     - 6.3, -18.1
     - 21.2, 63.0
     - fine range 41.8 ps and slope 75.7 ps/V at ff, band step 7.5 ps at ss and ff
   * - VC leg 6 fins at 150 nm, minimum leg 30 fins at 1 um, NMOS diodes and starving
       devices 4 fins at 40 nm
     - 0
     - 9.4, -28.0
     - 31.5, 87.9
     - bench ``tune`` met, bench ``line`` stopped at tt
   * - VC leg 4 fins at 100 nm, minimum leg 19 fins at 500 nm, mirrors four times the
       fins at 20 nm, band units at 100 nm (revision f2000cb)
     - 1
     - 11.1, -34.6
     - 37.6, 95.4
     - met at tt, ss and ff

In the second row the rise-fall sigma splits into 2.9 ps from the starving devices alone,
3.9 ps from the references, mirrors and band units alone and 5.0 ps from the pull-ups,
switches, gate, latch and output alone. It missed the nominal rows for two reasons. The gate
of the long VC leg loads vmid of the bench's replica bias, so a VC step settles slowly (bench
``tune`` read 6.6 ps more at vmid + 50 mV at ff than a run started at that level). The
8-fin starving devices add drain charge to the source node, so less of each swing is
starved and the fine range shrinks. The kept row returns the VC leg and the starving devices
to small gates, which gives back most of the gain.

In the third row line A, which starts at vc_lo, lost its second pulse after the quiet start
on bands 4 to 7 at tt, so bench ``line`` stopped on "an output edge comes before its input
edge". Band units at 100 nm instead of 340 nm gave the same stop. The netlist of revision
9c434bd also loses that pulse with the new bias (scratch, one line at band 7 and vc_lo, tt),
and bench ``line`` passes it only because it pairs edges from the end.

More minimum and band 7 current keeps that pulse. A minimum leg of 45 fins at 1 um and a
band 7 unit of 75 fins at 100 nm passed the quiet start at tt, ss and ff, but seed 1007 with
the bias currents 13 % low still lost it at tt. A minimum leg of 70 fins and a band 7 unit of
110 fins passed the seeds tried, with band steps of 1.7 to 3.5 ps and a fine range of 24 to
36 ps. With the step units raised to hold the band steps, 45 and 75 fins still gave band
steps of 5.4 to 7.9 ps and a fine range of 44.9 ps at ff (bench ``tune``, scratch copies).
The present cell cannot reach the delay that the band and fine ranges need at band 7 and
vc_lo and still finish its starved swing inside the half period.

The kept netlist (revision f2000cb) gave the figures below for both lines of the
30 seeds at the binding points (scratch, schematic, nominal bias levels). The one-line
figure is the rise less fall of line A alone. A line with an edge count off by one in the
1 ns window is counted as losing edges.

.. list-table::
   :header-rows: 1

   * - corner, point
     - lines with lost or added edges
     - rise less fall, B less A: sigma, worst (seed) (ps)
     - falling delay, B less A: sigma, worst (ps)
   * - tt, band 4, vmid
     - 1 of 60
     - 11.1, -34.6 (1021)
     - 37.6, 95.4
   * - tt, band 7, vc_lo
     - 33 of 60
     - 6.8, 17.3 (1014), seeds that pass
     - 7.9, 24.6, seeds that pass
   * - tt, band 0, vc_hi
     - 0
     - 6.2, 15.7 (1006)
     - 7.1, 29.3
   * - ss, band 4, vmid
     - 5 of 60, one edge each, all on tree B
     - 11.9, -31.5 (1021)
     - 31.9, 92.7
   * - ss, band 7, vc_lo
     - 23 of 60
     - 11.2, 35.0 (1027), seeds that pass
     - 12.5, 31.0, seeds that pass
   * - ss, band 0, vc_hi
     - 0
     - 7.5, -14.9 (1013)
     - 8.0, 40.2
   * - ff, band 4, vmid
     - 0
     - 11.4, 36.2 (1006)
     - 34.9, 99.4
   * - ff, band 7, vc_lo
     - 21 of 60
     - 15.8, 41.0 (1017), seeds that pass
     - 37.5, -85.1, seeds that pass
   * - ff, band 0, vc_hi
     - 0
     - 6.0, 17.0 (1006)
     - 5.7, 19.7

The nominal rise less fall of one line (bench ``tune``, schematic) is listed below. Band 0
is read at vmid + 100 mV and band 7 at vmid - 100 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - band 0 (ps)
     - band 4, vmid (ps)
     - band 7 (ps)
   * - tt
     - 1.3
     - 35.5
     - 9.9
   * - ss
     - -6.4
     - 24.9
     - 0.7
   * - ff
     - 4.2
     - 40.6
     - 38.8

The supply rows, which are pending, moved little: at tt the falling and rising delays change
by -9.6 and -5.3 ps for 35 mV more supply, against -9.2 and -4.7 ps before (bench ``tune``,
revision f2000cb).

With the band and minimum currents 13 % low, 37 of 60 lines lost edges at band 7 and vc_lo
at tt. With them 13 % high, no line lost an edge at band 0 and vc_hi at tt, and the rise less
fall between the lines was 5.7 ps sigma (scratch). The rising-edge null at vmid and the other
corners with the bias currents moved were not run.

The starving devices and the NMOS diodes were then given 4 fins at 40 nm, with the step 3
to 4 unit at 38 fins, the step 4 to 5 unit at 17 fins and the minimum leg at 16 fins to hold
the band steps at ss and the fine range at ff. Every nominal row of benches ``tune`` and
``line`` is met at tt, ss and ff (schematic). At tt and band 4 and vmid no line lost an edge,
the rise less fall between the lines came to 8.4 ps sigma (worst -25.2 ps, seed 1021) and
the falling delay between the lines to 30.3 ps sigma (worst 85.7 ps). At band 7 and vc_lo
36 of 60 lines lost edges, against 33 before, because the minimum leg is smaller (scratch,
nominal bias levels of tt). At band 4 and vmid, ss gave 4 lines with an edge count off by
one (all on tree B), 9.2 ps sigma (worst -22.2 ps, seed 1025) and 24.7 ps sigma (worst
79.5 ps), and ff gave no lost edge, 7.9 ps sigma (worst 19.5 ps, seed 1004) and 25.5 ps sigma
(worst 77.8 ps). Band 7 and band 0 were not run at ss and ff for this netlist. Its
nominal rise less fall of one line is listed below (bench ``tune``, schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - band 0, vmid + 100 mV (ps)
     - band 4, vmid (ps)
     - band 7, vmid - 100 mV (ps)
   * - tt
     - -1.2
     - 32.3
     - 2.1
   * - ss
     - -8.5
     - 20.8
     - -8.7
   * - ff
     - 1.5
     - 36.5
     - 32.1

Cells in which both edges carry the same starved time (a fast inverter pair after each
cell) were not tried. The loss at band 7 and vc_lo and the rise-fall sigma, which misses
2.5 ps by a factor of four, are open.

References and band mirror sized for mismatch
---------------------------------------------

This sizing was made beside the one in the section above, from the first pass's netlist
(branch revision 5e4a256, not taken into the netlist). Its last sizing stops bench ``line``
at tt, so the netlist took the other.

The references, the band mirror and the band units were resized with the cells unchanged
(two fine and two band cells, 2-fin starving devices, 6-fin and 3-fin pull-ups). Under the
mismatch model of the specification a device's threshold sigma depends on its fin count
alone, so every device outside the cells was given more fins, and a long device keeps the
current of the short one it replaces. The NMOS diodes keep the 20 nm length of the starving
devices that copy them and carry current in proportion to their fins, so their share of the
error falls only as the current rises. The sizings tried are listed below. Bench ``tune``
ran on scratch copies of the project with the merged replica bias, and the seed figures come
from the scratch run of the "Line mismatch" section at band 4 and vmid at tt with only the
devices outside the cells drawn.

.. list-table::
   :header-rows: 1

   * - sizing (fins and length)
     - bench ``tune``: slope (ps/V), fine range (ps), tt / ss / ff
     - falling delay, B less A, sigma (ps)
     - result
   * - first pass: vc leg 2 at 40 nm, minimum leg 2 at 40 nm, PMOS pairs 5, 4 and 9, 8 at
       20 nm, NMOS diodes 2 and 4
     - 366 / -- / 228, 76.5 / -- / 60.4
     - 43.2 (rise less fall 12.2)
     - the start point
   * - vc leg 32 at 800 nm, minimum leg 42 at 1 um, PMOS pairs 20, 32 and 36, 64 at
       200 nm, NMOS diodes 4 and 8, band units at 340 nm with 7.2 times the fins
     - 152 / 170 / 35, 72.5 / 59.2 / 59.7
     - not run
     - the fine delay lags a VC step
   * - as above with the band units at 40 nm and the PMOS pairs at 60 nm (100 nm)
     - ff only: 54 (50), 60.2 (60.5)
     - not run
     - the fine delay still lags
   * - vc leg 8 at 200 nm, PMOS pairs at 60 nm
     - ff only: 256, 68.8
     - not run
     - settles, more vc leg mismatch than the next
   * - vc leg 16 at 400 nm, PMOS pairs at 60 nm
     - ff only: 210, 67.0
     - 26.2 (fine reference 9.5, band mirror 21.1, band units and switches 9.4)
     - the band mirror leads
   * - band mirror 36, 128 at 200 nm (100 nm), band diode 16
     - 349 / 300 / 212, 81.7 / 65.0 / 67.0 (100 nm: 349 / 300 / 211)
     - band mirror alone 15.1 (15.7)
     - the band diode leads
   * - PMOS pairs 40, 128 at 40 nm and 36, 192 at 100 nm, NMOS diodes 8 and 24
     - 341 / 290 / 206, 78.9 / 62.6 / 65.0
     - 17.9 (rise less fall 3.8)
     - bench ``line`` stops at tt
   * - as the previous row, band units at 340 nm with 7.2 times the fins
     - 340 / 290 / 208, 78.4 / 62.5 / 65.0
     - not run
     - band step 4 to 5 is 15.4 ps at tt
   * - PMOS pairs 40, 128 and 36, 192 at 20 nm
     - 300 / 258 / 171, 70.3 / 56.0 / 54.9
     - not run
     - ss and ff miss the fine range
   * - last: PMOS pairs 40, 112 and 36, 168 at 20 nm
     - 347 / 304 / 205, 79.1 / 64.8 / 63.3
     - 19.6 (rise less fall 5.0)
     - see below

In bench ``tune`` the VC sources sit on the replica's vmid, a resistive tap, so a long vc
leg's gate capacitance slows the VC step itself and the fine delay read 330 ps after the
step lags. The vc leg is 16 fins at 400 nm to avoid this. The band units at 340 nm would
have matched the replica's band diode at every corner (their current a fin is 7.2 times
lower than at 40 nm at tt, 7.1 at ss and 7.3 at ff), but their drain capacitance slows the
band step, and they stay at 40 nm.

With the PMOS pairs at 40 and 100 nm, the sweep of bench ``line`` at tt stopped on "an
output edge comes before its input edge". Line A, at vc_lo_ref from a quiet start, lost its
first pulse on every band. A scratch transient of one line at band 0 and vc_lo_ref showed the
fine reference starting high and the NMOS diode reaching its level only after 500 ps, since
the low current of the vc and minimum legs must discharge the gate of the PMOS pair. With
the pairs at 20 nm the same run passes every pulse. At 20 nm the copies carry more than their
fin ratio, because their drain sits lower than the diode's, and the ratios of 16/5 and 48/9
made every line faster (fine range 56.0 ps at ss and 54.9 ps at ff). The last copies are
14/5 and 42/9, so each starving device sees 7/10 of the fine reference and 7/18 of the band
current by fin count. With the last sizing, bench ``tune`` gives band steps of 14.5 and 12.0 ps at tt, 10.6 and
10.2 ps at ss and 12.2 and 10.8 ps at ff (bands 3 to 4 and 4 to 5). Copies of 100 and 150 fins
put the rising delay at 217.8 ps at ss, past its limit of 215 ps.

The last sizing still stops bench ``line`` at tt (schematic, scratch copy of this netlist)
with "an output edge comes before its input edge". In its sweep, line A on band 7 at
vc_lo_ref loses two pulses in the first nanosecond and passes later ones, so the pairing
from the last edge gives negative delays. Bench ``tune`` puts its falling delay at band 7 and
vmid - 100 mV at 256.4 ps against 242.1 ps for the first pass, because the fine copy is
smaller. A minimum leg of 50 fins brought it to 244.6 ps but cut the fine range to 53.0 ps
at ss and 56.4 ps at ff, so it was not kept. The seed rows of bench ``line`` were therefore
not read on this netlist. The references alone still give 19.6 ps sigma of the falling-delay
difference between the lines at band 4 and vmid at tt, against 43.2 ps before, and the band
mirror's NMOS diode leads. Band 7 at vc_lo_ref and band 0 at vc_hi_ref were not run with the
references alone, nor ss and ff. The settling after a VC step beyond the steps of bench
``tune`` and the power row were not run. These are open.


At ss and ff the same netlist ran bench ``line`` through (scratch copy, schematic). Every
nominal row was met, and the seed rows gave the figures below, against those of the line before the shared cells, with the bias before its resize, on
revisions c30fd1c (ss) and b589953 (ff).

.. list-table::
   :header-rows: 1

   * - row
     - ss, last sizing
     - ss, earlier line
     - ff, last sizing
     - ff, earlier line
   * - seeds read for skew and range
     - 7
     - 4
     - 12
     - 2
   * - missing leaf edges
     - 134
     - 239
     - 105
     - 324
   * - worst rising-edge skew (ps)
     - 22.4
     - 96.9
     - 16.3
     - 76.9
   * - correction range left (ps)
     - 81.3
     - 62.3
     - 77.6
     - 58.0

The nominal fine range of bench ``line`` was 64.0 ps at ss and 61.6 ps at ff, and the
correction range 122.2 and 134.6 ps.

Shared-device cells at 0 C
--------------------------

The second pass's netlist (revision 3509f1b, merged as ec2cd10) met every row of benches
``tune`` and ``line`` at the corners' own temperatures, but the block fits of bench ``model``
stopped at 0 C at tt ("an output edge comes before its input edge") and at ss ("line band0
gave 7 falling edges for 11 input edges"). At ss and 0 C the band 0 line passed only two
falling edges in its first 1.2 ns, with VC at vmid - 100 mV, and every edge once VC had
stepped up (``signoff sim`` of bench ``model`` on ec2cd10, schematic). The fine cells' minimum
leg is 16 fins at 500 nm against the replica's 1 um diode, so its current at the held
``nb_min`` moves with temperature apart from the diode's, and at 0 C it no longer bounds the
starved swing. Bench ``loop`` and bench ``line`` were stopped before their end on that
revision. The netlist went back to the line with separate starving devices (revision
486f143), which runs the block fits at 0, 50 and 100 C, and the shared-device cells, the
three sizings above and this failure remain the record of the work on R21, R28 and R38.
