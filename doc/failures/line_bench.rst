Line bench failures
===================

Every entry below comes from bench ``line`` on the schematic. The retime flop (``spice/run_retime.sp``) worked as first drawn, and none of these is a fault of the lines, the flop or the sensor.

Time step collapse with a maximum step of 4 ps or more
------------------------------------------------------

With the maximum step at 5 ps, the sweep of sixteen lines stopped at 198 ps of the tt run with a time step of 6.25e-24 s, at ``xbias.core_a`` in one run and at a line's second fine stage in the next. The same deck started from zero with the supplies ramped stopped at 53 ps at ``xbuf0.mid``, and the gear method stopped as well. A maximum step of 2 ps ran every deck through at tt, ss and ff, and the bench uses it.

Operating point of sixteen lines
--------------------------------

With the replica bias in the sweep and a dc point at the start, the dc point took 80 s of the run (4,400 iterations of dynamic gmin stepping against 0.8 s for the first picoseconds of the transient), and the transient stopped at the bias core. The bench now finds the bias levels and the pump's reference current from one dc point of the replica bias loaded by the idle pump, holds them with sources in the line decks, and starts each deck from zero with the supplies ramped. The sweep then takes about 100 s at tt.

Power-up pulse at ss
--------------------

Started from zero, a line and its tree at ss gave a pulse of their own that ended at the leaf at 183 ps, after the first falling edge of the clock at 155 ps, so the leaf of line B on band 0 showed eight falling edges for seven clock edges and the sweep stopped. The clock now first rises at 270 ps, a period after the supplies.

Wake skew read before the leaves had caught up
----------------------------------------------

The skew before each release was first taken as the mean of the leaf pairs in the two cycles ahead of it, and read 29 ps at tt for a preset skew of 52.8 ps. Clear is held again for one cycle between releases with VC preset, and the pair that leaves just before a release was launched while the pump's correction of the last window was still in VC, 24 ps in most releases. The figure is now the skew of the pair that the first sensor compares first after each release, 52.0 ps or more at tt.
