abaskew datasheet
=================

abaskew aligns the leaves of two tile clock trees that are fed from one 4 GHz core clock. The core clock passes an input buffer and splits into two current-starved delay lines, one for each tile, and each line drives its tile tree. A skew sensor compares the falling edges at the two leaves once a cycle and drives one fully differential charge pump. The pump moves two complementary control voltages, VCA and VCB, so that one line lengthens while the other shortens, as in the dynamic deskewing scheme of Brueske and Embabi ("A Dynamic Clock Synchronization Technique for Large Systems", sections III and IV). A three-bit Gray-coded band on each line sets the coarse delay, and the control voltages set the fine delay inside a band. A replica bias derives the starving currents and the pump reference from a beta multiplier and sets vmid and the VC window as fixed ratios of vdd. A TSPC divide-by-8 clocks the control logic at 500 MHz. The control logic starts the loop, searches the bands, calibrates the pump current for a loop gain of 0.3 and watches lock, and it is verified with a real-number model of the analog blocks fitted to their transistor simulations at each corner.

Every figure below names the bench that made it and comes either from the schematic (ASAP7 predictive models, ideal resistors and capacitors with the corner's spread, 0.15 fF on every local net, wire loads from ``spice/wire_loads.sp``) or from the real-number model fitted to it, as each table says. Nothing of the IP is drawn, so there are no extracted figures.

Operation
---------

The loop updates once a 250 ps cycle. The sensor is a falling-edge phase detector whose reset passes through a delay, so each comparison gives UP and DN a minimum pulse and there is no dead zone (the skew sensor's table under Blocks gives the pulse at each corner). UP is longer than DN by the skew t(leaf_b) - t(leaf_a). UP sinks the pump current from VCA and sources it into VCB, and a lower VC starves its line more. The loop gain per update is K = (g_A + g_B) I / C, with g the delay-versus-VC slope of a line at its operating point, I the pump current and C the 20 fF on each control voltage. The pump current is I_unit (4 + trim), about 10 uA at the default trim code 4, and the logic's calibration sets the trim so that K is 0.3 at each corner. vmid is 0.576 vdd and the VC window is vmid +-0.155 vdd, which puts the lines lower on their delay curve at ss, where they are slower, and higher at ff.

``run`` from the logic is retimed by one flop on the rising edge of the buffered clock (``run_retime``, whose clock-to-output time the delay-line table gives), and that flop drives the gate at the input of both lines, so both lines start and stop in the same clock low phase. The gate is a latch that is transparent while the clock is low, so a line starts and stops on whole pulses. Three inverters starved from VC (with a minimum leg on ``nb_min``) and three inverters starved from a per-line band DAC follow. Each section starves both edges through mirrors taken from the line's own supply, so only ground-referenced gate voltages cross between supplies.

The sensor's ``clear`` asserts at once. Its release is retimed to the later of the two falling leaf edges, so the detector re-arms while both leaves are next high and the first pair it compares after a release is A(k) with B(k) for any skew under half a period.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``clk_in``
     - in
     - 4 GHz core clock
   * - ``line_a``, ``line_b``
     - out
     - line outputs to the roots of tile trees A and B
   * - ``leaf_a``, ``leaf_b``
     - in
     - leaves of tile trees A and B
   * - ``band_a0..2``, ``band_b0..2``
     - in
     - Gray-coded band of each line, bit 2 most significant, higher code for longer delay
   * - ``run``
     - in
     - starts and stops both lines on whole pulses, retimed to the buffered clock
   * - ``trim0..3``
     - in
     - pump current I = I_unit (4 + trim), default code 4, bit 3 most significant
   * - ``bal0..4``
     - in
     - signed balance code b from -16 to +15 in two's complement, ``bal4`` the sign; scales the DN branch's source and sink by about (1 + 0.02 b), default code 0
   * - ``cal``
     - in
     - joins seven units of capacitance to VCA and to VCB, held at vmid while low, so the pump runs at one eighth of its gain with its full current
   * - ``pump_en``
     - in
     - steers the pump current to its dummy branch when low
   * - ``preset``
     - in
     - shorts VCA and VCB to vmid
   * - ``clear``
     - in
     - holds the sensor in reset; release is retimed to the leaves
   * - ``gated``, ``cmp_arm``
     - in
     - gated mode; a rising ``cmp_arm`` admits one falling-edge pair
   * - ``enable``
     - in
     - starts the replica bias
   * - ``vca``, ``vcb``
     - out
     - control voltages, for observation
   * - ``lead``, ``outside``
     - out
     - leaf A fell first; the last skew exceeded the window (asynchronous)
   * - ``vc_high``, ``vc_low``
     - out
     - ``vc_high``: VCA above its upper limit or VCB below its lower limit. ``vc_low``: VCA below its lower limit or VCB above its upper limit. Both sampled on ``clk_logic``
   * - ``clk_logic``
     - out
     - 500 MHz logic clock
   * - ``vdd``, ``vdd_a``, ``vdd_b``, ``vss``
     - supply
     - main supply, line and tree A, line and tree B, ground

Control logic
-------------

The logic (``rtl/abaskew_logic.sv``) is synthesisable SystemVerilog clocked by ``clk_logic`` at 500 MHz. Its reset is asserted asynchronously and released through a two-flop synchroniser, and ``lead``, ``outside``, ``vc_high`` and ``vc_low`` pass two-flop synchronisers. Band codes leave the logic in Gray code and move by one step of one line per cycle at most. ``cmp_arm`` is made from a rising-edge toggle and a falling-edge copy, so the design holds one flop on the falling edge of ``clk_logic``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``clk``, ``rst_n``
     - in
     - ``clk_logic`` from the divider, asynchronous active-low reset
   * - ``lead``, ``outside``, ``vc_high``, ``vc_low``
     - in
     - from the macro, asynchronous
   * - ``band_a[2:0]``, ``band_b[2:0]``
     - out
     - Gray-coded bands of lines A and B
   * - ``run``, ``trim[3:0]``, ``cal``, ``pump_en``, ``preset``, ``clear``, ``gated``, ``cmp_arm``, ``bias_en``
     - out
     - to the macro pins of the same names (``bias_en`` drives ``enable``)
   * - ``balance[4:0]``
     - out
     - to the macro pins ``bal4..bal0``, two's complement
   * - ``locked``, ``cal_fail``
     - out
     - status
   * - ``bus_sel``, ``bus_write``, ``bus_addr[3:0]``, ``bus_wdata[7:0]``, ``bus_rdata[7:0]``
     - in, out
     - synchronous byte bus, written on ``clk`` when ``bus_sel`` and ``bus_write`` are high; read data is combinational from ``bus_addr``

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - reset
     - contents
   * - 0x0
     - control
     - rw
     - 0x00
     - bit 0 enable, bit 1 gated mode, bit 2 hold mode, bit 3 standby, bit 4 calibrate after the band search, bit 5 calibrate again (reads 1 while a calibration is pending)
   * - 0x1
     - status
     - ro
     - 0x00
     - bit 0 locked, bit 1 ``cal_fail``, bit 2 calibration done, bit 3 band search running, bits 7:4 sequencer state
   * - 0x2
     - band
     - rw
     - 0x44
     - bits 2:0 band A, bits 6:4 band B, binary. A write is walked one step a cycle and is dropped during start-up, band search and calibration
   * - 0x3
     - trim
     - rw
     - 0x04
     - bits 3:0 pump trim, ignored while a calibration runs
   * - 0x4
     - lock_in
     - rw
     - 4
     - consecutive cycles inside the window that declare lock (0 acts as 1)
   * - 0x5
     - lock_out
     - rw
     - 4
     - consecutive cycles outside the window that declare a loss (0 acts as 1)
   * - 0x6
     - losses
     - ro
     - 0
     - losses of lock, saturating at 255
   * - 0x7
     - cal_count
     - ro
     - 0
     - last summed count difference of the calibration, clamped to 255
   * - 0x8
     - balance
     - rw
     - 0x00
     - bits 4:0 pump balance code, two's complement from -16 to +15, about 0.02 of the DN current a code, a positive code giving more DN current. Set by the calibration and kept in standby. A write is ignored while a calibration runs

Addresses 0x9 to 0xF read 0.

Sequences
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - state (status code)
     - outputs
     - leaves when
   * - idle (0)
     - bias off, ``run`` low, ``preset`` and ``clear`` high, pump off
     - enable is set
   * - bias (1)
     - ``bias_en`` high
     - 16 cycles have passed
   * - start (2)
     - ``run`` high, ``preset`` and ``clear`` high
     - 3 cycles after ``run`` rises, so both leaves have toggled for two cycles
   * - band search (3)
     - ``preset`` high, ``clear`` low, pump off
     - ``lead`` changes sign, sampled every 4 cycles, each sample stepping D = band A - band B one band towards it, alternating lines about mid-code
   * - tracking (4)
     - pump on, continuous or gated
     - standby, hold after lock, or a pending calibration 16 cycles after tracking begins
   * - hold (5)
     - as tracking with the pump off and no band steps
     - a loss of lock or hold cleared, back to tracking
   * - calibration (6)
     - ``cal`` high throughout, ``gated`` and ``cmp_arm`` only for the band steps and counts
     - done or failed, back to tracking
   * - standby (7)
     - ``run`` low, ``clear`` high, pump off, bias on, band, trim and balance codes kept
     - the standby bit clears
   * - wake (8)
     - ``run``, ``preset`` and ``clear`` high, pump off
     - 3 cycles after ``run`` rises, then tracking

In tracking, a synchronised ``vc_high`` steps D down by one band and ``vc_low`` steps it up. Both flags are then ignored for at least 4 cycles and until the synchronised ``outside`` has been seen low after the step, plus 3 cycles, so a sample taken before the loop moved VC back cannot give a second step. The wait for ``outside`` ends after 12 cycles, because a skew that one band step cannot bring inside the window would otherwise block the next step for good. Lock is declared after ``lock_in`` consecutive cycles with ``outside`` low and lost after ``lock_out`` consecutive cycles with it high.

Calibration follows the band search after 16 cycles of tracking and does not wait for ``locked``, because a die whose pump offset is larger than the ``outside`` window cannot lock until its balance is set. A calibration requested through bit 5 of the control register starts in the same way. ``cal`` rises as the calibration starts and stays high until it ends, so the seven added units of capacitance join VCA and VCB once, taking each 7/8 of the way to vmid, and every update of the calibration is made with the pump's full current at one eighth of the gain. Every settle runs in the continuous mode for 64 cycles, ten time constants of the loop at one eighth of an untrimmed K of 0.15.

The balance is set first. After a settle, ``lead`` is sampled on 7 cycles and taken by majority, and the balance code is stepped by one, down when ``lead`` is high (UP wider at the settled point, so the DN branch is too strong) and up when it is low. The loop settles again, and the search stops at the first code at which ``lead`` has changed sign. The settled skew then lies near the sensor's own balance point, where ``outside`` clears, but not yet within one code of it. A code moves the nominal pump's net charge by about 0.93 ps of pulse width below code 0 and 1.14 ps above it (exploratory run at tt), and a mismatched unit can make one step twice that (``doc/failures/charge_pump.rst``). The mismatch table under Blocks gives the residual that remains.

The trim is then measured in the gated mode, with ``gated`` and ``cmp_arm`` raised only for the band steps and the counts. Each of four pairs steps D by two bands and counts arms until ``outside`` clears, settles, steps four bands the other way and counts again, settles, then returns two bands and settles, with the direction alternating from pair to pair so that D stays within two bands of its start. The sum of the four differences is 4 ln 2 / -ln(1 - K/8), about 72.6 at K = 0.3, independent of the band step and the window. The trim is rescaled as (4 + trim) x sum / 72.6 and the measurement repeated while the code moves, for three rounds at most. A balance at -16 or +15 with no change of ``lead``, a count past 255, no room for two bands either way, a trim at its end, or a sum outside 62 to 87 at the last round sets ``cal_fail``, restores trim 4 and balance 0 and walks the bands back. ``cal`` falls as the calibration ends and leaves VC where it is. Because the balance scales the DN branch alone, UP and DN steps of the trimmed loop differ in gain by the balance code's share, and the trim sets their mean near 0.3.

Real-number model
-----------------

The model (``model/``) is one SystemVerilog module per analog block, written with real-valued ports and run in Icarus Verilog with the logic. Its coefficients are read at time zero from a parameter file that ``bench/fits.py`` writes from transistor simulations of the blocks at the same corner, through the corner's own models and netlist. Bench ``loop`` fits at the corner's temperature. Bench ``model`` fits at 0, 50 and 100 C, with ``.temp`` set after the corner's header, and every coefficient is interpolated linearly in temperature between them. Four values are design constants typed in the model and not fitted: the pump's output compliance (0.15 V from each rail, used because the fits write no compliance line), the preset's time constant ``PRESET_TAU_PS`` (250 ps), the common-mode loop's time constant ``CM_TAU_PS`` (950 ps of pulse time, from the 6.8 ns that bench ``pump`` gives at lock at tt) and the sensor's retime delay ``RETIME_PS`` (25 ps). The model settles the common mode on vmid, where bench ``pump`` gives -7.5 mV at lock at tt.

.. list-table::
   :header-rows: 1

   * - block
     - law
     - fitted from
   * - input buffer
     - d = ``buffer``
     - clock to buffer output, falling edge
   * - delay line
     - d = c0(band) + c1(band) x + c2(band) x^2 + ``line_vdd`` (vdd_line - vdd), with x = VC - vmid, taken as an edge enters. A run latch transparent while the clock is low
     - one line per band with VC stepped over vmid +-0.1 V, driven from the buffer through 200 ohm and loaded by its tree
   * - tile tree
     - d = ``tree`` (A or B) + ``tree_vdd`` (vdd_tile - vdd)
     - line output to leaf, both trees
   * - skew sensor
     - a tri-state detector on falling edges that keeps its state between edges, with the fitted minimum pulse and offset plus the die's own offset. ``outside`` above ``window_a`` or below -``window_b``. ``clear`` acts at once and is released on the later falling leaf edge
     - the sensor driven from both trees at swept skews
   * - charge pump
     - dVCA/dt = (s0 + s1 trim) (``pump_mismatch`` (1 + ``pump_balance`` b) DN - UP), times ``pump_cal`` with ``cal`` set, and VCB the opposite, divided by ``cap``, with the die's own offset added as one charge at the end of each UP pulse. A rise of ``cal`` takes VCA and VCB to vmid + (VC - vmid) ``pump_cal``, and the common-mode time constant and ``pump_leak`` follow the added capacitance. ``pump_leak`` with the pump off, ``preset`` to vmid
     - dc currents into VCA and VCB held at vmid at trims 0, 4, 8 and 15, with DN at balance codes -8, 0 and +8, and off, one transient that gives the capacitance, and pulse pairs with ``cal`` set and without, each pump loaded by two lines' VC inputs and the monitor
   * - replica bias
     - vmid, vc_hi_ref and vc_lo_ref
     - dc point
   * - VC monitor
     - VCA and VCB against the two references on the rising edge of ``clk_logic``, with an offset for each decision (zero unless a case sets it)
     - the bias levels
   * - divider and run retime
     - /8 with the fitted delay, and one flop that retimes ``run`` to the buffered clock
     - divider delay

Each die's offsets come from a die file given as ``+die=PATH`` and are zero on the nominal die. Every case prints them: the pump's own offset (``pump_offset_ps``, UP-equivalent width per update at equal pulses), the sensor's own offset (``sensor_offset_ps``) and the monitor's two trip offsets (``monitor_high_mv`` and ``monitor_low_mv``, a positive value widening the window).

The model keeps four assertions, each counted in row ``model_assertions``: one tracking band step for each crossing of a VC limit, exactly one falling-edge pair for each ``cmp_arm`` in the gated mode, no UP or DN pulse over half a period after a wake or a clear release, and VCA and VCB inside the pump's compliance (0.15 V to vdd - 0.15 V).

Bench ``model`` runs four cases at each corner. The cold start enables the logic with calibration and reports the band, trim and balance codes that it chose. The step starts from those codes with VCA and VCB set for 50 ps of skew and fits the loop gain to the response, as bench ``loop`` does on transistors. The relock case puts the locked loop into standby for 20 us while every temperature rises by 30 C (25 to 55 C at tt, 70 to 100 C at ss, 0 to 30 C at ff) and measures the time from the wake to the first compared edge from which the skew stays within 8 ps for 20 cycles. The ramp takes tile A from 0 to 100 C in 50 us with tile B 30 C behind. The 30 C lag moves the skew by under 10 ps, which the fine range takes up without a band change, so the ramp case first walks D through the band register in the hold mode until VCA is within one band of the VC limit that the heating drives it towards, and starts the ramp from there.

The table gives the figures of bench ``model`` (model fitted to the schematic), whose block fits run at 0, 50 and 100 C, from the run that its caption names.

.. begin generated table model (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

.. list-table:: Figures of the whole .ci/run on revision b3c3b4d, filled in by hand before doc/tables.py, which rewrites this table
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - band A, band B, trim and balance after the cold start, calibration count
     -
     - 5, 2, 4, 3, 72
     - 6, 2, 6, -1, 76
     - 5, 3, 3, 3, 76
   * - ``cal_fail`` after the cold start
     - 0
     - 0
     - 0
     - 0
   * - loop gain at the default trim 4, and after the logic's trim (cold start)
     -
     - 0.299, 0.299
     - 0.235, 0.280
     - 0.313, 0.277
   * - loop gain after the logic's trim (step response)
     - 0.2 to 0.4
     - 0.304
     - 0.282
     - 0.281
   * - relock after 20 us of standby with 30 C of drift (ns)
     - 40
     - 7.49
     - 7.28
     - 7.47
   * - temperatures of the relock case (C)
     - 0 to 100
     - 25 to 55
     - 70 to 100
     - 0 to 30
   * - peak skew through the ramp (ps), band changes in it
     - 25, at least 1
     - 11.2, 3
     - 14.5, 3
     - 11.1, 3
   * - assertions fired
     - 0
     - 0
     - 0
     - 0
   * - line fit residual at 50 C, rms / worst (ps)
     -
     - 0.49 / 0.87
     - 3.01 / 5.46
     - 1.04 / 1.51
   * - first clock pulses lost by the fit's line copies at 0 C
     -
     - 0
     - 2
     - 0
   * - bench run time (s, one core, with other benches beside it), of which the block fits
     -
     - 392, 372
     - 392, 375
     - 373, 355

.. end generated table model (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

At ss and 0 C the slowest bands lose the first clock pulse of the fit's deck (``doc/failures/model.rst``), and the fit pairs their edges from the last one back. The line fit's residual is larger at ss, where the delay's curve over VC is steeper than a quadratic at 0 C (5.0 ps rms on revision b3c3b4d).

Bench ``logic`` runs 39 cases with no failure (whole ``.ci/run`` on revision b3c3b4d): cold start, standby relock, the wake with a stale UP, the ramp in continuous and gated tracking (shortened to 10 us, on a parameter case with a larger temperature coefficient), loss of lock in the hold mode, the registers, a calibration that cannot succeed (it ends with ``cal_fail`` and trim 4), the calibration at band steps of 8 and 15 ps, windows of 4 and 8 ps and untrimmed K of 0.15 to 0.5, each of which trims to K = 0.300 (0.3125 from 0.5), and eleven dies with offsets. The Icarus reset test finds no unknown output bit after reset.

Each die case reads a die file with the offsets that bench ``sensor`` measured at 3 sigma at tt: the pump's own offset before trim (10.26 ps), the sensor's own balance (2.13 ps) and the VC monitor's trip offset (17.8 mV), of either sign and in combination (each die file in ``tests/cases/logic/`` names the run that gave its offsets). The edge cases walk D through the band register until VCA is within 45 mV of one limit of its window, clear the balance through its register and then ask for a calibration. Each must set its balance within one code of the null, calibrate without ``cal_fail`` into a mean K of 0.25 to 0.35, settle within 8 ps and relock after standby within 8 ps and 40 ns. Die ``balance_fail_p20`` carries a pump offset of 20 ps, beyond the balance range, and must end with ``cal_fail`` in the status register and the default codes. The table is generated from each case's log of bench ``logic`` (model with typed parameters at tt) in the run that its caption names, with the codes and gains of the calibration that the case checks (at the edge for the edge cases) and the settled skew after the standby relock.

.. begin generated table dies (doc/tables.py, not yet generated: figures of signoff sim on the revision that set the die offsets, filled in by hand)

.. list-table:: Figures of signoff sim signoff/abaskew.toml logic on the revision that set the die offsets, filled in by hand before doc/tables.py, which rewrites this table
   :header-rows: 1

   * - case
     - pump / sensor offset (ps)
     - balance, trim
     - K on UP / DN / mean
     - settled skew, relock (ps, ns)
   * - ``die_pump_p``, ``die_sensor_m_pump_p``, ``die_sensor_p_pump_p``
     - +10.26 / 0, -2.13, +2.13
     - 13, 3
     - 0.263 / 0.343 / 0.303
     - 1.6 to 3.6, 7.32
   * - ``die_pump_m``, ``die_sensor_p_pump_m``, ``die_sensor_m_pump_m``
     - -10.26 / 0, +2.13, -2.13
     - -14, 6
     - 0.375 / 0.259 / 0.317
     - 1.8 to 4.4, 7.32
   * - ``edge_high_pump_m``, ``edge_high_sensor_m_pump_p``
     - -10.26 / 0, +10.26 / -2.13
     - -14, 6 and 13, 3
     - as above
     - 0.8 and 1.6, 8.55 and 8.31
   * - ``edge_low_pump_p``, ``edge_low_sensor_p_pump_m``
     - +10.26 / 0, -10.26 / +2.13
     - 13, 3 and -14, 6
     - as above
     - 0.5 and 1.3, 8.81 and 8.31
   * - ``balance_fail_p20``
     - +20 / +2.13
     - 0, 4 (``cal_fail``)
     - none
     - none

.. end generated table dies (doc/tables.py, not yet generated: figures of signoff sim on the revision that set the die offsets, filled in by hand)

The balance scales the DN branch alone, so the trimmed gain of a die with a large code differs between UP and DN by the code's share, and on the negative dies the UP branch's gain in the table lies above the 0.35 of the budget (``doc/failures/logic.rst``).

Planted faults
--------------

``signoff run`` applies each patch in ``tests/faults/`` to a copy of the project and reruns the row that the patch aims at, at every corner. Each patch says in its first lines that it is a deliberate test bug.

.. begin generated table faults (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

.. list-table:: Figures of the whole .ci/run on revision b3c3b4d, filled in by hand before doc/tables.py, which rewrites this table
   :header-rows: 1

   * - fault
     - slip
     - row
     - result
   * - ``logic_no_blanking``
     - the band search takes ``vc_high`` and ``vc_low`` straight after a band step, without the blanking of R2
     - ``logic_bench``
     - caught: 4 failures
   * - ``pump_ref_mirror``
     - the pump's reference diode drawn with four times its fins (136 in place of 34), so every trim leg mirrors a quarter of its current
     - ``model_loop_gain``
     - caught: 0.084, 0.076 and 0.089 at tt, ss and ff, each with ``cal_fail``
   * - ``pump_cal_units``
     - the calibration capacitance drawn with six units on each control node in place of seven, so ``cal`` leaves about a seventh of the gain rather than an eighth
     - ``pump_cal_share``
     - caught: 0.141, 0.141 and 0.148 at tt, ss and ff
   * - ``sensor_arm_clear``
     - the pull-down that clears the sensor's arm takes its gate from ``clear`` in place of ``release``, so in gated mode nothing disarms the detector while ``cmp_arm`` stays high and every pair is compared
     - ``gated_arm_pairs``
     - caught: 5 arm errors at tt, ss and ff

.. end generated table faults (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

Each fault aims at the shortest bench that catches its slip. The arm fault reruns bench ``gated``, the 16 gated arms of bench ``sensor`` alone. The capacitance fault reruns bench ``pumpcal``, the three pumps of bench ``pump`` that give the gain with ``cal`` set and without, held apart so that the fault reruns a short deck, and its row ``pump_cal_share`` is met on the design at tt, ss and ff. The reference fault reruns bench ``model``, because only the model's trimmed gain shows it; at tt and ff its copy once stopped in the fits' dc point of the three DN copies at 0 C (revision 0f80d63), and each DN copy now has a dc deck of its own. The results are those of the faults check in the run that the table's caption names.

Closed loop
-----------

Bench ``loop`` first fits the blocks at the corner's temperature and runs the model's cold start, in which the logic searches the bands and calibrates the trim. The closed loop then runs every analog block as transistors in one ngspice deck (636 devices with both trees and the run retime flop), with the band, trim and balance codes that the logic chose held on the pins. The supplies ramp over 1 ns with the clock held, the bias settles for 80 ns (steps of up to 100 ps, since nothing switches), and a 4.3 ns power-up run clocks the lines with VC preset for 2 ns and the sensor clear, then pulls VCA and VCB to the values that give 50 ps of skew inside the VC window, from a fit of both paths at the chosen bands. The loop run starts from a dc point with every node held at the power-up's last levels, so that the charge on the monitor's follower gates agrees with VC. A start by ``uic`` threw VCA and VCB about 0.1 V at the first step with the present monitor. The sensor's clear is released after 1 ns. After 12 ns, tile B's supply steps down by 35 mV with a 50 ps edge, and the run ends at 20 ns. Lock is judged over the last 20 cycles before the step and the last 20 cycles of the run, and the settled ripple and VC over the 20 cycles before the step. The model then runs the same step from the same codes and voltages, and both loop gains are fitted to the first 40 updates of the response by the same code. The model's gain at the default trim is printed beside them. The table gives the figures of bench ``loop`` on the schematic and the model, from the run that its caption names.

.. begin generated table loop (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

.. list-table:: Figures of the whole .ci/run on revision b3c3b4d, filled in by hand before doc/tables.py, which rewrites this table
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - band A, band B, trim and balance chosen by the logic on the model
     -
     - 5, 2, 4, 5
     - 6, 2, 6, -1
     - 5, 3, 3, 3
   * - locked
     - 1
     - 1
     - 1
     - 1
   * - skew at the first compared edge (ps)
     - 45 to 55
     - 52.3
     - 52.3
     - 51.5
   * - static skew, falling / rising edge (ps)
     - 8
     - 1.4 / 0.3
     - -3.3 / -5.7
     - 0.3 / -0.0
   * - settled skew ripple, peak to peak (ps)
     - 0.5
     - 0.27
     - 0.18
     - 0.22
   * - settled VCA and VCB inside the VC window, smallest margin (mV)
     - 0
     - 87.8
     - 91.3
     - 91.1
   * - common mode less vmid, before the step / over the last 20 cycles (mV)
     -
     - -5.2 / -3.9
     - 9.3 / 8.2
     - -6.7 / -5.3
   * - loop gain K per update after trim, transistors
     - 0.2 to 0.4
     - 0.287
     - 0.281
     - 0.313
   * - loop gain K after trim, model, and its error against transistors (%)
     - 20 %
     - 0.304, 6.0
     - 0.282, 0.4
     - 0.281, 10.3
   * - loop gain K at the default trim 4, model
     -
     - 0.304
     - 0.237
     - 0.317
   * - loop delay m fitted, model
     -
     - 1
     - 2
     - 1
   * - peak skew deviation after the supply step (ps)
     - 12
     - 11.5
     - **17.1**
     - 7.2
   * - power of the IP without trees (mW)
     - 0.8 at tt
     - 0.243
     - 0.237
     - 0.289
   * - power of both trees (mW)
     - reported
     - 0.056
     - 0.053
     - 0.061
   * - bench run time (s, one core, with other benches beside it)
     -
     - 656
     - 606
     - 635

.. end generated table loop (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

On revision b017333 the model's calibration read K about 15 % high, because the fits took the calibration slice from held currents (0.146 of the full current at tt) while the pulsed pump left 0.125 on (``doc/failures/model.rst``), so the trimmed gains sat near 0.25 rather than 0.3. The pump now calibrates by capacitance, and the fits take the share from pulse pairs with ``cal`` set and without (record ``pump_cal``) and the balance step from the held DN current at codes +8 and -8 (record ``pump_balance``).

.. image:: lock_transient.png

.. image:: tuning.png

Both plots were drawn by ``doc/plot.py`` (``make plots``) from the run folders of bench ``loop`` at tt, ss and ff of an earlier revision, with bands 4 and 4 and trim 8, and have not been redrawn. The shaded band is the 8 ps lock limit.

Bold figures miss their limit. The supply step misses at ss, because the line's delay falls with its own supply, as the tree's does, so the two add instead of cancelling (see the supply step below).

Supply step
-----------

Bench ``supply`` runs line B into tree B on bands 0, 2 and 4 at the corner's supply and at +35 and -35 mV, and prints the change of their delay on both edges. Its row holds the worst change to 6 ps, half of the ``supply_step`` limit, so that the loop's overshoot, the ripple and the band that the logic picks have room. The table is generated from the run that its caption names.

.. begin generated table supply (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

.. list-table:: Figures of the whole .ci/run on revision b3c3b4d, filled in by hand before doc/tables.py, which rewrites this table
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - line B plus tree B, band 2, falling edge, +35 / -35 mV (ps)
     -
     - -7.5 / +9.7
     - -12.4 / +15.6
     - -4.0 / +5.3
   * - worst change over bands 0, 2 and 4 and both edges (ps)
     - 6
     - **11.5**
     - **18.3**
     - **6.5**

.. end generated table supply (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

The line's delay falls with its own supply. A stage that is starved on both sides trips about one threshold from the rail that it leaves, so its starved swing, and its delay, does not grow with the supply even at a constant starving current. SLVT switches, which let each starved node swing nearly to the far rail, with cascoded starving current, turned the line's sensitivity to +85 to +132 ps/V and brought the loop's step to 10.9, 14.5 and 7.5 ps at tt, ss and ff, but each of three attempts lost a dc point of a block fit at some corner and none is in the netlist (``doc/failures/delay_line.rst``).

Delay lines
-----------

Bench ``line`` runs both lines into their trees and leaf loads at every corner in four decks: both lines on every band with VCA at the VC window's low limit, vmid and high limit and VCB mirrored about vmid, 238 band changes on line A at 17 clock phases, ``run`` toggled 16 times through the retime flop on bands 6 and 7, and one wake through the flop followed by 16 releases of ``clear`` at 16 phases with two sensors that read +skew and -skew. The correction range is taken from the preset point, both lines on band 4 at vmid, where the band search starts and a wake presets VC. The overlap of two adjacent bands is the span that they share over the larger of their two fine ranges. The table is generated from the run that its caption names, and a band step outside the 8 to 15 ps design target is bold.

.. begin generated table line (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

.. list-table:: Figures of the whole .ci/run on revision b3c3b4d, filled in by hand before doc/tables.py, which rewrites this table
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - correction range from the preset point, smaller of the two signs (ps)
     - 50
     - 143.5
     - 119.4
     - 142.2
   * - worst overlap of adjacent bands (%)
     - 20
     - 87.1
     - 86.0
     - 85.5
   * - smallest fine range of any band over the VC window (ps)
     - 60
     - 76.8
     - 62.9
     - 73.6
   * - band step, smallest to largest (ps)
     - 8 to 15 (design target)
     - 8.5 to 10.1
     - **7.2** to 8.8
     - 8.5 to 11.1
   * - line delay on band 4 at vmid (ps)
     -
     - 124.0
     - 145.3
     - 103.3
   * - clock phases of the band changes, of the ``run`` toggles, of the releases
     - 16
     - 17, 16, 16
     - 17, 16, 16
     - 17, 16, 16
   * - runts and missing or added edges, band changes, toggles and releases
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - pump pulses over half a period after the wake
     - 0
     - 0
     - 0
     - 0
   * - skew at the wake (ps)
     - 50
     - 52.9
     - 59.0
     - 56.1
   * - retime flop, clock to output (ps)
     -
     - 41 to 46
     - 62 to 71
     - 29 to 33

.. end generated table line (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

The pump is present but off through the releases, with VC preset, as in the logic's wake state, so every judged window sees the wake's skew. Band changes were simulated on line A only, one every 9/17 of a period, which is closer together than the logic makes them. A restart by ``run`` loses no pulse on the slowest bands (16 restarts on bands 6 and 7 at ss and 0 C, a development run of bench ``line`` that is not a CI corner), although the first leaf edge after it arrives early or late by up to 27 ps. The run-time table gives the bench's time at each corner. A deck that stops on its time step at 1.9 ps is run again at 1.3 ps and then 0.9 ps, which took bench ``line`` to 11.9 minutes at ff in a development run (``doc/failures/line_bench.rst``).

Blocks
------

Each block has its own bench in ``bench/``, run on the schematic with its biases from the replica bias, and every figure that this datasheet quotes from those benches has a row in ``signoff/abaskew.toml`` with its design target as the limit (the row's ``about`` gives where the target comes from). Latency and power targets are held at tt, where the architecture gives them. The table is generated from the run that its caption names, as the loop's, and gives each row's limit as the configuration holds it. Bold figures miss their target and are listed in ``signoff/pending``, and n/a marks a corner at which the row is not held.

.. begin generated table blocks (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

.. list-table:: Figures of the whole .ci/run on revision b3c3b4d, filled in by hand before doc/tables.py, which rewrites this table
   :header-rows: 1

   * - bench
     - row
     - limit
     - tt
     - ss
     - ff
   * - ``buffer``
     - ``buffer_delay_rise``
     - at most 15 ps
     - **15.9**
     -
     -
   * - ``buffer``
     - ``buffer_delay_fall``
     - at most 15 ps
     - **16.3**
     -
     -
   * - ``buffer``
     - ``buffer_power``
     - at most 60 uW
     - 9.72
     -
     -
   * - ``tree``
     - ``tree_delay_rise``
     - at most 90 ps
     - 65.0
     -
     -
   * - ``tree``
     - ``tree_delay_fall``
     - at most 90 ps
     - 66.0
     -
     -
   * - ``tree``
     - ``tree_rise_fall``
     - at most 3 ps
     - 0.553
     - 1.37
     - 0.137
   * - ``divider``
     - ``divider_period``
     - 1.995 to 2.005 ns
     - 2.00
     - 2.00
     - 2.00
   * - ``divider``
     - ``divider_duty``
     - 45 to 55 %
     - 49.6
     - 49.3
     - 49.8
   * - ``divider``
     - ``divider_power``
     - at most 60 uW
     - 6.52
     -
     -
   * - ``monitor``
     - ``monitor_decisions``
     - at most 0 decisions
     - 0
     - 0
     - 0
   * - ``monitor``
     - ``monitor_kick``
     - at most 1000 uV
     - 293.4
     - 55.9
     - 152.0
   * - ``monitor``
     - ``monitor_power``
     - at most 20 uW
     - 18.2
     -
     -
   * - ``pump``
     - ``pump_gain``
     - 0.417 to 0.583 mV/ps
     - 0.456
     - 0.542
     - 0.536
   * - ``pump``
     - ``pump_gain_flatness``
     - -5 to 5 %
     - **-7.48**
     - **-12.5**
     - **-10.2**
   * - ``pump``
     - ``pump_common_mode``
     - -10 to 10 mV
     - -4.14
     - 7.79
     - -5.22
   * - ``pump``
     - ``pump_common_mode_settling``
     - at least 5 time constants
     - 5.15
     - 5.56
     - 7.34
   * - ``pump``
     - ``pump_trim_bottom``
     - 0.4375 to 0.5625
     - 0.504
     - 0.504
     - 0.515
   * - ``pump``
     - ``pump_trim_top``
     - 2.3125 to 2.4375
     - **1.92**
     - **1.95**
     - **1.41**
   * - ``pumpcal``
     - ``pump_cal_share``
     - 0.11875 to 0.13125
     - 0.124
     - 0.123
     - 0.129
   * - ``pump``
     - ``pump_balance_step``
     - 0.015 to 0.025
     - 0.0225
     - 0.0189
     - 0.0227
   * - ``pump``
     - ``pump_balance_range``
     - at least 0.28
     - 0.332
     - 0.291
     - 0.335
   * - ``pump``
     - ``pump_power``
     - at most 60 uW
     - 56.8
     -
     -
   * - ``bias``
     - ``bias_vmid``
     - 0.57 to 0.582
     - 0.576
     - 0.575
     - 0.577
   * - ``bias``
     - ``bias_window_high``
     - at least 100 mV
     - 107.8
     - 102.2
     - 113.3
   * - ``bias``
     - ``bias_window_low``
     - at least 100 mV
     - 107.8
     - 102.2
     - 113.3
   * - ``bias``
     - ``bias_pump_reference``
     - 8.33 to 11.67 uA
     - 10.2
     - 10.3
     - 11.0
   * - ``bias``
     - ``bias_settle``
     - at most 32 ns
     - 16.7
     - 20.4
     - 13.0
   * - ``tune``
     - ``line_delay_rise``
     - 60 to 215 ps
     - 132.2
     -
     -
   * - ``tune``
     - ``line_delay_fall``
     - 60 to 215 ps
     - 132.9
     -
     -
   * - ``tune``
     - ``line_slope``
     - 150 to 500 ps/V
     - 366.5
     - 348.3
     - 259.4
   * - ``tune``
     - ``tune_fine_range``
     - at least 60 ps
     - 73.4
     - 62.4
     - 64.4
   * - ``tune``
     - ``line_band_step_low``
     - 8 to 15 ps
     - 8.95
     - **7.82**
     - 9.09
   * - ``tune``
     - ``line_band_step_high``
     - 8 to 15 ps
     - 9.33
     - **7.92**
     - 9.71
   * - ``tune``
     - ``line_supply_fall``
     - 3 to 5 ps
     - **-3.95**
     -
     -
   * - ``tune``
     - ``line_supply_rise``
     - 3 to 5 ps
     - **-2.14**
     -
     -

.. end generated table blocks (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

The skew sensor's own figures come from bench ``pfd``, which compares nine skews from -50 to +50 ps and releases ``clear`` at 8 phases at +50 and -50 ps. The table's caption names its run.

.. begin generated table pfd (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

.. list-table:: Figures of the whole .ci/run on revision b3c3b4d, filled in by hand before doc/tables.py, which rewrites this table
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - gain (ps/ps) and offset (ps)
     - 1.012, -0.01
     - 1.007, -0.13
     - 1.011, -0.02
   * - wrong-sign comparisons and tracking releases after 16 releases of ``clear``
     - 0 and 16
     - 0 and 16
     - 0 and 16
   * - UP and DN pulse at zero skew (ps)
     - 37
     - 52
     - 29
   * - power of one sensor (uW)
     - 33.6
     - 29.2
     - 40.0

.. end generated table pfd (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

The VC monitor compares VCA and VCB with both window references. Each of the four inputs passes a 128-fin NMOS follower, each comparison a static preamplifier of 192-fin pairs on 200 kohm loads with a gain of about six, and an eight-fin clocked latch, and ``vc_high`` (VCA above its upper limit or VCB below its lower) and ``vc_low`` (the reverse) each have a result latch that either of its comparisons sets. Only NMOS gates sit on VCA and VCB. Each decision kicks the 20 fF VC nodes (row ``monitor_kick`` in the table above, against 1 mV), and the closed-loop table gives the settled ripple that results. Bench ``sensor`` measures the monitor's trip offsets over its 30 seeds against 20 mV (the mismatch table below, and ``doc/failures/vc_monitor.rst``), and row ``monitor_power`` holds its power to 20 uW at tt. The divider holds its dynamic nodes with weak keepers and the sensor gives its dynamic nodes a dc state with off leaker devices, so no block holds a resistor above 10 Mohm (``tests/test_netlists.py``).

Sensor and pump under mismatch
------------------------------

Bench ``sensor`` draws ``delvtrand`` with a sigma of 20 mV / sqrt(nfin) on every device of the sensor and the pump for 30 fixed seeds (1001 to 1030), in a series of short runs. Every sensor starts from the levels of a nominal sensor released in a one-copy run, so the first fall of each run is compared. The sensor run gives each seed's balance, where UP and DN are equally wide, and its gain, from a cycle at -10 and one at +10 ps, with each sensor loaded by the pump's input gates. A pump run drives each seed's pump at balance code 0 with ideal UP and DN pulses at the nominal sensor's narrowest width, 10 ps apart either way, which gives the pump's own offset and the slope of its net charge, and each seed's zero-charge skew before trim is taken as its balance plus that offset over the sensor's gain. Each seed's balance code is then found as the logic finds it: from code 0 one code at a time towards a smaller offset, stopping at the first code at which the sign of the pump's own offset has changed. The runs for it take one pair of equal pulses, a probe 8 codes away gives each seed's slope, and the predicted code and the one before it settle each search, so three runs of 30 to 50 pumps do for all seeds. A seed whose code reaches -16 or +15 without a change of sign is counted in ``balance_stuck_seeds`` and keeps code 0, as the logic does. The same runs probe each seed's own ``outside`` window about its balance point. One more run sets ``cal`` on every pump at its code. Five runs of six seeds check that ``outside`` clears at the zero-charge skews after each seed's code, in tracking and with ``cal`` set, each read by its own copy with ``outside`` set at the start, and one run sweeps 16 phases of ``cmp_arm`` in gated mode on nominal sensors. Bench ``gated`` runs that last deck alone for the planted fault ``sensor_arm_clear``. The same bench then runs the VC monitor over the same seeds (``bench/monitor_seeds.py``): each seed's monitor decides once a run with its own input levels, and Python bisects each of its four trip points to 1 mV from a bracket of +-16 mV, widened up to +-120 mV where a trip lies beyond it. The table gives the figures of bench ``sensor`` (schematic) from the run that its caption names, with the run time of each bench on its own core while the run's other benches shared the machine.

.. begin generated table mismatch (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

.. list-table:: Figures of the whole .ci/run on revision b3c3b4d, filled in by hand before doc/tables.py, which rewrites this table
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - worst offset before trim, and its seed (ps)
     - 12
     - 7.04 (1030)
     - 8.00 (1030)
     - 6.83 (1010)
   * - seeds
     - 30
     - 30
     - 30
     - 30
   * - gated arms with other than one falling-edge pair, bench ``sensor`` and bench ``gated``
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - balance codes, lowest and highest, and seeds whose code reached an end without a change of sign
     - 0 stuck
     - -8 to 6, 0
     - -8 to 4, 0
     - -9 to 7, 0
   * - seeds where ``outside`` stays set at the zero-charge skew after each seed's code, tracking / ``cal`` set
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - the pump's own offset before trim, \|mean\| + 3 sigma (ps)
     -
     - 10.26
     - 10.56
     - 9.61
   * - the residual offset after each seed's code, worst, and \|mean\| + 3 sigma, tracking / ``cal`` set (ps)
     - below the window
     - 1.47, 2.22 / 2.22
     - 1.76, 2.43 / 2.43
     - 1.60, 1.82 / 1.82
   * - smallest ``outside`` window of the nominal sensor less that residual (ps, rows ``pump_offset_window_full`` and ``_cal``)
     - 0
     - 3.45
     - 4.69
     - 3.98
   * - the sensors' own balance, \|mean\| + 3 sigma (ps)
     -
     - 2.13
     - 2.82
     - 1.74
   * - ``outside`` window of the nominal sensor, upper and lower (ps)
     - 4 to 8
     - 5.67, 5.83
     - 7.11, 7.39
     - 7.20, 5.80
   * - smallest distance from a seed's balance point to its own window edge (ps)
     -
     - 4.25
     - 3.5
     - 4.25
   * - narrowest pulse of the nominal sensor (ps)
     -
     - 31.0
     - 41.4
     - 24.3
   * - VC monitor, worst trip offset of its four comparisons, and its seed (mV)
     - 20
     - 12.25 (1009)
     - 12.75 (1009)
     - 12.25 (1009)
   * - VC monitor, largest \|mean\| + 3 sigma of its four comparisons (mV)
     - 20
     - 17.8
     - 18.8
     - 17.5
   * - bench ``sensor`` run time, of which the monitor's seeds (s)
     -
     - 340, 55
     - 319, 35
     - 314, 62
   * - bench ``gated`` run time (s)
     -
     - 30
     - 30
     - 30

.. end generated table mismatch (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

Seeds at the edge of their window change sides with the integration method and step (``doc/failures/skew_sensor.rst``), so bench ``sensor`` also probes each seed's own window about its balance point, at 5 ps first and then by bisection of the nearer edges between 2 and 8 ps, and prints the smallest distance from a seed's balance to either of its own edges (``seed_window_min_ps``, bracketed to 0.75 ps).

The sensor alone balances with a sigma under 1 ps. Before trim the offset is the pump's, whose spread follows its sinks, its sources and its parking followers (``doc/failures/charge_pump.rst``). The balance code brings the pump's own offset near zero but not yet within one step, which is about 0.93 ps of pulse width below code 0 and 1.14 ps above it on the nominal pump at tt and up to about twice that where one mismatched unit switches (``doc/failures/charge_pump.rst``). The table gives the residual that remains against the smallest window. The balance legs are held as sign and magnitude inside the pump, so codes -1, 0 and +1 differ by one unit and the carries sit at -8/-9 and +7/+8, where few dies stop. The window's edges are set by devices of four to twelve fins, which keeps each seed's own window clear of its balance point (the table gives the smallest distance). With ``cal`` set the pump keeps its current and its switch-node charges, so its residual stays as in tracking.

In the whole ``.ci/run`` on revision b3c3b4d the pump's own offset at 3 sigma at ff (9.6 ps) needs about 17 codes of the balance at the sensor's 24 ps pulse, where the code reaches -16 and +15. All 30 seeds stop within -9 to +7 at ff in that run, and a die past the range ends in ``cal_fail`` with the default codes, as case ``balance_fail_p20`` of bench ``logic`` shows. This is listed in ``signoff/pending``.

Doubled wire loads and crossings
--------------------------------

Nothing analog is drawn on ASAP7, so the layout step of this IP is to double every wire load and see how the margins move. ``make wires2x`` runs every row of ``signoff/abaskew.toml`` with ``-D wires=2x``, which includes ``spice/wire_scale_2x.sp`` and doubles every load of ``spice/wire_loads.sp``, and ``doc/margins.py`` writes each row's margin at 1x and 2x at every corner to ``doc/wires2x.rst``, failures too. The run on revision 6f0b6b2 fails at 2x. At ss the leaf of tree B no longer reaches full swing inside half a period and pulses are lost, so benches ``tree``, ``supply`` and ``line`` lose their edges there and the loop's block fits stop. At tt and ff the sensor's ``outside`` window widens past the fits' sweep of 12.5 ps, because the window chain's delay grows with the wire on its nodes while its capacitor does not, so benches ``loop`` and ``model`` stop in their fits. Among the rows that keep a figure, the pump's common mode at ss moves most (54 to 137 mV from vmid), then its gain at ss (0.52 to 0.81 mV/ps), the buffer's delay at tt (16.0 to 18.6 ps) and the tree's (65.0 to 93.6 ps). ``doc/failures/wires2x.rst`` gives the causes. The 1x design has not been changed for these results.

``make crossings`` runs each block's shortest bench once at four crossings of the specification's ranges that the corners do not reach (ss at 0 C, ff at 100 C and 0.665 V, ss with the passives at 0.85 and ff with them at 1.15), and ``doc/crossings.py`` writes the figures and the row verdicts to ``doc/crossings.rst``. The run on revision 198cad5 finds every block working at every crossing once bench ``buffer`` was given a dc aid for its divider load, which found no operating point at ss and 0 C before (row ``buffer_power_cold`` now keeps that case). Several targets miss there. The pump reference of the replica bias spans 7.1 uA (ff with the high passives) to 14.2 uA (ss with the low passives) against 8.33 to 11.67 uA, because it is set by a resistor against a transistor, and the pump's gain follows it from 0.35 mV/ps (ss, 0 C) to 0.65 mV/ps (ff, 100 C, 0.665 V). The line's fine range falls to 45.5 ps (ss with the low passives) and 47.4 ps (ff, 100 C, 0.665 V) in bench ``tune`` over vmid +-100 mV, with band steps of 5.2 to 6.6 ps, and its slope reaches 654 ps/V at ss and 0 C. Bench ``pump`` could not be run at the two passive crossings, since ``signoff sim`` refuses ``--at cap_scale`` for a deck that holds no capacitor of its own. These misses are listed in ``signoff/pending`` and are not mended yet. Bench ``line`` meets every row at ss and 0 C and at ff with the high passives, and misses the fine range at ff, 100 C and 0.665 V (48.2 ps) and at ss with the low passives (45.6 ps) against 60 ps.

Run times
---------

Every bench runs on one core, and ``signoff run`` runs the benches side by side, so the bench times below add up to the run's core time. The second table gives that core time for the rows and for the faults, against the 170 core-minutes that the whole run may take, and the wall time of the spec and faults checks. The whole ``.ci/run`` on a clean clone with an empty home, on revision b3c3b4d on all 8 cores, took 33.2 minutes and ended ``SIGNOFF OPEN`` with every missed row on the list in ``signoff/pending`` and all four faults caught. The run on revision 0f80d63 took 196.7 core-minutes (``doc/failures/model.rst`` gives where the time went and what cut it). ``signoff run`` starts as many benches at once as the machine has cores, and the same deck took about 1.3 times its time alone with eight running. Benches ``loop``, ``line``, ``pump`` and ``model`` take most of it: the loop's block fits, power-up and 20 ns run at 1 ps, the line's wake releases at 16 phases, the pump's short cases at 1 ps and settled cases over 36 ns, and the model's fits at three temperatures. The table gives the run time that each command bench prints, or for a deck the elapsed time in its ngspice log, in seconds. Benches ``pfd`` and ``pump`` end ngspice from their own control section, which prints no elapsed time, so their time is that from the creation of the log to its last line, as the file system keeps them.

.. begin generated table run_times (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

.. list-table:: Figures of the whole .ci/run on revision b3c3b4d, filled in by hand before doc/tables.py, which rewrites this table
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - ``loop``
     - 656
     - 606
     - 635
   * - ``line``
     - 424
     - 415
     - 571
   * - ``model``
     - 392
     - 392
     - 373
   * - ``pump``
     - 464
     - 474
     - 422
   * - ``sensor``
     - 340
     - 319
     - 314
   * - ``pfd``
     - 113
     - 101
     - 110
   * - ``supply``
     - 74
     - 55
     - 58
   * - ``tune``
     - 33
     - 28
     - 32
   * - ``gated``
     - 30
     - 30
     - 30
   * - ``monitor``
     - 19
     - 19
     - 23
   * - ``pumpcal``
     - 20
     - 21
     - 18
   * - ``divider``
     - 11
     - 10
     - 10
   * - ``bias``
     - 9
     - 7
     - 8
   * - ``tree``
     - 2
     - 3
     - 3
   * - fault ``pump_cal_units`` (bench ``pumpcal``)
     - 20
     - 20
     - 18
   * - fault ``pump_ref_mirror`` (bench ``model``)
     - 352
     - 368
     - 393
   * - fault ``sensor_arm_clear`` (bench ``gated``)
     - 28
     - 30
     - 32

.. end generated table run_times (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

.. begin generated table run_totals (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

.. list-table:: Figures of the whole .ci/run on revision b3c3b4d, filled in by hand before doc/tables.py, which rewrites this table
   :header-rows: 1

   * - figure
     - value
   * - benches of the rows, core-minutes
     - 129.3
   * - benches of the faults, core-minutes
     - 22.3
   * - all benches, core-minutes
     - 151.7

.. end generated table run_totals (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand)

Bench ``logic`` has no corner and runs once. Bench ``buffer`` runs at tt and, for row ``buffer_power_cold``, at ss and 0 C. Bench ``sensor`` includes the VC monitor's seeds. The reference fault's copy of bench ``model`` ran to its end at every corner, so it costs that bench's whole time three times over.

Bench ``model`` fits the line, pump and dc decks at a 2 ps largest step and the sensor's decks at 1 ps. Each dc point starts from the run with 1 Gohm shunts, which goes straight to gmin stepping, and falls back to ngspice's own sequence and then to source stepping. Bench ``pumpcal`` holds the three pumps that give the calibration's share, so that its fault reruns a short deck.

Not run and not met
-------------------

Every item not met and every part not built is listed in ``signoff/pending``. The supply step misses its limit at ss, and bench ``supply`` misses its 6 ps target at every corner, because the line's delay falls with its own supply. In the whole ``.ci/run`` on revision b3c3b4d the sensor and pump offset under mismatch before trim is met at every corner, and after each seed's balance code ``outside`` clears on every seed. At ff the balance code does not reach the pump's own offset at 3 sigma. Block targets missed are the buffer's delay at tt, the band step at ss, the line's supply sensitivity, and the pump's gain flatness and top trim ratio. The lines' seed run and their shared starving device, the supply feed-forward, the tree and window chain sized for doubled wires, the flow of the logic and bench ``noise`` are not built, so their rows are unmeasured or missed, and the layout fault is not planted. ``doc/wires2x.rst`` and ``doc/crossings.rst`` are from earlier revisions (6f0b6b2 and 198cad5) and were not run again on the present pump, sensor and benches.
