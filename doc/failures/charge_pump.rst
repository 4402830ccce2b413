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

Common mode read from an extrapolation
--------------------------------------

Bench ``pump`` used to start two cases 20 mV above and below vmid with equal 20 ps pulses and fit
one exponential to their common mode 2 ns apart. At ss the decay over those 2 ns was 0.90, so the
fit divided a drift of a few mV by 0.1 and gave 54.0 mV (3.2 mV at tt and -3.4 mV at ff), while
the case started 20 mV high ended at 23.1 mV. The bench now runs three cases alone after its short
cases: equal 35 ps pulses every cycle, as the sensor gives them at lock, and UP or DN 10 ps wider,
each with 300 kohm between VCA and VCB to hold their difference inside the window. It averages the
common mode over the last nanosecond of 48 ns, after 5 time constants of the loop or more (row
``pump_common_mode_settling``). Its figures below are from ``signoff sim signoff/abaskew.toml
pump`` at each corner on the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - at lock (mV)
     - UP 10 ps wider (mV)
     - DN 10 ps wider (mV)
     - time constant (ns)
   * - tt
     - -7.47
     - -5.79
     - -5.79
     - 6.81
   * - ss
     - +1.73
     - +1.38
     - +1.38
     - 8.46
   * - ff
     - -11.69
     - -9.88
     - -9.88
     - 5.24

At ss the window's high edge is 0.483 V and the compliance 0.515 V, so VCB mirrored about the
largest common mode there (+1.7 mV) against VCA on the low edge keeps 28 mV of room, and the
common-mode loop was not changed for compliance. At ff the common mode at lock misses the 10 mV
target. The loop balances where its reference transistor carries the PMOS leg's surplus (two fins
of 18), so any error of that surplus against the tail's share is an input offset of the sense
pair. Raising the tail and the leg together (3 and 22 fins, 4 and 24 fins) made the loop 2.2 and
2.5 times faster but left -12.2 and -13.0 mV at ff (exploratory transients), so gain is not what
is missing. The loop is also weak at the calibration current: with ``cal`` set and equal 20 ps
pulses, the common mode at tt climbed about 0.9 mV/ns and reached 54 mV after 60 ns without
settling (exploratory transient).

One mend was run and not kept. The sense half of the pair returned its current to the sink bias
through a PMOS mirror (4 fins), the tail was made the size of the NMOS bias diode (4 fins), the
pair 4 fins and the PMOS leg 16 fins, so the loop balanced at an even split of the tail with a
time constant of 0.59 to 1.17 ns. Bench ``pump`` then gave -2.11, -1.20 and -4.30 mV at tt, ss and
ff, the same with 10 ps of net pulse within 0.3 mV, and took about 90 s a corner on one core,
against about 105 s for the former bench on the same machine at the same time. With ``cal`` set the
common mode settled, at about 2 mV at tt and 17 mV at ss. But the gain rows that bench ``pump``
reads over four updates from a start at vmid moved, because the loop now corrected the common mode
within those updates: the calibration share became 0.1365, 0.1454 and 0.1505 at tt, ss and ff
(0.1267, 0.1291 and 0.1401 with the present loop), and code 0 gave 0.5638 of code 4 at ff. Read after 8 ns
of equal pulses, with the common mode settled, the share was 0.139 at tt and 0.159 at ss, and with
the present loop it was 0.121 at tt after 60 ns while its common mode still climbed, so the share follows
the common-mode state in either loop. The block fits read held currents at dc, where that loop
acts all the time, and at tt and 50 C found the UP current 8 % higher and the calibration share
0.168 rather than 0.152. Bench ``model`` at tt still met every row (loop gain 0.242 at code 1), but
bench ``loop`` at ss trimmed the transistor loop to a gain of 0.195 against 0.2, with the model
16.4 % away (0.224 and 7.9 % with the present loop). The mend needs block fits that read the pump with
its common mode settled before it can be kept.

Bench ``pump`` now takes 304, 360 and 358 s at tt, ss and ff on one core, against about 105 s
for the former bench on the same machine at the same time, so it misses its budget of 150 s. Five
time constants at ss need about 43 ns of the three settled cases with the present loop, at 1 ps
steps, because 2 ps steps moved the settled common mode by about 1 mV at tt (exploratory
transients).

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

Offset under mismatch
---------------------

Bench ``sensor`` gives every device of the sensor and the pump a threshold
offset drawn with a sigma of 20 mV / sqrt(nfin) over 30 fixed seeds, and
takes each seed's zero-charge skew as the sensor's balance plus the pump's
own offset. The sensor alone balances within a sigma of about 1.2 ps, so the
pump sets the figure. In the first pump the full pump's own offset was
18.6 ps (``|mean| + 3 sigma``) at tt and the calibration slice's 91 ps, the
worst zero-charge skew reached 12.5 ps at ss and 17.6 ps at ff, and
``outside`` stayed set at the zero-charge skew on 10 to 13 of 30 seeds
(bench ``sensor`` with the present pump).

Runs with the offsets drawn on one group of devices at a time located the
spread (exploratory runs of the bench's two pump decks at tt, 30 seeds, with
equal 35.4 ps pulses, the nominal sensor's narrowest). Sigma of the pump's
own offset, full pump and slice:

.. list-table::
   :header-rows: 1

   * - devices with offsets
     - full pump (ps)
     - calibration slice (ps)
   * - all
     - 6.0
     - 29.6
   * - sources and sinks
     - 5.4
     - 10.8
   * - parking followers
     - 3.5
     - 26.2
   * - switches, drives, bias and trim legs
     - 0.2 to 0.6
     - 0.2 to 1.1

The sources and sinks run at a gm/Id of 22 to 27 /V, so a 10 mV difference
of threshold between the two 8-fin sinks is a 22 % difference of current,
and the difference of UP and DN current times the 35 ps overlap of the two
pulses is the offset. A follower's offset charges the switch node's
capacitance each time a switch turns on, and that charge does not scale
with the pump current, so it is eight times larger, as a skew, in the slice.

Three resizings were run, each over the 30 seeds at tt (the same
exploratory decks) and then in bench ``pump``:

.. list-table::
   :header-rows: 1

   * - attempt
     - full pump, 3 sigma (ps)
     - slice, 3 sigma (ps)
     - bench ``pump``
   * - 1. sources, sinks and every device on their bias four times the fins and four times the length (160 nm)
     - 17.7
     - 119
     - not run
   * - 2. as 1, with the followers' pairs and mirror loads eight times the fins
     - 10.1
     - 41.4
     - calibration share 0.106 at tt and 0.115 at ss against 0.119 to 0.131, no operating point at ff
   * - 3. sources 256 fins at 320 nm, sinks 128 fins at 640 nm, followers 32 times the fins
     - 8.2
     - 31.6
     - not run
   * - 2, with the calibration shunt at 228 fins in place of 259
     - 10.1
     - 37.8
     - calibration share 0.123, 0.130 and 0.138; common mode 1.1, 23.7 and 2.6 mV; gain 9.3, 8.0 and 18.9 % low at vmid + 120 mV; code 15 at 1.81, 1.96 and 2.27 times code 4 (tt, ss, ff)

The first attempt made the follower term larger, because the sources' and
sinks' drains load the switch nodes with four times the capacitance. The
second traded the two terms, but the calibration share fell below an
eighth, which fits the slice's eighth of the current charging four times the
switch-node capacitance at each edge. Other mixes (the followers alone at
eight times the fins; sources and sinks at four times the fins and 40 nm;
the devices on vbn at 160 nm, alone or with those on vbp at 80 nm; sources,
sinks and bias at twice the fins and 80 nm with the followers at four times)
gave 3 sigma of 12.3 to 17.3 ps and each moved the common mode or the
calibration share of bench ``pump`` out of its row.

The second attempt with a calibration shunt of 228 fins, which leaves 1/7.2
of the reference to the slice and brings its charge back to an eighth, was
run through bench ``sensor`` and every bench of ``signoff/abaskew.toml``
(``signoff sim`` and ``signoff run --only spec`` on the schematic). The
worst offset became 6.86, 7.42 and 6.79 ps at tt, ss and ff (seed 1030),
within the 12 ps row, the full pump's own offset 10.1, 11.1 and 9.5 ps, and
``outside`` stayed set on 4, 5 and 4 seeds with the full pump and on 17 to
23 with the slice. The loop lost its gain. The slice's current is now 1/7.2
of the pump's while its charge is an eighth. The block fits take the slice's
share from its current, so the logic's calibration reads the loop gain about
12 % high, and it trimmed down to code 2 at tt and 3 at ss. That gave a
trimmed loop gain of 0.201 at tt and 0.165 at ss against 0.2 to 0.4, and a
settled skew ripple of 1.3 ps at tt (bench ``loop``). The resizing was
therefore not kept, and the pump is as before. With it the block fits also
lost their dc point at 0 C at several corners. They now fall back on a run
with 1 Gohm from every node and start from its levels, and each of the seven
decks that had failed converged that way when run alone.

The window rows need the pump's own 3 sigma below 4.3 ps at ff. The
largest resizing reached 8.2 ps, and the slice's offset, which comes from
the followers' charge on the switch nodes, grew with every increase of the
sources' and sinks' area that did not grow the followers as well. Meeting
the rows needs a pump whose slice charge follows its current, for instance
a calibration that keeps the full current and switches in eight times the
integrating capacitance, together with sources and sinks about four times
the present area and followers with their own bias. The pump now calibrates
that way, and the sections below give its figures.

Offset before trim with calibration by capacitance
--------------------------------------------------

Calibration now keeps the full current and joins seven units of
capacitance to each control node, so the pump's offset in ps is the same
with ``cal`` set, and only the full pump's own offset has to be sized. The
first sizing of that pump (revision 53731d8: sources 140 fins and sinks 47
fins at 160 nm, their bias at 160 nm, the followers' input pairs and
mirrors at 32 fins) gave a sigma of 4.87 ps for the pump's own offset, and
bench ``sensor`` gave a worst offset of 12.53 ps at tt against 12 ps. The
runs below are exploratory runs of bench ``sensor``'s code-0 pump deck at
tt, 30 seeds, with equal 35.44 ps pulses and the offsets drawn on every
device or on one group. The figures are the sigma and the worst seed of the
pump's own offset, in ps of pulse width.

.. list-table::
   :header-rows: 1

   * - pump
     - every device
     - sinks
     - followers
     - sources
   * - first sizing (53731d8)
     - 4.87, worst 12.42
     - 3.35
     - 2.20
     - 2.17
   * - devices on vbn at 480 nm, on vbp at 320 nm, input pairs 64 fins
     - 4.28, worst 11.42
     - 2.61
     - 2.09
     - 1.99
   * - as above, sinks and all on vbn at 94 fins
     - 4.41, worst 12.41
     -
     -
     -
   * - devices on vbn at 960 nm
     - 4.12, worst 11.50
     -
     -
     -
   * - and input pairs and mirrors at 128 fins, devices on vbp at 640 nm
     - 3.62, worst 10.68
     - 2.25
     - 1.40
     - 1.80
   * - and sinks at 94 fins
     - 3.66, worst 11.38
     -
     -
     -
   * - input pairs back at 64 fins, mirrors at 128 (the present pump)
     - 3.65, worst 10.95
     -
     -
     -

The switches, the bias and the followers' other devices add 0.37, 0.30 and
0.08 ps. The sources and sinks stay near weak inversion at every length
tried, so four and six times the length took their terms down by only 17
and 33 %, and more fins add drain capacitance to the switch nodes. The
followers' offset charges that capacitance once a pulse, as
(C_src + C_snk) (Voff_b - Voff_a), so the sinks at 94 fins gave back in the
followers' term what they took from their own. The present pump (revision
eb3f514) meets the 12 ps row at every corner, and the 8 ps aim is not
reached:

.. list-table::
   :header-rows: 1

   * - ``signoff sim signoff/abaskew.toml sensor`` on eb3f514
     - tt
     - ss
     - ff
   * - worst offset before trim, and its seed (ps)
     - 10.69 (1029)
     - 10.72 (1029)
     - 8.75 (1029)
   * - the pump's own offset before trim, \|mean\| + 3 sigma (ps)
     - 10.68
     - 10.62
     - 9.50

Gain with the loop's loads
--------------------------

The calibration's share has to be one eighth of the gain with the loads
that VCA and VCB carry in the loop, the VC gate of a line's fine reference
and the VC monitor's 128-fin follower. Bench ``pump`` with those loads on
every case gave 0.405 mV/ps at tt and 0.384 at ff against 0.433 and 0.414
without them (exploratory runs of the bench's cases, revision 53731d8 with
18 fF capacitors), and the former pump with the loads gives 0.409 and
0.359. The gain rows therefore keep their unloaded cases, and the
calibration share is read against a loaded twin of case ``pos``. The longer
sources and larger input pairs took the unloaded gain from 0.439 to
0.413 mV/ps at tt (exploratory), so the reference diode went from 37 to 34
fins and the capacitors back to 20 fF, which gives 0.447 mV/ps at tt
(bench ``pump`` on eb3f514) and leaves the loop's gain where it was. The
loads take 6.2 % of the gain at tt.

Calibration share read with UP held
-----------------------------------

The block fits first took the share from the slope of VCA with UP held,
with ``cal`` set and without. That gave 0.134 at tt and 50 C (0.150 on
VCB) where pulse pairs gave 0.128, because a held UP also connects the
sources' and sinks' switch nodes to the outputs, and the source node loads
VCB with more than the sink node loads VCA. The fits now take the share
from pulse pairs with a net UP width of 10 ps, with ``cal`` set and
without, read at the same phase of two cycles so that the charge still
moving into the added units after a pulse cancels (exploratory fits run at
tt on 53731d8). With both pumps in one deck, bench ``model`` at ss found
no dc point for it at 0 C on 53731d8, by gmin or source stepping or from the
shunted start, so each case now has its own deck. Both found theirs by gmin
stepping on eb3f514's pump at ss and 0 C, ss and 100 C and ff and 0 C, and
gave shares of 0.124, 0.126 and 0.129 (exploratory fits runs).

Balance steps at the major carry
--------------------------------

The balance is binary, with the sign bit switching a leg of 16 steps. Code
-1 therefore turns that leg off and the legs of 1, 2, 4 and 8 steps on,
and the step from 0 to -1 carries the mismatch of 31 units, each a 3-fin
source and a 1-fin sink leg. Bench ``sensor`` on eb3f514 at tt stops the
search of seed 1024 at code -1 with a residual of -2.09 ps, of 1026 at
-1.85 ps and of 1021 at -1.35 ps, where one step is about 0.7 ps. The
residual's \|mean\| + 3 sigma is still 2.59 ps at tt, 2.75 ps at ss and 2.54 ps at ff,
within the smallest window. But ``outside`` stays set after each seed's
code on 2 seeds at tt (1021, 1028), 4 at ss (1011, 1021, 1026, 1028) and
none at ff, each with a negative residual. A scratch run of those seeds'
sensors on the same netlist, each from ``outside`` set and one fall at a
skew about its balance, cleared 1021 only from -1 to +2 ps and 1028 only
from 0 to +3 ps about its balance, so a residual of even one step below
the balance leaves 1028 stuck. Units of more fins at the carry would bring
the residual to one step, and the window of a mismatched sensor must hold
its own balance point by more than a step. The legs are now sign and
magnitude, as the section on the balance legs below describes.

Common mode with ``cal`` set
----------------------------

With the full current on eight times the capacitance, the common-mode loop
is eight times slower, and from vmid it would need about 300 ns to settle.
Bench ``pump`` therefore starts its ``cal`` case at the full pump's settled
common mode at lock and runs it for 16 ns. On eb3f514 it moved from
+7.66 mV to +5.64 mV at tt (``cm_settled_cal_mv``, a drift of -0.11
mV/ns, towards about +2 mV), from +28.6 to +28.0 mV at ss and from +4.71 to +0.35 mV at ff. It does not
climb as the calibration slice's did (0.9 mV/ns).

Other figures that moved
------------------------

Bench ``pump`` on eb3f514 (``signoff sim signoff/abaskew.toml pump`` at each
corner) against the former pump (65eb688 at tt, b017333 at ss and ff):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - gain per side (mV/ps)
     - 0.447 (0.439)
     - 0.528 (0.516)
     - 0.526 (0.499)
   * - gain change at vmid + 120 mV (%)
     - -7.9 (-16.4)
     - -12.6 (-13.3)
     - -10.3 (-20.7)
   * - settled common mode at lock (mV)
     - +7.66 (-7.47)
     - +28.6 (+1.73)
     - +4.71 (-11.7)
   * - code 15 against code 4
     - 2.00 (2.09)
     - 1.96 (1.94)
     - 1.29 (2.27)
   * - calibration share
     - 0.124 (0.127)
     - 0.124 (0.129)
     - 0.130 (0.140)
   * - balance step, and range
     - 0.0206, 0.303
     - 0.0182, 0.264
     - 0.0206, 0.304
   * - power (uW)
     - 53.6 (53.2)
     - 49.8
     - 63.1
   * - run time on one core (s)
     - 441 (304)
     - 519 (360)
     - 563 (358)

Code 15 falls further short of 2.375, most of all at ff, because the longer
sources need more headroom at five times the default current. The common mode
at ff is the largest of the three settled cases, +6.72 mV with 10 ps of net
pulse. The bench's time grew for
its balance cases, the loaded twin and the 16 ns ``cal`` case.

Common mode and balance range at ss
-----------------------------------

On eb3f514 the common mode at lock settles at +28.6 mV at ss (bench
``pump``, ``signoff sim signoff/abaskew.toml pump --corner ss``) against
10 mV, where the former pump gave +1.7 mV, and the DN charge at codes -16
and +15 is 0.701 and 1.264 of code 0, so ``pump_balance_range`` is 0.264
against 0.28 (0.303 at tt). The balance is read from the charge of 30 ps DN
pulses, whose switch-node share does not scale with the current, and at ss
the slower edges leave more of the charge in that share. The common mode
follows the PMOS leg that feeds the NMOS bias diode, whose drain now sits at
the gate voltage of a 960 nm diode.

One mend was run and not kept: every device on vbn as lvt in place of rvt,
so that vbn sits lower, and a step of 3 source fins in 130 and 1 sink fin
in 43 (2.3 %), with the PMOS diode at 65 fins (the bench ``pump`` deck of
eb3f514's ss run with the changed pump, exploratory). The balance range
became 0.287 at ss and the calibration share 0.123, and the offset's sigma
3.60 ps at tt (worst 10.30 ps, the exploratory decks above). But the common
mode still settled at +20.5 mV, and its time constant grew from 6.7 to
17.3 ns, so the 48 ns case reached only 2.7 time constants against the 5 of
``pump_common_mode_settling``. The two sections below give the mend.

Common-mode loop gain
---------------------

The common-mode loop balances where its sense pair splits the tail so that
the PMOS leg feeds the NMOS bias diode the sinks need. With the tail at a
quarter of the diode, a 1 % error in the sinks' current against the sources'
took about 7 mV of common mode to correct, so the corners' own errors left
+28.6 mV at ss. The tail is now as large as the diode (16 fins), which cuts
that to about 2.7 mV a fin of the PMOS leg, and the loop now rings with the
slow pole of the sink bias (period about 25 ns). Bench ``pump`` therefore
takes the loop's time constant from the envelope of the lock case, the
largest deviation of whole-cycle averages from the settled value over 4 to
16 ns against the same 14 ns later, and reads the settled value at 35 to
36 ns in place of 47 to 48 ns.

The attempts below are exploratory runs of the lock case alone (48 ns, the
bench's settled deck) and of the bench's short cases, on scratch copies of
the pump, except the last, which is ``signoff sim signoff/abaskew.toml pump``
on the schematic of the revision that adds this section.

.. list-table::
   :header-rows: 1

   * - attempt
     - common mode at lock, tt, ss, ff (mV)
     - code 15 against code 4
   * - 1. tail 8 fins, PMOS leg 60 fins
     - ss +15.4
     -
   * - 2. tail 16 fins, PMOS leg 72 fins, sense pair 2 fins lvt
     - -2.4, +2.0, -2.6 (ringing, still moving by 1 mV at 24 ns)
     - 1.86 at tt, 1.89 at ss
   * - 3. as 2, sense pair 8 fins slvt, PMOS leg 72, 75 and 74 fins
     - ss +13.1 (72); -6.3, +5.0, -7.5 (75); ss +7.7 (74)
     - 1.98 at tt (72)
   * - 3 with 74 fins, bench ``pump``
     - -3.96, +7.79, -5.29
     - 1.92, 1.95, 1.41

The second attempt lost the top of the trim. At code 15 the tail carries
2.4 times its current, so the 2-fin pair left weak inversion and the tail
dropped out of saturation, the sinks grew against the sources, and VCB rose
by 29 mV in four updates at tt where the former pump gave 43 mV. The 8-fin
slvt pair keeps the tail saturated. A run with the balance resizing of the
next section (sources 130 fins, sinks 43) and the 2-fin pair gave -2.46 and
+6.92 mV at tt and ss and code 15 at 1.67 and 1.90 of code 4 in bench
``pump`` (``signoff sim`` on an uncommitted netlist, schematic), so the
sources and sinks stayed at 140 and 47 fins.

The common mode at ss is the largest of the three corners and leaves
2.2 mV of margin. With ``cal`` set it drifts by -0.07 to -0.13 mV/ns from
the lock case's value, as before.

Sign and magnitude balance legs
-------------------------------

The DN branch now holds its balance legs as sign and magnitude, decoded by
the legs' own supply-side switches. Sixteen units are on at code 0: a sign
unit and low legs of 1, 2, 4 and 8 units, each on for codes 0 and up or
while its bit is set. For a negative code the sign unit is off and the low
legs hold the code's low bits, which for two's complement is 16 less the
magnitude. High legs of 1, 2, 4 and 8 units add the low bits for codes 0 and
up. Codes -1, 0 and +1 therefore differ by the sign unit or the 1-unit high
leg, and the carries sit at -8/-9 and +7/+8, where 15 units swap instead of
31 at code 0. The pins and the law stay as before.

The positive side compresses at ss. A dc run of the DN branch with VCA and
VCB held at vmid (exploratory, sources 130 fins) gave 0.198 uA a code below
code 0 and 0.171 uA above it at ss, where 0.25 uA was expected, and about
0.22 uA either way at tt, so the sources lose headroom as the DN current
grows. The high legs are therefore shorter than the low legs. Attempts, each
read from the bench's DN-alone cases at codes -16 to +15 (exploratory):

.. list-table::
   :header-rows: 1

   * - attempt
     - code -16 and +15 against code 0 at ss
     - step at ss, tt, ff
   * - 1. unit of 3 source fins in 130 and 1 sink fin in 43, legs at 640 and 960 nm
     - 0.678, 1.256 (range 0.256)
     - 0.0186, 0.0221, 0.0225
   * - 2. as 1, high legs at 560 and 840 nm
     - 0.678, 1.291 (range 0.291)
     - 0.0198, 0.0235, 0.0239
   * - 3. unit of 3 fins in 140 and 1 in 47, high legs at 560 and 840 nm
     - 0.707, 1.271 (range 0.271)
     -
   * - 4. as 3, high legs at 520 and 780 nm (kept)
     - 0.707, 1.291 (range 0.291)
     - 0.0189, 0.0225, 0.0227

The shorter high legs make a positive step about a tenth larger than a
negative one. Bench ``pump`` prints the largest step between adjacent codes
from -4 to +3 against their mean (``balance_near_worst``), 1.115 at tt,
1.086 at ss and 1.117 at ff, each the step from 0 to +1.

Figures of the present pump
---------------------------

``signoff sim signoff/abaskew.toml pump`` and ``sensor`` at each corner on
the schematic of the revision that adds this section, against revision
eb3f514 in parentheses:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - settled common mode, largest of three cases (mV)
     - -3.96 (+7.66)
     - +7.79 (+28.6)
     - -5.29 (+6.72)
   * - common-mode settling (time constants)
     - 5.14
     - 5.54
     - 7.26
   * - balance step, and range
     - 0.0225, 0.332 (0.0206, 0.303)
     - 0.0189, 0.291 (0.0182, 0.264)
     - 0.0227, 0.335 (0.0206, 0.304)
   * - gain per side (mV/ps)
     - 0.456 (0.447)
     - 0.542 (0.528)
     - 0.536 (0.526)
   * - gain change at vmid + 120 mV (%)
     - -7.5 (-7.9)
     - -12.5 (-12.6)
     - -10.2 (-10.3)
   * - code 15 against code 4
     - 1.92 (2.00)
     - 1.95 (1.96)
     - 1.41 (1.29)
   * - calibration share
     - 0.1236 (0.124)
     - 0.1234 (0.124)
     - 0.1292 (0.130)
   * - power (uW)
     - 56.8 (53.6)
     - 52.9 (49.8)
     - 67.0 (63.1)
   * - bench ``pump`` run time on one core (s)
     - 698 (441)
     - 700 (519)
     - 763 (563)
   * - worst offset before trim (ps)
     - 8.08 (10.69)
     - 9.46 (10.72)
     - 7.58 (8.75)
   * - residual after each seed's code, worst and \|mean\| + 3 sigma (ps)
     - 1.58, 2.72 (2.09, 2.59)
     - 1.95, 2.94 (2.18, 2.75)
     - 2.16, 2.33 (1.82, 2.54)
   * - seeds with ``outside`` set after the code, full and ``cal``
     - 0, 0 (2, 2)
     - 5, 5 (4, 4)
     - 0, 0 (0, 0)

Code 15 still misses 2.3125 and the gain change at vmid + 120 mV still
misses 5 %. The pump's power grew by the PMOS leg that feeds the larger tail.
The bench runs were made two at a time on one core each.

The residual after each seed's code is not yet within one step. With equal
35 ps pulses and VCA and VCB held at vmid, the nominal pump moves its net
charge by 37 aC a code below code 0 and 45.5 aC above it over two cycles
(exploratory run at tt), about 0.93 and 1.14 ps of pulse width, and every
step on each side is the same. Under mismatch, the seven seeds that stop at
code -1 at tt took 1.8 to 2.3 ps from code 0 to -1, where only the sign unit
(a 3-fin source and a 1-fin sink) turns off. A 1-fin sink near weak
inversion with a 20 mV threshold sigma carries between about half and twice
its current at one sigma, so one unit's own spread sets the residual, no
longer the carry. Units of more fins for the same current would be needed,
for instance each unit's source and sink as a series stack of single-fin
devices, which is not built. ``outside`` stays set at ss on seeds 1009,
1011, 1021, 1026 and 1028, and seed 1011 is stuck with a residual of
-0.04 ps, so its own sensor does not hold its balance point.

Bench ``pump`` grew from 441 to 563 s to 697 to 763 s a corner, although
its settled cases are now 36 ns in place of 48, and the pump decks of bench
``sensor`` take about twice their former time. A run of the bench's
DN-alone cases at tt took 119 s with the present pump and 126 s with the
former common-mode loop in it, so the loop is not the cause. The 32 more
devices of the balance legs and their switches, with the small nodes between
series switches, are. This is open.

Balance range at ff and the sixth bit
-------------------------------------

With five bits the balance code ended at -16 and +15, and a die with the
pump's own offset at 3 sigma at ff (9.6 ps in bench ``sensor``) needed about
17 codes, so it ended in ``cal_fail``. The balance now has six bits, ``bal5``
the sign, at the same step. The DN branch keeps 140 source fins and 47 sink
fins at code 0, of which 32 units are legs: the sign unit and low legs of 1,
2, 4, 8 and 16 units, over a base of 44 source fins and 15 sink fins. High
legs of 1 to 16 units add the positive codes. The carries that swap 31 units
sit at -16/-17 and +15/+16, and codes -1, 0 and +1 still differ by one unit.
The UP branch carries an off copy of all high legs (93 source fins and 31 sink
fins), so both switch nodes carry the same capacitance, about a quarter more
than with five bits. Bench ``pump`` adds DN-alone cases at codes -32 and +31,
reads ``pump_balance_step`` over -16 to +15 as before and
``pump_balance_range`` at the code's ends, and holds DN on at every code from
-32 to +31 with VCA and VCB at vmid, one operating point a code, to print the
smallest and largest step of the held current against the mean step.

Leakage of the legs' switches
-----------------------------

The first six-bit pump kept slvt switches on the legs' supply side, with the
UP branch's off copy behind one off switch. Bench ``pump`` on 0adcb01 gave a
settled common mode of -2.9, +19.4 and -4.4 mV at tt, ss and ff, where the
five-bit pump gave -4.0, +7.8 and -5.3 mV. At ss and 100 C an off slvt
switch of the legs' size leaks into its leg, and the extra source current
lifts the common mode. Tying the UP copy's gate to its source, which leaves
it no leakage path, took 7.5 mV off at ss (attempt 2). The attempts below
are ``signoff sim`` runs of benches ``pump`` and ``sensor`` on the schematic
of each revision, except the second, an exploratory run of the bench's lock
case at ss.

.. list-table::
   :header-rows: 1

   * - attempt
     - common mode at tt, ss, ff (mV)
     - worst offset before trim at ss (ps), balance codes at ss
   * - 1. slvt switches, UP copy behind one off switch (0adcb01)
     - -2.9, +19.4, -4.4
     - 9.13, -10 to +3
   * - 2. as 1, UP copy with its gate tied to its source (exploratory)
     - ss +11.9
     -
   * - 3. as 2, PMOS leg of the common-mode loop 76 fins at 644 nm (7ae3362)
     - -7.0, +7.8, -7.8
     - 13.93, -14 to -3
   * - 4. rvt switches, PMOS leg back at 74 fins (f4a9926)
     - -4.3, -3.4, no dc point
     - 7.73, -7 to +4
   * - 5. lvt switches (c6a3117)
     - -4.3, -1.3, no dc point
     - 8.56, -8 to +3
   * - 6. slvt switches, each high leg's bit switch doubled in series (18df9c7)
     - -3.7, +8.9, -4.5
     - 9.64, -12 to -4

The third attempt met the common mode but missed ``sensor_offset`` at ss,
because the DN branch's off high legs still leaked while the UP copy no
longer did, and every seed's code moved by about six codes. The sixth left
the held DN current falling by 2.3 steps between two codes at ss and the
steps near code 0 3.9 times their mean, so a stack of off slvt switches does
not hold its leg off at 100 C either. The pump keeps attempt 5: lvt switches
on every leg and the UP copy's gate tied to its source. With rvt or lvt
switches the node between an off switch and its leg is held only by leakage,
and bench ``pump`` found no dc point for its short cases at ff by gmin or
source stepping. The bench now starts those nodes of every pump of its short
cases at ff's supply (sources) and at ground (sinks), from which gmin
stepping finds the point at every corner. A start at 0.7 V did not find it
at ff (exploratory run of the short cases). The settled, ``cal`` and held
runs of the bench and the decks of bench ``sensor`` find theirs unaided.

Held DN current at code -32
---------------------------

On 0adcb01 the held DN current of bench ``pump`` at tt rose by only 0.48 of
the mean step from code -32 to -31. In that run the parking follower of VCA
settled 4.7 mV above vmid at code -32 and 1.3 mV below it in an exploratory
deck of the same pump, which added 0.1 uA to the current held into VCA. With
VCA and VCB held, the common-mode loop and the followers have no feedback
through the outputs, so a held operating point can settle in either state.
The present pump gives a smallest step of 0.90 at tt and 0.76 at ss, where
code -12 is again off by about a sixth of a step in an exploratory run of
the same held deck, and every step is positive. The transient cases do not
show it.

Fits at tt and 0 C
------------------

Bench ``model`` at tt on 7ae3362 stopped at the fits' first temperature,
0 C, because the held DN copy at code -8 found no dc point from the shunted
start, by gmin stepping or by source stepping. With 100 Gohm from every node
the point was found (exploratory run of the fits' deck). The fits now fall
back on that shunt for a dc point alone, which draws 4 pA from a held node
at vmid. On the present pump the guided start finds every dc point at 0, 50
and 100 C, and the fallback is not used.

Figures of the six-bit pump
---------------------------

``signoff sim signoff/abaskew.toml pump`` at each corner on the schematic of
revision 9213122, and ``pumpcal`` on 335026a, which changes only a fault
patch (``sensor`` and ``model`` on 938bdf6, whose netlist differs only in a
comment):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - balance step over -16 to +15, and over the whole code
     - 0.0229, 0.0217
     - 0.0213, 0.0198
     - 0.0228, 0.0212
   * - DN charge at codes -32, -16, +15 and +31 against code 0
     - 0.316, 0.663, 1.372, 1.680
     - 0.337, 0.674, 1.333, 1.587
     - 0.326, 0.664, 1.371, 1.658
   * - balance range at -32 and +31
     - 0.680
     - 0.587
     - 0.658
   * - largest step from -4 to +3 against their mean
     - 1.118
     - 1.111
     - 1.118
   * - held DN current, smallest and largest step against the mean step
     - 0.90, 1.11
     - 0.76, 1.10
     - 0.90, 1.11
   * - settled common mode, largest of three cases (mV)
     - -4.29
     - -1.26
     - -4.65
   * - gain per side (mV/ps)
     - 0.453
     - 0.531
     - 0.529
   * - gain change at vmid + 120 mV (%)
     - -7.9
     - -13.6
     - -10.1
   * - code 15 against code 4
     - 1.94
     - 1.84
     - 1.30
   * - calibration share
     - 0.1244
     - 0.1238
     - 0.1306
   * - power (uW)
     - 56.8
     - 52.8
     - 67.0
   * - bench ``pump`` run time on one core (s)
     - 337
     - 336
     - 314

The positive side compresses above code +15. The DN charge rises by 0.0248,
0.0222 and 0.0246 a code from 0 to +15 at tt, ss and ff, and by 0.0193, 0.0158 and 0.0179 a
code from +15 to +31, while the held DN current keeps within 3 % of one step
all the way to +31 at ss. The pulsed charge therefore stops being linear
above +15 at every corner, most at ss, but it stays monotonic, and the
negative side stays linear down to -32. The calibration share at ff is
0.1306 against 0.13125, where the five-bit pump gave 0.1292, because the
larger switch nodes keep more of each pulse's charge in their own share.

Bench ``sensor`` on 938bdf6:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - worst offset before trim (ps)
     - 8.74
     - 8.56
     - 8.74
   * - the pump's own offset before trim, \|mean\| + 3 sigma (ps)
     - 11.35
     - 11.49
     - 10.84
   * - balance codes of the 30 seeds, lowest and highest
     - -9, +4
     - -8, +3
     - -10, +4
   * - skew moved by one code, median over seeds at codes of 4 or more (ps)
     - 1.06
     - 1.23
     - 0.92
   * - residual after each seed's code, worst and \|mean\| + 3 sigma (ps)
     - 1.63, 2.49
     - 1.38, 2.13
     - 1.40, 2.17
   * - seeds with ``outside`` set after the code, full and ``cal``
     - 0, 0
     - 0, 0
     - 0, 0
   * - smallest window less the residual (ps)
     - 3.17
     - 4.99
     - 3.62
   * - run time on one core (s)
     - 200
     - 189
     - 190

The pump's own offset at 3 sigma at ff, 10.8 ps, takes about 12 codes at
0.92 ps a code, so the code's ends at -32 and +31 leave about 20 codes of
room at every corner. The offsets differ from those of the five-bit pump
because the devices added to the pump shift every seed's draws. Bench
``model`` at tt chose band A 5, band B 2, trim 4 and balance 3 and met every
row. Its fits give a balance step of 0.0237, 0.0234 and 0.0221 of the DN
current a code at 0, 50 and 100 C, from the held currents at codes -8 and +8.
Bench ``model`` at ff, bench ``line`` at ff and bench ``loop`` at tt and ff
on 335026a met every row, and the whole loop on transistors locked with the
balance code that the five-bit logic chose on the model (3 at tt and at ff)
held on the six pins.

Gain flatness and top trim
--------------------------

No mend of ``pump_gain_flatness`` or ``pump_trim_top`` was tried with the
six-bit legs. Both losses come while the switches steer, from the parking
followers and the sources' headroom at five times the default current (see
the sections above), and the legs' supply-side switches are not in that
path. The gain change at vmid + 120 mV is -7.9, -13.6 and -10.1 % and code 15
gives 1.94, 1.84 and 1.30 times code 4 at tt, ss and ff, against -7.5, -12.5
and -10.2 % and 1.92, 1.95 and 1.41 for the five-bit pump. At ss code 15 gave
1.91 and 1.95 with slvt switches on the legs and 1.83 and 1.84 with rvt and
lvt switches (attempts 1, 3, 4 and 5 above), so the present switches cost
about 5 % of the top trim at ss.
