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
