Charge pump design failures
===========================

All figures are from schematic simulation. Runs named "exploratory" were made on scratch copies of
the netlist and are not kept in the repository. Runs named ``pump`` are the bench ``bench/pump.sp``.

Source node floating between out and park switches
--------------------------------------------------

The first steering drive made the complement through a transmission gate and the true signal through
an inverter, and drove NMOS sink switches and PMOS source switches from the same pair. Both
switches of a pair were off near the mid-level crossing, so the sink node fell by 280 mV during
each turn-on and took that charge from VCA. The net +10 ps case then gave -10 mV on VCA and +2.5 mV
on VCB per update instead of -5 and +5 mV (exploratory transient at tt). All switches were made
PMOS and each pair is now driven by a cross-coupled AOI21 and NOR2, so a park switch opens only
after its out switch has closed and the reverse.

Pulse width lost in a skewed driver
-----------------------------------

A later drive used final inverters with a strong pull-down and a weak pull-up to force the overlap.
The slow rising edge began before narrow pulses had finished falling, so the charge grew by only
7.3 to 8.6 aC per ps of input width against 10.5 uA of pump current (exploratory transient at tt,
single UP pulses of 20, 30 and 40 ps). The cross-coupled drive replaced it and delivers about
9.6 aC per ps of net width at tt.

Narrow pulses swallowed behind a loaded driver
----------------------------------------------

With one kit INVx1 driving the DN inputs of three pumps, a 20 ps DN pulse delivered 58 aC into VCA
where 210 aC was expected (exploratory transient at tt). The pump needs sharp edges at its inputs,
so the bench gives every pump input its own 200 ohm source and inverter pair. At ss the 20 ps
source pulse still arrives as an 18 ps pulse, so the bench divides by the width measured at the
pump pins.

Parking follower too weak
-------------------------

With a five-transistor follower on a 2.5 uA tail, the parking nodes sat up to 40 mV away from the
outputs, because a parked source carries the full pump current into its parking node while the
other pulse of the pair leads. Each lagging pulse then dumped that difference into its output, and
the gain fell to 0.38 mV/ps per side (exploratory transient at tt). A run with ideal
followers gave 0.49 to 0.53 mV/ps, which located the loss. The followers were made two-stage with
Miller compensation, which brought the offset at the window edges from 5.3 ps to 1.2 ps (``pump``
at tt).

Common mode settling away from vmid
-----------------------------------

The common-mode correction is taken from the sink bias, so its balance point depends on the ratio
between the pair's tail and the NMOS bias diode. A tail at l=120n or l=200n against a diode at l=40n
moved that ratio with the corner, and the common mode settled 30 to 100 mV away from vmid in 16 ns
runs at tt and ss (exploratory transients). The tail now has the diode's length and a quarter of its
fins, and the PMOS leg supplies exactly the tail's share (18 fins against 16). The bench ``pump``
then fits 2.0 mV at tt, -1.7 mV at ff and 40 mV at ss, so the ss case is still open.

Gain low at the top of the window (open)
----------------------------------------

At VCA = vmid + 120 mV the gain is 18 to 20 % below its value at vmid at every corner (``pump`` at
tt, ss and ff), against a 5 % limit. With ideal followers the same core gave -4.8 % at tt, so the
loss comes from the parked current displacing the parking node during the leading pulse, which the
follower cannot restore in time when its output sits close to vdd. A larger parking capacitor
(40 to 100 fF) made it worse, because the follower then lags a ramping output. This is not fixed.

Trim compressed at the top of its range (open)
----------------------------------------------

The trim law is I = I_unit (4 + trim), so code 15 should give 2.375 times the current of the
default code 4. Bench ``pump`` gives 2.08 at tt, 2.00 at ss and 2.21 at ff, while the DC source
current at vmid falls only 4 % short of the law (scratch operating-point run at tt), so most
of the loss comes while the switches steer. With ``cal`` set at code 15 the pump delivers
0.154, 0.156 and 0.153 of its code-15 charge instead of one eighth, because the reduced current
does not compress. At code 4 the same ratio is 0.125, 0.124 and 0.136. Doubling the trim
switches, the sources or the follower output stages moved the code-15 ratio by 0.13 at most,
and doubling the output switches made the gain at vmid + 120 mV 33 % low (exploratory runs of
the bench ``pump`` deck at tt). This is not fixed. The untrimmed loop gain is 0.27 to 0.31
(bench ``loop``), so the calibration settles near the default code, where the law holds best.

Offset under mismatch far above the window (open)
-------------------------------------------------

Bench ``sensor`` gives every device of the sensor and the pump a threshold
offset drawn with a sigma of 20 mV / sqrt(nfin) over 30 fixed seeds, holds
VCA and VCB at vmid, and finds the skew at which the pump's net charge per
cycle is zero and the skew at which UP and DN are equally wide. The sensor
alone balances within a sigma of 1.2 ps, but the pump's own offset, the
difference of the two, has a sigma of 7.8 ps with all eight slices and
35 ps with the calibration slice alone (bench ``sensor`` at tt, schematic).

.. list-table::
   :header-rows: 1

   * - bench ``sensor``, schematic
     - tt
     - ss
     - ff
   * - worst zero-charge skew, full pump (ps)
     - -30.4 (seed 1019)
     - -17.4 (seed 1019)
     - -31.4 (seed 1019)
   * - pump's own offset, ``|mean| + 3 sigma``, full pump (ps)
     - 24.5
     - 21.4
     - 23.7
   * - the same with one slice (ps)
     - 105.9
     - 150.1
     - 99.4
   * - smallest window of ``outside`` (ps)
     - 5.7
     - 5.7
     - 4.2
   * - seeds whose ``outside`` stays set, full pump and one slice
     - 12 and 28
     - 12 and 24
     - not reached (run stopped at 30 minutes)

Row ``sensor_offset`` allows 12 ps. The pump's own offset is several times
the window, so ``outside`` cannot clear at the pump's balance point on many
seeds, and the logic would never declare lock there. With one slice, seed 1019's net charge
does not rise with the skew between -40 and +40 ps at all. The tt run drove
a seed whose zero lay past the bench's reach at 100 ps, and the ss run at
60 ps, where the reach then stood.

The table is from the first form of bench ``sensor``, one deck with a
staircase of skews. The split bench that replaced it takes each seed's
zero-charge skew as its sensor balance plus the pump's own offset, and gives
11.9 ps at tt (seed 1019), 12.5 ps at ss (seed 1030) and 17.6 ps at ff
(seed 1019), a pump offset of 18.6, 19.0 and 19.4 ps (|mean| + 3 sigma) with
all slices and 91 to 146 ps with one, and 10, 10 and 13 seeds whose
``outside`` stays set with the full pump (``doc/failures/skew_sensor.rst``).
The pump has not been resized for matching, and no attempt at it is recorded
yet.

Over the other 29 seeds at tt, the full pump's offset follows the threshold draws
of the two sinks (``Nsnk_up`` and ``Nsnk_dn``, correlation -0.52 and 0.52),
and the one-slice offset those of the parking followers' mirror loads
(``Nfa_mo`` and ``Nfb_mo``, -0.63 and 0.58). A charge per pulse that comes
from the followers' offsets does not scale with the pump current, which
would explain why one slice is several times worse than eight. This is not
fixed. The sinks, sources and followers need an area that brings the
pump's own 3-sigma offset below the window with one slice on, or the
calibration a scheme that does not run the pump at one eighth of its
current.
