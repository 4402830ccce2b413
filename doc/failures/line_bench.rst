Line bench failures
===================

Every entry below comes from bench ``line`` on the schematic. The retime flop (``spice/run_retime.sp``) worked as first drawn, and none of these is a fault of the lines, the flop or the sensor.

Time step collapse
------------------

With the maximum step at 5 ps, the sweep of sixteen lines stopped at 198 ps of the tt run with a time step of 6.25e-24 s, at ``xbias.core_a`` in one run and at a line's second fine stage in the next. Started from zero with the supplies ramped, the same deck stopped at 53 ps at ``xbuf0.mid``, and the gear method stopped as well. With 2 ps, and then with 1.9 ps and the clock moved off the picosecond grid, the decks ran through at tt and ss, but at ff the band-change, toggle and release decks stopped at the buffer input about 3 ps after the end of a rising clock edge (293 ps, 1.29 ns, 1.54 ns, 2.29 ns). A step of 1.3 ps ran them through at about 1.4 times the cost, and a capacitor on the input node, rounded clock corners alone or the trapezoidal rule damped to ``xmu`` = 0.4 did not help. Rounded corners together with ``xmu`` = 0.2 ran the toggle deck at ff through with 1.9 ps (100 s). The bench uses both, and runs a deck that still stops so again with 1.3 ps and then 0.9 ps.

Operating point of sixteen lines
--------------------------------

With the replica bias in the sweep and a dc point at the start, the dc point took 80 s of the run (4,400 iterations of dynamic gmin stepping against 0.8 s for the first picoseconds of the transient). The bench now finds the bias levels and the pump's reference current from one dc point of the replica bias loaded by the idle pump, holds them with sources in the other decks, and starts each of those from zero with the supplies ramped.

Power-up pulse at ss
--------------------

Started from zero, a line and its tree at ss gave a pulse of their own that reached the leaf at 183 ps, after the first falling edge of the clock at 155 ps, so the leaf of line B on band 0 showed eight falling edges for seven clock edges. The clock now first rises a period after the supplies.

Pulse squeezed by the VC step
-----------------------------

At ff the sweep stepped VCA from the window's low limit to vmid in 10 ps while a pulse was in line A on band 7, whose delay fell from 194 ps to 132 ps. The pulse left the line 20 ps wide and the tree dropped it, so the leaf's edges paired from the last one back were a period out and the tree read -200 ps. VC now ramps between levels over 300 ps, starting 400 ps after the read edge's clock edge so that the read edge has left the line even at ss and 0 C, and each read edge is followed from the line's output to the first leaf edge after it. The tree of line B takes 126 ps at ss, so that search spans a period.

Wake skew short of 50 ps
------------------------

With the pump on for each judged window and VC preset for one period between releases, the preset left VCA 3.5 to 6 mV below vmid at ss, and the first compared pair after a release was 46.3 ps apart for a skew of 51.4 ps at vmid. The pump now stays off and VC preset through all releases, as in the logic's wake state, so every release meets the skew that the bands give at vmid. The figure is the skew of the first pair that the first sensor compares after each release, not the mean of the pairs ahead of the release, which had read 29 ps at tt because those pairs were launched while the pump's correction was still in VC.

Run time
--------

Bench ``line`` and bench ``pfd`` spend nearly all of their time evaluating devices at time steps that the sources set, not the circuit. Every corner of a pulse or pwl source is a breakpoint, and ngspice cuts the step after each one to a tenth of the step before it. In bench ``pfd`` the nine skews put about forty corners in each period, so 2,415 steps were taken in 1.71 ns, and the print step of 1 ps was also the largest step. Leaf B is now driven by a behavioural source with the same trapezoidal pulse, leaf A keeps its pulse source, and the largest step is 2 ps. This takes 998 steps, and every figure of the bench stays within 0.14 ps and its counts are unchanged. A largest step of 4 ps with the pulse sources moved the net pulses by up to 0.38 ps and was not kept.

The line decks take a step of 1.9 ps, the largest allowed, on more than half of their rows, and a quarter of their steps follow the ten rounded corners of the clock each period. They now run on KLU, which gives the same figures and took the sweep in 91 s against 116 s with the default solver, run one after the other. In whole runs beside other jobs the gain is lost in the spread of the machine's load, and the bench still takes 430 to 490 s a corner, over the 300 s that the budget allows. Two other changes were tried on the decks of the tt run and not kept:

- A largest step of 3 ps in the sweep cut its steps by a third, but moved the line delay on band 4 by 1.2 ps and the correction range by 0.33 ps.
- The clock as a behavioural pwl of time, with no breakpoints, cut the toggle deck's steps by a sixth and moved its figures by 0.06 ps or less, but the band-change deck then stopped at tt on a time step too small at the buffer input, with or without a local wire load there.

The run times below are from ``signoff sim signoff/abaskew.toml BENCH --corner CORNER -j 1`` on revision 6a03731 (before) and on c5cb343 (after), each beside other runs on the same machine.

+-------+--------+-------------+------------+
| bench | corner | before (s)  | after (s)  |
+=======+========+=============+============+
| pfd   | tt     | 141         | 62         |
+-------+--------+-------------+------------+
| pfd   | ss     | 242         | 59         |
+-------+--------+-------------+------------+
| pfd   | ff     | 255         | 82         |
+-------+--------+-------------+------------+
| line  | tt     | 514         | 433        |
+-------+--------+-------------+------------+
| line  | ss     | 436         | 462        |
+-------+--------+-------------+------------+
| line  | ff     | 484         | 480        |
+-------+--------+-------------+------------+

The line figures before and after agree to 0.0001 ps at every corner, and every row of the bench is met at each. The tt time of bench ``line`` before is from a run on the same revision outside this comparison, with sweep 119 s, band changes 74 s, toggles 79 s and releases 241 s. At ff the band-change deck still stops at 1.9 ps at the buffer input (0.54 ns) and is run again at 1.3 ps, which takes 31,255 steps. The release deck is the largest share (200 to 226 s a corner), with two sensors, the pump, both lines and their trees over 74 periods at the largest step.

A line that merges pulses in the nominal sweep
----------------------------------------------

A sizing of the shared-device cells with 8-fin and 2-fin pull-ups merged line A's first two pulses after the quiet start at band 7 with VC at vc_lo_ref at ss (revision 679699c, schematic). The nominal sweep pairs each output edge with its input edge from the end, so bench ``line`` stopped on "an output edge comes before its input edge" rather than counting the lost edge. The bench fails, as it must when it cannot read a delay, but it names the symptom and not the lost pulse. The seed run counts lost and added edges against each seed's own delay and does not stop on them.
