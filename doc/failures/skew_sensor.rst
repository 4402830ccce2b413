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
operating point. The 1 Gohm bleeders on the dynamic nodes (``Rb1`` to
``Rb9``) are still in the netlist.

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

Bench ``sensor`` simulates 31 sensors with their pumps for six cycles and
then 46 sensors for four cycles, at a largest time step of 2 ps, since 3 ps
stalls the kit's models on the leaf edges with the trapezoidal method, and
4 ps with gear. At tt it took 386 s for the staircase and 596 s for the run at the
zero-charge skews, 1067 s in all, with other simulations sharing the
machine, and 912 s at ss. At ff the staircase stalled at 2 ps after 928 ps
of its 1842 ps, and the bench ran it again at 1 ps, which took 1441 s.
Each seed's own leaf source puts breakpoints into the second run, which
doubled its time points, and behavioural sources without breakpoints
stalled on their time step. The bench is well over the 6 minutes that were
planned for it, and row ``gated_pairs`` reruns it at every corner for the
planted fault ``sensor_arm_clear``.
