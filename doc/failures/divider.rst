Divider failures
================

No operating point with the input clock low
-------------------------------------------

The first buffer and divider benches aborted at tt with "Transient op failed, timestep too
small" and NaN on every divider node. With the input clock low, the output node qb of each TSPC
stage is held only by leakage, so the first stage settled near mid-rail and the next stage saw
an intermediate clock. Changes to ``gmin``, ``rshunt``, ``itl1``/``itl6`` and a ``.nodeset``
did not help, but the same netlist converged with the input high. A 10 Gohm leaker from each qb
to vss now fixes the DC point. It droops a held qb by about 11 mV over 500 ps at ss (schematic,
bench ``divider``), and the divider runs at every corner.
