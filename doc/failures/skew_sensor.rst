Skew sensor design failures
===========================

All figures are from schematic simulation of ``spice/skew_sensor.sp``.

Operating point did not converge
--------------------------------

The first netlist failed its operating point in bench ``pfd`` at tt: gmin and
source stepping both failed and every node came back as NaN. The dynamic nodes
(``up_n``, the flop stages) had no DC path, and a loop through a floating
``up_n``, the reset and the ready node had no unique DC solution. A 1 Gohm
bleeder now sets each dynamic node to its idle level (up and dn low), which
moves a floating node by less than 1 mV in a period. Decks of four or more
sensors still needed ``.option rshunt=1e9`` to converge, so bench ``pfd`` now
starts with ``uic``. Note that a lone inverter with ``l=40n`` converged to a
false operating point (output 0.75 V with input high) on this model, so no
device uses ``l=40n``.

Lead sampled by a dynamic flop
------------------------------

``lead`` was first a TSPC flop that sampled ``up`` on the rising edge of
``dn``. At -6 ps (scratch sweep, tt) it reported leaf A first, because the
second stage of the flop needs several ps to discharge and a close race left
it half way. A NAND arbiter on ``up`` and ``dn`` now decides the order and its
low output is written into a latch through a PMOS. An earlier version of that
latch was written through NMOS stacks gated by ``up`` and the arbiter output,
which pulled ``lead`` to 0.31 V before the arbiter flipped; the PMOS writers
act only on the resolved arbiter output.

Outside depended on its previous value
--------------------------------------

With ``outside`` taken from a TSPC flop on ``both_set`` with a keeper, the
window moved with the stored state: from 0 the flop set above about 8 ps,
from 1 it cleared only below 2 to 4 ps (scratch sweep with ``.ic`` on the
latch, tt). Slow ``none_set`` and ``both_set`` edges left the second stage at
about 0.3 V, and the keeper then decided. ``outside`` now comes from a second
arbiter between the first of ``up`` and ``dn`` and ``both_set``, with the same
latch as ``lead``; the threshold lies between 4 and 6 ps from either state.
A single pull-up stack on ``both_set`` made the window 2 ps wider for one sign,
so it has two stacks in opposite order.

Short pulses gave a gain above one
----------------------------------

With the reset taken straight from ``up_n`` and ``dn_n`` the minimum pulse was
17 to 22 ps and the gain 1.06 to 1.12 (scratch sweep, tt): the later pulse did
not reach the rail. At a 31 ps minimum pulse the leading pulse still ended
0.8 to 1.6 ps after the lagging one, because the lagging ``up_n`` had not
settled (40 mV) when ``ready`` fell. Wider set stacks and a slower ready
discharge give a 34 to 36 ps minimum pulse and a fitted gain of 1.006 in bench
``pfd`` at tt.

Late release in a 75 ps window
------------------------------

At -50 ps the release chain (``both_high``, retime flop, ``release``,
``reset``) took about 50 ps of the 75 ps in which both leaves are high, and
the ready node of the lagging side was only at 0.55 V when its leaf fell. The
first comparison gave -64 ps instead of -50 ps (scratch run, tt). The two
halves now share one ready node that recharges only while both leaves are high,
so a late release delays the whole pair and can never pair B(k) with A(k+1),
and wider retime and recharge devices bring the first comparison to -51.1 ps.

Bench run time
--------------

With 25 sensors and a 960 ps transient, bench ``pfd`` took 298 s at tt, about
80 s of it in the operating point. KLU, ``uic``, a 710 ps transient measured in
cycle 2, and the +-50 ps figures taken from the clear instances after release
bring it to 102 s at tt with two other simulations running.

Release retimed too late for the ready node at ss
-------------------------------------------------

In bench ``pfd`` at ss, a release at 5/8 to 7/8 of a period with -50 ps of
skew gave about -31 ps in the second window and +61 ps in the third, so
``clear_wrong_sign`` was 3 and ``clear_released_ok`` 13. The retime flop was
clocked when both leaves went high, and the chain through the flop,
``release`` and ``reset`` used about 60 ps of the 70 ps in which both leaves
were high, so ``ready`` reached only 0.33 V before leaf B fell and the
half-armed pair ran on into the next cycle with the wrong sign. The flop is
now clocked when both leaves are low (the later falling edge), so ``reset``
falls before the next both-high window and ``ready`` recharges over all of it.
Bench ``pfd`` then gave 0 and 16 at ss, and a scratch run at ss with
``cmp_arm`` raised at 8 phases in the gated mode admitted exactly one pair at
each phase.

Outside never cleared at ss and 0 C
-----------------------------------

Block fits of ``bench/fits.py`` run alone at ss and 0 C (schematic) found that
``outside`` stayed set at every skew from -9.6 to +10.5 ps, so the logic could
not declare lock at slow and cold, and at tt the window was +1.25 and -4.59 ps
about a balance point near -1.7 ps, a half-width near 3 ps against the 4 to
8 ps of the plan. The window was the extra delay of ``up`` and ``dn`` through
one stack with l = 30 nm against ``both_set``, so it was the difference of two
nearly equal gate delays, and at ss and 0 C the slower stack lost the race at
every skew. The first of ``up`` and ``dn`` now passes a three-stage chain
whose stages drive gates, and ``both_set`` passes one stage that charges a
0.42 fF capacitor, before a balanced arbiter. The chain's delay follows the
devices and the capacitor's follows ``cap_scale`` as well, so the difference
stays near 5 ps over the corners. The stack nodes of ``both_set`` float
between pairs and were low after a long ``clear``, which delayed the first
pair's ``both_set`` by 3 ps, so they are precharged while the detector is
released. The same development runs then gave the window about the balance
point as +5.2 and -5.7 ps at tt 25 C, +5.1 and -4.9 ps at ff 0 C, +5.5 and
-5.5 ps at ss 0 C, +6.1 and -5.7 ps at ss 50 C and +6.6 and -6.1 ps at
ss 100 C. Bench ``pfd`` at tt still meets its rows with the new window
(``clear_wrong_sign`` 0, ``clear_released_ok`` 16).

Outside latch held by a resistor
--------------------------------

The outside latch had a 10 Mohm resistor (``Rl1``) from ``inside`` to vdd,
which gave it one dc state with ``outside`` low and had no device behind it
on this kit. The cross-coupled pair of the latch already keeps its state
between pairs, so the resistor is removed and the benches choose the state.
Bench ``pfd`` and the sensor deck of the block fits start with ``uic``, and
bench ``sensor`` sets the latch and the dynamic nodes by ``.ic`` at its
operating point. The 1 Gohm bleeders on the other dynamic nodes (``Rb1``
to ``Rb9``) were then replaced by off leaker devices of one fin, which give
those nodes the same dc state through the kit's own leakage. Bench ``pfd``
met its rows at tt and ss with them (``signoff sim``), and at every corner
in the 1x run of ``make wires2x`` on revision 6f0b6b2.

Clear released before the retime flop was set
---------------------------------------------

Bench ``pfd`` started every sensor at 0 V with ``uic`` and released ``clear``
from 135 ps on, so at the first two or three release phases the retime flop
had not yet been clocked by the leaves, and those releases did not go
through it. Each case of the bench is now one instance of a case subcircuit
with its skew and release phase as parameters, and every case holds
``clear`` for two cycles of the leaves before its release. The rows were met
at tt, ss and ff after the change (``clear_wrong_sign`` 0 and
``clear_released_ok`` 16, ``signoff sim`` of bench ``pfd``, schematic).

Gated arm half armed at the operating point
-------------------------------------------

In the first deck of bench ``sensor``, ``.option rshunt=1e9`` put 1 Gohm from
every node to ground against the 1 Gohm bleeders to vdd, so ``hold_q`` and
``arm_n`` started at mid-supply. Every gated copy then compared the first
pair after ``clear`` fell, before its arm, and 11 of 16 arm phases were
counted as errors (development run of the bench with four seeds, tt). This
was the bench and not the sensor. Every copy now has its dynamic nodes set
to the bleeders' levels by ``.ic`` at the operating point, and bench
``sensor`` at tt then gave no arm error.

Bench sensor run time
---------------------

Bench ``sensor`` first simulated 31 sensors with their pumps for six cycles
and then 46 sensors for four cycles, at a largest time step of 2 ps, since
3 ps stalls the kit's models on the leaf edges with the trapezoidal method,
and 4 ps with gear. At tt it took 386 s for the staircase and 596 s for the
run at the zero-charge skews, 1067 s in all, with other simulations sharing
the machine, and 912 s at ss. At ff the staircase stalled at 2 ps after
928 ps of its 1842 ps, and the bench ran it again at 1 ps, which took
1441 s. That is well over the 5 minutes a corner that CI can give it, and
row ``gated_pairs`` reruns it at every corner for the planted fault
``sensor_arm_clear``.

The bench now splits the work into short decks that run one after another:

.. list-table::
   :header-rows: 1

   * - run
     - copies
     - what it gives
   * - ``sensors``
     - 30 seeds and a nominal sensor, each loaded by the pump's input gates
       (six fins of each type on UP and on DN), three cycles
     - the skew at which UP and DN are equally wide (balance), the gain of
       their width difference over the skew between -10 and +10 ps, and the
       nominal sensor's narrowest pulse
   * - ``pump_full``, ``pump_cal``
     - 30 seeds and a nominal pump, VCA and VCB held at vmid, two cycles
     - the width difference at which the pump alone pumps no net charge,
       from ideal UP and DN pulses that end together at the narrowest
       width, one of them 10 ps wider (full pump) or 40 ps wider
       (calibration slice) in turn
   * - ``gated``
     - 16 nominal sensors in the gated mode, no mismatch
     - ``gated_pair_errors``, each arm watched for two cycles
   * - ``zero_1001`` to ``zero_1025``
     - six seeds each, four cycles
     - the seeds whose ``outside`` stays set at their zero-charge skews
   * - ``window``
     - four nominal sensors, two steps out of the window each
     - the window of ``outside`` on each side

Each seed's zero-charge skew is taken as the sum of the sensor's balance and
the pump's own offset, the pump's zero-charge width difference divided by the
sensor's gain. The bench says so in its output. The pump's own offset is the
figure that ``pump_offset_3sigma_full_ps`` and ``pump_offset_3sigma_cal_ps``
spread over the seeds, so these two keep their meaning.

Further changes that cut the time:

* Every copy starts its operating point from the levels of a nominal sensor,
  found in a one-copy run and given as ``.nodeset``. Without them ngspice
  fell back on gmin stepping, which took 96 s of the 170 s of the sensor run
  at tt (scratch run of its deck alone).
* The run at the zero-charge skews takes six seeds a deck. Each seed's leaf B
  puts its own breakpoints into a run, so the time points of a deck grow
  with its seeds: 1693 points in 1030 ps for 30 seeds against 471 in 780 ps
  for the sensor run with its common leaves, and 242 s for the one deck at
  tt against about 24 s for each of the five.
* The zero and window runs use gear. With the trapezoidal method at 2 ps a
  copy's leaf wire node stalled the time step in two of the five zero runs
  at tt, and the reruns at 1 ps took 56 and 72 s. The same deck ran in 22 s
  with gear at 2 ps. The sensor, pump and gated runs stay trapezoidal, and
  a run that stalls is run again with gear at 2 ps and then trapezoidal at
  1 ps. The sensor run at ff stalled at 2 ps in a development run.
* A sensor run with gear at 3 ps had not finished after 163 s, against
  170 s with the trapezoidal method at 2 ps, so the largest step stays 2 ps.

The sum was checked against the combined staircase of the old bench (each
seed's sensor driving its own pump, kept in ``bench/sensor.py`` and run with
the seed numbers as arguments) on four seeds at tt:

.. list-table::
   :header-rows: 1

   * - seed
     - full pump: sum, combined (ps)
     - one slice: sum, combined (ps)
   * - 1001
     - -7.90, -6.47
     - -62.93, -65.13
   * - 1002
     - -1.48, -2.12
     - 25.79, 27.70
   * - 1003
     - 7.04, 8.84
     - -8.26, -9.06
   * - 1019
     - -11.89, -30.29
     - -55.68, -60.00 (at the reach)

The sum is within 2.2 ps of the combined staircase except for seed 1019 with
the full pump. In the combined staircase the full pump is read two cycles
after the calibration slice is turned off, and it had not settled: the same
deck with the calibration slice off throughout gave -10.40 ps for seed 1019,
and -7.41, -1.39 and 6.37 ps for the other three (scratch run, tt). Even
then the net charge at -10 ps moved by up to 55 aC from one cycle to the
next, so a pump's charge depends on the pulses before it. The pump runs read
their first pulse from the operating point and their second after the first,
which is neither. The worst offset moves with this: the earlier 30.4 ps of
seed 1019 at tt came from a pump that had not settled, and ss and ff were
not checked in this way.

Figures and run times of ``signoff sim bench/sensor.toml sensor --corner X``
with the bench of the commit that adds this section, one core a run and
other simulations sharing the machine:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``offset_ps`` (seed)
     - 11.89 (1019)
     - 12.47 (1030)
     - 17.56 (1019)
   * - ``seeds``
     - 30
     - 30
     - 30
   * - ``gated_pair_errors`` of 16 phases
     - 0
     - 0
     - 0
   * - ``outside_stuck_full_seeds``, ``outside_stuck_cal_seeds``
     - 10, 28
     - 10, 24
     - 13, 28
   * - ``pump_offset_3sigma_full_ps``, ``pump_offset_3sigma_cal_ps``
     - 18.56, 90.55
     - 18.97, 145.83
     - 19.42, 94.11
   * - smallest window of ``outside`` (ps)
     - 5.73
     - 5.77
     - 4.25
   * - run time (s)
     - 316, of which 62 in a zero run that stalled with gear and ran again
       at 1 ps
     - 268
     - 660, with the sensor run stalled with trapezoidal and with gear
       at 2 ps, and all five zero runs with gear, each run again at 1 ps

Row ``sensor_offset`` is met at tt only because the sum gives 11.89 ps for
seed 1019 where the combined staircase gave 30.3 ps. The two methods differ
in how the pump has settled, as above, and that is not resolved, so the row
must not be taken as closed. The full pump's outside count at tt was 12, 13
and 10 seeds in development runs of this bench that ran the zero runs
trapezoidal at 2 ps, partly at 1 ps, and with gear, since seeds 1013, 1015
and 1020 lie at the edge of the window. The bench is not under 5 minutes a
corner: at tt it takes 316 s, at ss 268 s, and at ff, where the runs stall at 2 ps with
either method, 660 s. The planted fault ``sensor_arm_clear`` is still
caught: the bench on a patched copy at tt gave ``gated_pair_errors`` 5.

Bench sensor stalled at ff
--------------------------

The bench above took 635 s at ff (``signoff sim bench/sensor.toml sensor
--corner ff`` on revision 6a03731), because every deck with sensors in it
stopped with ``Timestep too small`` at a largest step of 2 ps and was run
again: the sensor run with gear at 2 ps, which stalled too, and then
trapezoidal at 1 ps (283 s in all), and the five zero runs and the window
run trapezoidal at 1 ps (47 to 55 s each, and 27 s). At tt one zero run
stalled the same way.

The stall came from the bench. Each sensor drives two inverters of six fins
that stand for the pump's input gates, and their outputs had no capacitor,
so they swung from rail to rail within one step as UP or DN switched. A deck
of the sensor of seed 1012 alone at ff stopped 9 ps after leaf A fell
(scratch run). The reported node was always the copy's first node,
``la_s1012``, and the stall stayed with either method, with ``itl4``,
``reltol``, ``abstol``, ``vntol`` or ``gmin`` changed and with the sparse
solver, at most largest steps from 1.8 to 5 ps. It ran at 1.6 ps and below.
With ``{c_local*cap_scale}`` on each inverter output, as on every node of
the IP, the same deck ran at every step up to 2.1 ps and a zero run at ff up
to 1.9 ps, while both stalled at 2 to 2.2 ps. With 1 fF there instead, or
with the load drawn as gate capacitors, the decks ran at every step up to
4 ps, but 1 fF moved the window of ``outside`` across a 1.5 ps step of its
sweep at tt and ff and the gate capacitors moved the sensors' gain by up to
0.9 % (scratch runs, tt), so neither was kept. Every deck with loaded sensors now runs
trapezoidal at 1.5 ps from the start, and the pump runs and the gated run,
whose sensors carry no load because only their pulses are counted, at
2 ps. No deck is run again.

The bench was cut further:

* Each copy starts from the levels of a nominal sensor that a one-copy run
  has released with one pair of falls, set by ``.ic``, so the first fall of
  a deck is already compared. The sensor run takes two cycles in place of
  three, and each zero-charge skew is read by its own copy in one cycle, the
  full pump's and the slice's, with ``outside`` set at the start.
* The leaves of the zero and window runs and the arms of the gated run are
  B sources. A PWL source puts each corner into the run as a breakpoint, and
  ngspice restarts at a tenth of the step after each one, so a zero run with
  six seeds took 578 time points against 364 (10.0 s against 4.8 s at tt).
  The sensor run keeps PWL leaves, since B sources there moved the gain by
  up to 1.3 % (scratch run, tt).
* Widths and ``outside`` levels are taken by ``.meas``. The pump charges
  stay in Python, because ngspice's ``integ`` differed from the trapezoidal
  sum over the same points by up to 8 aC, 0.4 ps of a pump's offset.
* The pump runs have no nominal pump, and the combined staircase check is
  gone.

The old zero and window runs used gear, which left ``outside`` clear on
seeds at the edge of the window where the trapezoidal method sets it at
1.5, 2 and 1 ps alike. Seeds 1013 and 1015 at tt (zero run, scratch) and the
6.5 ps step of the upper window at ss (window run at 2, 1 and 0.5 ps against
gear at 2 ps) were checked. The full pump's outside count is therefore 13
at tt and 14 at ss where the old bench gave 10, and the upper window at ss
is 5.7 ps where it gave 7.2 ps. At ff the count fell from 13 to 12, since
seed 1020 sits on its own window edge there: its zero-charge skew moved by
0.06 ps, and ``outside`` stays set at 1 and 2 ps but clears at 1.5 ps
(zero run, scratch). The other figures moved by 0.11 ps or less, except the
slice's 3 sigma, which moved by 0.9 ps of 146 ps at ss. Figures
and run times of ``signoff sim signoff/abaskew.toml sensor --corner X`` on
the bench of the commit that adds this section, each run on one core with
six to eight other simulations on the 8-thread machine, against the runs of
the old bench on revision 6a03731:

.. list-table::
   :header-rows: 1

   * - figure
     - tt, old / new
     - ss, old / new
     - ff, old / new
   * - ``offset_ps`` (seed 1019, 1030, 1019)
     - 11.89 / 11.83
     - 12.47 / 12.36
     - 17.56 / 17.54
   * - ``gated_pair_errors`` of 16 phases
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - ``outside_stuck_full_seeds``
     - 10 / 13
     - 10 / 14
     - 13 / 12
   * - ``outside_stuck_cal_seeds``
     - 28 / 28
     - 24 / 24
     - 28 / 28
   * - ``pump_offset_3sigma_full_ps``
     - 18.56 / 18.58
     - 18.97 / 18.90
     - 19.42 / 19.43
   * - ``pump_offset_3sigma_cal_ps``
     - 90.55 / 90.58
     - 145.83 / 144.91
     - 94.11 / 94.09
   * - ``window_upper_ps``, ``window_lower_ps``
     - 5.77, 5.73 / 5.71, 5.79
     - 7.23, 5.77 / 5.69, 5.81
     - 5.75, 4.25 / 5.74, 4.26
   * - sensor run (s)
     - 70 / 35
     - 62 / 38
     - 283 / 39
   * - pump runs, full and slice (s)
     - 21, 23 / 18, 18
     - 23, 24 / 19, 22
     - 18, 21 / 19, 18
   * - gated run (s)
     - 42 / 30
     - 38 / 29
     - 35 / 32
   * - zero runs, five in all (s)
     - 136 / 40
     - 99 / 36
     - 250 / 36
   * - window run (s)
     - 8 / 7
     - 9 / 7
     - 27 / 6
   * - bench (s)
     - 301 / 150
     - 256 / 153
     - 635 / 152

The new times are processor seconds (``cpu_time_s``). Bench ``gated``
runs the gated deck alone in 28 to 29 s, and on a copy patched with
``sensor_arm_clear`` it gives ``pair_errors`` 5 at tt, ss and ff.

Outside stayed set on mismatched seeds after the balance trim
-------------------------------------------------------------

Bench ``sensor`` on revision 4ccd7c2 found ``outside`` still set at the
zero-charge skew after each seed's balance code on seeds 1021 and 1028 at tt
and on seeds 1011, 1021, 1026 and 1028 at ss. A scratch sweep in 1 ps steps
(tt, schematic) kept ``outside`` clear from -3 to +2 ps on seeds 1021 and
1028, against -5 to +5 ps on the nominal sensor.

The window was the crossing of a rounded V. The arbiter's margin, the time of
``both_late`` less that of ``either_late``, was only 1.7 ps at its deepest and
rose by about 0.55 ps a ps of skew near the edges, so each ps of delay
mismatch moved an edge by about 2 ps. Two gates rounded the V. The either
gate fell 2.3 ps sooner when both of its 2-fin pull-downs turned on together,
and ``both_set`` rose 1.4 ps later when both of its stacks switched together.
The largest single term was ``Nmn_s1`` (two fins): with only the four devices
of the capacitor's driver and buffer mismatched, seed 1021's window shrank to
-3.5 to +3.5 ps. The 2-fin PMOS that end UP and DN (``Nmp_ua``, ``Nmp_db``)
also moved the skew at which UP and DN are equally wide by 0.7 ps a sigma
each against the rising edges that set ``lead`` and the window, and the bench
puts each seed's settled skew at its equal widths plus the pump's residual.

The attempts below were scratch sweeps of the nominal sensor and of all 30
seeds at tt (schematic, 1 ps steps, edges interpolated from the arbiter's
margin). The edge sigma is taken about the skew at which UP and DN rise
together, and the nearest edge about the skew at which they are equally wide.

.. list-table::
   :header-rows: 1

   * - attempt
     - deepest margin (ps)
     - nominal edges (ps)
     - edge sigma (ps)
     - nearest edge over the seeds (ps)
   * - as built
     - -1.7
     - -5.7, +5.9
     - 0.7 (linear, from one-device runs)
     - 0.3 to 1.3 on seed 1028 (1 ps steps)
   * - 1: either pull-downs of 8 fins and both-set PMOS of 6
     - -3.5
     - -5.9, +6.1
     - 0.62
     - 3.20
   * - 2: also pulse-ending PMOS of 6, output inverters of 10, a five-stage
       chain of 6 fins, a capacitor driver of 8 fins and Cw1 4.2 fF
     - -3.0
     - -6.5, +6.4
     - 0.52
     - 4.57
   * - 3: a three-stage chain of 6 fins and Cw1 0.2 fF
     - -3.5
     - about -7, +7
     - 0.38
     - 5.28

Attempt 1 sharpened the V but left the width balance free. Attempt 3 had the
smallest spread, but with little capacitor in it the window no longer tracked
the corners: the nominal edge was 9.7 ps at ss and 5.4 ps at ff. A five-stage
chain with the either gate's 1-fin pull-ups set ``outside`` from 4 ps on
although the arbiter's margin was -7 ps there. Its ``either_late`` still fell
after ``both_late`` at reset, and the arbiter then wrote ``outside`` as
``narrow_n`` recovered, so the pull-ups now have three fins.

The sensor keeps attempt 2 with both arbiters doubled and Cw1 at 4.6 fF. Its
window is -6.0 and +6.3 ps at tt, -6.5 and +6.8 ps at ss and -6.0 and
+6.25 ps at ff (scratch sweeps of the nominal sensor), so the nominal window
lies inside 4 to 8 ps at every corner.

Each seed's own window is now measured in bench ``sensor``, about the skew
at which its UP and DN are equally wide. A first round takes both edges of
every seed at 5 ps from that point, one copy and one cycle an edge, and two
bisection rounds between 2 and 8 ps follow on the edges that were set there
and may still be the nearest. The nearest edge is so bracketed to 0.75 ps
and the others to 1.5 or 3 ps, at the cost of about one round of 60 copies.
``seed_window_min_ps`` is the farthest distance at which ``outside`` was
seen clear on the nearest edge, a lower bound, and 0 where it was set at
every probe.

Figures of ``signoff sim signoff/abaskew.toml sensor --corner X`` on revision
9a38167 (schematic), one core a run with one other simulation of this
bench sharing the machine, against the runs on revision 4ccd7c2:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``outside_stuck_full_seeds``, ``outside_stuck_cal_seeds``, before
     - 2, 2
     - 4, 4
     - 0, 0
   * - ``outside_stuck_full_seeds``, ``outside_stuck_cal_seeds``
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``seed_window_min_ps`` (seed, side), within 0.75 ps
     - 4.25 (1002, lower)
     - 3.5 (1021, lower)
     - 4.25 (1028, lower)
   * - largest distance of a settled skew from its balance point (ps)
     - 1.73
     - 1.78
     - 1.54
   * - ``window_upper_ps``, ``window_lower_ps`` (nominal, 1.5 ps steps)
     - 5.67, 5.83
     - 7.11, 7.39
     - 7.20, 5.80
   * - ``offset_ps`` before trim
     - 9.14
     - 8.38
     - 7.75
   * - ``narrowest_pulse_ps``
     - 30.96
     - 41.35
     - 24.31
   * - ``gated_pair_errors``
     - 0
     - 0
     - 0
   * - bench run time (s)
     - 301.6
     - 281.3
     - 295.6

The seeds nearest an edge at ss (1021 and 1028, lower side) settle 0.8 ps
below their balance points, so ``outside`` clears there with at least
2.7 ps to spare. The probe runs took 34, 34 and 35 s. The rest of the rise
in run time is partly the machine: the pump run at code 0, which holds no
sensor, took 35.8 s at tt against 20.7 s on revision 4ccd7c2. At ff an
earlier version of the probes, which took both edges of every seed in each
of three rounds, found seed 1028's lower edge between 5.0 and 5.75 ps
where the final one found it between 4.25 and 5.0 ps, so that edge lies
near 5 ps and the probe's result there depends on the cycle before it.

The load on UP and DN grows from about 20 to 34 fins, driven by output
inverters of 10 fins in place of 6, and ``up_n`` and ``dn_n`` carry 38 fins
in place of 22. The leaf-input inverters are unchanged. Bench ``pfd``
(``signoff sim signoff/abaskew.toml pfd --corner X``, schematic, the sensor
of revision 74bfb76 against that of 009c72f) still meets its rows, with
``clear_wrong_sign`` 0 and ``clear_released_ok`` 16 at every corner:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - gain, before and after
     - 1.012, 1.020
     - 1.008, 1.021
     - 1.010, 1.017
   * - narrowest pulse at zero skew (ps)
     - 37.2, 33.4
     - 51.8, 46.1
     - 29.0, 26.1
   * - sensor power at zero skew (uW)
     - 33.5, 63.1
     - 29.1, 52.2
     - 39.9, 74.2
   * - run time (s)
     - 120, 115
     - 117, 123
     - 139, 114

The stronger PMOS that end the pulses shorten the narrowest pulse by about
10 %, and the larger window gates and the 4.6 fF capacitor nearly double the
sensor's power, which stays inside its 120 uW share of the power budget.
