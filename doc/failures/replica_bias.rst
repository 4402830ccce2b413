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
