Replica bias design failures
============================

All figures are from the schematic.

Core current low
----------------

With a 9 kohm degeneration resistor the beta multiplier gave 7.7 uA into the pump input
at tt (scratch run of the bias bench deck). The core sits in moderate inversion, where the
current moves faster than the inverse of the resistor. The resistor is 7.5 kohm, which
gives 10.0 uA at tt (bench ``bias``).

Window references not settled
-----------------------------

With a 1 Mohm string and 50 fF on ``vmid``, ``vc_hi_ref`` still sat 144 mV above ``vmid``
at 19 ns at ss (scratch run of the bias bench deck). The decoupling capacitor on the tap
charges through the string. The string is now 396 kohm and the capacitor 20 fF, and bench
``bias`` gives both references within 1.2 mV of 100 mV from ``vmid`` at 19.5 ns, with the
pump current reaching 9 uA 1.8 ns after the supply ramp starts at tt.

Pump current copied from the line
---------------------------------

A first fix for the loop gain spread took the pump reference from a copy of one line's fine
reference at vmid, with the vc leg, the minimum leg and the mirror diode at the line's sizes.
Bench ``bias`` gave a pump reference of 0.98 to 1.01 times the fine current of a line cell at
tt, ss and ff, but bench ``loop`` gave a loop gain of 0.289 at tt, 0.170 at ss and 0.454 at ff,
a wider spread than the 0.283, 0.186 and 0.418 of the beta multiplier. The delay slope of a
starved stage goes as the transconductance of the vc leg over the square of its current, so
with the pump current a fixed fraction of that current the loop gain follows gm/I of the vc
leg. At vmid this is 10.8 per volt at tt, 8.4 at ss (100 C) and 12.3 at ff (0 C) (scratch
operating-point sweep of the line's fine reference with the bias of each corner).

The pump reference is back on the beta multiplier, and vmid is now a fixed ratio of vdd
(0.576 in bench ``bias``). At ss this puts the lines lower on their delay curve, where the
slope is steeper, and at ff higher. Bench ``loop`` then gives a loop gain of 0.308 at tt,
0.271 at ss and 0.303 at ff at trim code 4, and a fine range of 75, 64 and 66 ps per line
over vmid +-100 mV.

vmid behind a high-impedance string
-----------------------------------

With a 400 kohm string from vdd setting vmid, vmid was at 0.310 V at the end of the 8.3 ns
power-up of the loop at ss, against 0.386 V settled (exploratory run of the loop bench's script
on a scratch netlist). The preset switches hang both 20 fF control capacitors on vmid during
the power-up. The string is now 100 kohm, which replaces the 396 kohm string and its current
source described above, and bench ``loop`` ends the power-up within 0.6 mV of the settled
vmid at tt, ss and ff.

Pump reference and line bias under mismatch
-------------------------------------------

The bias of revision 02633ab spread its pump reference from 0.68 to 18.7 uA over the 30 fixed
seeds at tt (design review R37). The beta multiplier set its 75 mV across ``Rc`` with a 2-fin
against an 8-fin device, and every output left through a one-fin PMOS mirror in weak inversion.
The sizings below were tried on scratch copies of the bias with the seed run of bench ``bias``
(schematic, tt, uncommitted netlists on revision 02633ab) and with a scratch deck that shifts one
device at a time by 5 mV, whose result is scaled by 20 mV / sqrt(nfin) to a share per sigma.

- Wider core and long PMOS mirrors (core 64 and 256 fins with ``Nm1`` at 160 nm, mirrors of 52
  to 104 fins at 2 um, output diodes of 100 and 200 fins). The pump reference still reached 9.5
  to 24.3 uA (|mean - nominal| + 3 sigma 82 %). The start-up inverter on ``core_b`` did not reach
  ground once the core ran, so the kick device ``Nms`` kept adding current to ``core_a``, and its
  one-fin devices gave 20 to 24 % of the reference a sigma. The start-up now has a 32-fin pull-down
  against a one-fin 2 um pull-up, and ``Nms`` a 100 nm channel.
- With the start-up off, ``Nm1`` at 160 nm against ``Nm2`` at 40 nm left only about 21 mV across
  ``Rc``, since the longer device does not gain the four times its length in threshold, and the
  2 um mirrors drew enough gate current that the output copies moved the reference. The core
  pair is now 128 against 2048 fins at 40 nm, and the PMOS mirrors use 500 nm.
- Undegenerated 500 nm and 1 um mirrors left ``Npa`` at 5 to 7 % of the outputs a sigma. Each
  PMOS source now has a resistor that drops 100 mV, which the mismatch model leaves exact, so a
  mirror's threshold offset moves its current about 2.5 times less.

The long channels are a departure from the kit's usual 20 and 40 nm lengths. The mismatch model
draws 20 mV / sqrt(nfin) whatever the length, so the long devices are not credited with their
larger area. Bench ``bias`` on revision 7a8ddfb gives |mean - nominal| + 3 sigma of 12.2 % for
the pump reference, 12.1 % for the band current and 11.3 % for the minimum-leg current at tt,
9.3, 9.3 and 8.6 % at ss, and 13.4, 13.3 and 12.4 % at ff (schematic).

Minimum-leg current off its earlier value
-----------------------------------------

With 400 fins on ``Nnm`` the minimum leg of a line drew 3.9 % more current than from the bias
of revision 02633ab at tt and ff, and 8.1 % more at ss, where the weak-inversion core runs 3.5 %
above the earlier one. Bench ``tune`` then gave a fine range of 58.9 ps at ss against 60 ps. With
416 fins the minimum leg is within 0.1 % of the earlier current at tt and ff and 4.1 % above it
at ss, and bench ``tune`` gives 60.6 ps at ss (schematic, the bias of revision 7a8ddfb).

The band step that bench ``tune`` reads from band 4 to band 5 fell from 9.33 to 8.27 ps at tt and
from 7.92 to 7.04 ps at ss (revisions 02633ab and 7a8ddfb, schematic), although the band current moved by -0.7 and +2.7 %.
The band switch kicks ``nb_band``. The earlier bias let it dip by 1.2 mV and it was still 0.7 mV
low when band 5 was measured 300 ps later, so that band's delay was read about 1 ps long. The
new ``nb_band`` diode dips 0.4 mV and has recovered by then, so the smaller step is the settled one.

Resized bias in the pump bench at ff
------------------------------------

The bias sized for mismatch above (revision 63148a4) met every bias row and its seed rows at
tt, ss and ff, and benches ``model``, ``loop``, ``line``, ``tune`` and ``sensor`` ran with it.
In the whole run on revision f8de2ba bench ``pump`` found no dc point at ff: dynamic and true
gmin stepping, source stepping and the transient start all failed, with the nodes of the
first case's bias at NaN (schematic). The deck holds 26 copies of the bias, one for each pump
case. Nodesets at the bias's own ff levels on its core and source nodes did not find it either
(bench ``pump`` at ff on a scratch copy); runs with more nodesets and with the deck's first
Newton iterations kept were stopped in gmin stepping without a result. The
netlist went back to the earlier bias, and the resize is kept on revision 63148a4 until the
pump bench finds its dc point with it.
