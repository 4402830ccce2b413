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
switches of units 1 to 4 to 4 fins. The steps are now 8.2 to 10.1 ps at tt and 7.3 to
8.3 ps at ss (average 7.7 ps, scratch sweeps with each corner's bias levels), so the ss step
is still under the 8 ps target. This is open.

Fine range at ss
----------------

The fine range at band 4 over vmid +-100 mV is 65 ps at tt (bench ``tune``), 72 ps at ff
and 46 ps at ss (scratch sweeps with each corner's own vmid and bias levels). At 100 C the
vc leg current changes less over 200 mV, and the fixed part of each stage delay grows.
Larger switches restored 62 ps at ss but put the tt maximum at 237 ps, over the 215 ps
budget. This is open.

Delay falls with the line supply
--------------------------------

Bench ``tune`` gives -4.0 ps on the falling edge and -2.2 ps on the rising edge at tt for +35 mV on the line supply (-4.9 ps at ss and
-1.3 ps at ff from scratch runs), the same sign as the tree. In a chain where every
transition is starved, the next stage starts to move when its input crosses a threshold
voltage, not mid-supply, so the starved time does not grow with the supply. A PMOS on
``nb_min`` feeding the band mirror gave +3.8 ps at tt but +15.7 ps at ff and -1.2 ps at ss,
so it was not kept. This is open.
