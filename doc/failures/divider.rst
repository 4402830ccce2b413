Divider failures
================

No operating point with the input clock low
-------------------------------------------

The first buffer and divider benches aborted at tt with "Transient op failed, timestep too
small" and NaN on every divider node. With the input clock low, the output node qb of each TSPC
stage is held only by leakage, so the first stage settled near mid-rail and the next stage saw
an intermediate clock. Changes to ``gmin``, ``rshunt``, ``itl1``/``itl6`` and a ``.nodeset``
did not help, but the same netlist converged with the input high. A 10 Gohm leaker from each qb
to vss then fixed the dc point.

Such a leaker has no device behind it on this kit, so it was replaced by a keeper. Each qb now
has a weak inverter (one fin, l=40n) back from the stage's output inverter, which holds the node
while the input is low or the clock stops, and loses to the stage's drivers on every edge. The
divider still needs help to find a dc point at ff, so bench ``divider`` sets ``rshunt`` to
10 Gohm in the deck rather than in the block. With the keepers, bench ``divider`` gives a 2.000 ns
period at tt, ss and ff, and its power rises from 4.7 to 6.5 uW at tt (schematic).

Bench buffer at ss and 0 C
--------------------------

Bench ``buffer`` loads the input buffer with the divider, and at ss and 0 C it found no operating point ("Transient op failed, timestep too small" after gmin and source stepping), both with the 10 Gohm leakers and with the keepers (``make crossings``, slow and cold). It had no ``rshunt`` of its own. The bench now sets ``rshunt`` to 10 Gohm as bench ``divider`` does, and gives 8.67 uW and a 19.6 ps rising delay there (``signoff sim`` at ss with ``--at temp=0``). Row ``buffer_power_cold`` keeps that case in CI.
