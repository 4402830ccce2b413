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
