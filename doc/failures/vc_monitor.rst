VC monitor failures
===================

Hysteresis from the result latch
--------------------------------

In the first monitor, both comparators repeated their previous decision at 5 mV of input at a
0.525 V common mode. For example, vca at 5 mV below vc_hi_ref still gave ``vc_high`` = 1 after
a decision of 1 (bench ``monitor`` and a sweep with stiff inputs, tt, schematic). The NAND SR
latch had the comparator outputs on the top device of each NMOS stack. The gate load on hop and
hon therefore depended on the stored state and favoured the side that had won last. With the
comparator outputs moved to the bottom device, the same sweep decides correctly at 0.5 mV with
stiff inputs and at 1 mV with vca on 20 fF, at both 0.325 V and 0.525 V.

Kickback on VCA
---------------

The comparators' input devices sat on VCA itself. Their gate charge differs between the precharge
and the decided state, so VCA stepped by about 2.2 mV at every edge of ``clk_logic`` and stepped
back at the next (bench ``monitor`` at tt, schematic, with the references at 0.525 and 0.325 V).
The pump holds VCA on 20 fF with no path to a fixed voltage, so in the closed loop this became a
500 MHz square wave on the line delay. Bench ``loop`` at tt gave a settled skew ripple of 0.76 ps
peak to peak with a period of eight cycles.

Each comparator input now passes a source follower, so the comparator's charge lands on a node
that the follower restores and VCA sees only the follower's gate. The high comparator's inputs
pass NMOS followers, which shift them down by about 0.12 V, and the low comparator's pass PMOS
followers, which shift them up by about 0.09 V. Each comparator therefore still decides near the
common mode that it was sized for. Both followers of a comparator are alike and carry the same
current, so at the decision point they add no systematic offset. They have four fins each, so
that their mismatch adds little to that of the one-fin comparator inputs. Their sinks and sources take their gate
bias from the window references, 0.2 to 0.4 uA a follower at tt.

.. list-table::
   :header-rows: 1

   * - figure (schematic)
     - before, tt
     - after, tt
     - after, ss
     - after, ff
   * - VCA step at a clock edge, bench ``monitor`` (uV)
     - 2170
     - 8.8
     - 1.1
     - 14.9
   * - settled skew ripple, bench ``loop`` (ps)
     - 0.76
     - 0.081
     - 0.042
     - 0.42
   * - clock to ``vc_high`` falling, bench ``monitor`` (ps)
     - 64
     - 86
     - 113
     - 63

The ripple is read over the 20 cycles before the supply step, and what remains of the 500 MHz
pattern in it is 0.04 ps or less at every corner. At ff the step response has a slow tail, and the
falling-edge skew still moves from -0.86 to -1.27 ps over those cycles, which makes up its
0.42 ps. The monitor now draws 1.5 uW at tt. It decides correctly at 5 mV either side of each
reference at tt, ss and ff, with the references at the replica bias's ratios of vdd. At the
crossings of ss with 0 C and of ff with 100 C it still decides correctly, and the step is 87 uV
and 2.9 uV, since the followers carry less current in the cold and restore their outputs more
slowly (bench ``monitor`` with ``--at temp``).

Trip offset under mismatch
--------------------------

The monitor above compared only VCA. Its comparators had one-fin input pairs and its followers
one-fin sinks, and every one of those devices added its threshold mismatch to the trip point at
about unit weight. A fixed-seed run of 30 monitors at tt (schematic, ``delvtrand`` of
20 mV / sqrt(nfin) on every device, VCA stepped 6 mV a logic cycle over +-120 mV about each
reference) gave trip offsets of 34 mV sigma for the high comparator and 36 mV for the low one
(-75 to +69 mV), and the low comparator of two seeds did not trip inside +-120 mV. The VC window
is vmid +-100 mV, and the limit is 20 mV at 3 sigma (\|mean\| + 3 sigma).

The monitor now compares VCA and VCB, each against both references, and ``bench/monitor_seeds.py``
measures the four trip points of each seed against nominal references by bisection, to 1 mV.
Each comparison passes three stages:

.. list-table::
   :header-rows: 1

   * - stage
     - devices
     - share of the offset
   * - follower on each of vca, vcb, vc_hi_ref and vc_lo_ref
     - 128-fin slvt follower, 256-fin 40 nm sram sink at about 3 uA
     - four devices at unit weight, about 3 mV sigma together
   * - static preamplifier, gain about 6
     - 192-fin pair, 200 kohm loads, 32-fin tail copied from a resistor-set bias
     - 2.0 mV sigma
   * - clocked latch
     - eight-fin slvt pair and regeneration devices
     - divided by the preamplifier gain

Only nmos gates sit on VCA and VCB. Each follower drives exactly two preamplifiers, and the four
followers are alike, so their shifts cancel at the decision point. The preamplifier keeps the
latch's kickback off the followers. The tails copy a current that a resistor sets from vdd, so the
drop on the 200 kohm loads is a ratio of resistors and keeps the pairs out of triode. vc_high and
vc_low each have one latch that a comparator sets and that both comparators must clear.

Three attempts were recorded on the way (scratch schematics at tt, bench ``monitor`` and the seed
module):

.. list-table::
   :header-rows: 1

   * - attempt
     - result
   * - followers of 96 fins at 0.8 uA into a 96-fin latch pair, no preamplifier
     - the latch pair's gate charge moved the follower outputs by 0.12 to 0.36 V at each clock edge,
       29.8 mV kick on VCA and four wrong decisions
   * - 128-fin preamplifier pairs directly on VCA and VCB, latch pair of two fins
     - 2.2 mV kick on VCA through the pairs' gate-drain capacitance
   * - followers, preamplifier and latch as above, tail biased from vc_lo_ref
     - the weak-inversion tail current varied by a factor of two within the seeds and sent some
       pairs into triode: 26.6 mV at 3 sigma, worst seed 28.5 mV
   * - as above with the resistor-set tail
     - 23.3, 25.9 and 22.1 mV at 3 sigma at tt, ss and ff, the worst on VCB

Four more attempts followed, each run at tt, ss and ff through the seed module:

.. list-table::
   :header-rows: 1

   * - attempt
     - largest \|mean\| + 3 sigma at tt, ss, ff (mV)
   * - latch pair, regeneration pair and latch loads at twice their fins
     - 19.7, 22.2, 20.1
   * - and preamplifier pairs of 384 fins
     - 18.5, 27.7, 18.1, and two wrong decisions in bench ``monitor``, because the followers' 3 uA
       sinks slewed the larger gates too slowly after the bench's 230 mV step
   * - and tails of 32 fins
     - 16.8, 24.0, 16.3
   * - and 200 kohm loads, with the pairs back at 192 fins and the sinks at 256 fins and 40 nm
       (the present netlist)
     - 17.8, 18.8, 17.5

The last attempt found the cause at ss. The 250 kohm loads dropped 0.32 V at 0.665 V and 100 C,
and the upper pairs' common source sat at 0.29 V, so those pairs had 50 mV from drain to source
and their gain collapsed. The latch's own offset then reached the input, and seeds with a large
draw on a latch device gave 14 to 23 mV alone. The 200 kohm loads keep the pairs in saturation at
every corner with a gain of about six. The longer sinks carry the same current on twice the fins,
so their share of the offset falls without a rise in power.

.. list-table::
   :header-rows: 1

   * - figure (schematic, present netlist)
     - tt
     - ss
     - ff
   * - worst trip offset over 30 seeds and four comparisons (mV)
     - 12.25
     - 12.75
     - 12.25
   * - largest \|mean\| + 3 sigma of the four comparisons (mV)
     - 17.8
     - 18.8
     - 17.5
   * - wrong decisions at 5 and 20 mV, bench ``monitor``
     - 0
     - 0
     - 0
   * - larger step on a 20 fF VC node at a clock edge, bench ``monitor`` (uV)
     - 293
     - 56
     - 152
   * - monitor power, bench ``monitor`` (uW)
     - 18.2
     - 23.6
     - 25.7

These figures come from ``python3 bench/monitor_seeds.py`` with the corner's header and
``spice/vc_monitor.sp`` as the netlist, and from bench ``monitor``'s deck run by ngspice with the
corner's header, on this netlist (schematic, parent revision 6a03731). The comparisons on VCB are
still the worst at every corner, seed 1009 gives the worst single offset, and the power row is
judged at tt only. Bench ``sensor`` now runs the seed module in CI at every corner.

At ff the kit's models stall on the clock edge in most seed decks, and the module then runs them at
half its largest time step. With the earlier netlist a quarter of the step gave 17.8 mV for seed 1024
where half gave 21.8 mV, so a seed's figure at ff can move with the time step by more than the
search's 1 mV resolution.
