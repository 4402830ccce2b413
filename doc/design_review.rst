Design review
=============

The plan was reviewed before design began. Reviewers with no part in the plan worked concrete cases through it by reading, and every fault that could be shown is listed below with the fix now carried by the architecture and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``run`` and the compare enable left the 500 MHz logic at any phase, so after a wake one line could start a cycle before the other, the detector paired A(k) with B(k+1) and a 245 ps UP pulse every cycle railed VC for good. An open enable also let eight pairs through per logic cycle and could close between the two edges of a pair, leaving UP high for 2 ns.
     - blocker
     - ``run`` is retimed once to the buffered clock, and one flop drives the latch-type gate of both lines, which is transparent while the clock is low. The sensor is held in ``clear`` and the pump is off from standby entry until both leaves have toggled for two logic cycles after wake. In gated mode a rising ``cmp_arm`` admits exactly one falling-edge pair, retimed to the leaves, and the real-number sensor keeps the detector's state.
     - The transistor flop ``run_retime`` retimes ``run`` on the rising edge of the buffered clock and drives the run gate of both lines, and the model's flop is clocked from the same divider output. Bench ``line`` toggles ``run`` at 16 clock phases through the flop and releases ``clear`` at 16 phases after a wake at +50 and -50 ps of skew, for rows ``band_runts``, ``band_missing_edges``, ``run_toggle_phases``, ``wake_release_phases`` and ``wake_mispairs``. Bench ``sensor`` sweeps 16 arm phases in gated mode for row ``gated_pairs``, and its planted fault ``sensor_arm_clear`` clears the arm with ``clear`` in place of ``release``. Bench ``sensor`` runs in CI and gives ``gated_pairs`` 0 at tt, ss and ff, and bench ``gated`` runs its gated deck alone for the fault (row ``gated_arm_pairs``, 0 at every corner, 5 on the patched copy). Bench ``logic`` runs the wake with a stale UP (case ``stale_up_wake``), and the model's assertions count gated arms that admit other than one pair and UP or DN pulses over half a period after a wake (row ``model_assertions``).
   * - R2
     - A single crossing of a VC limit gave four band steps, because samples taken before the step were still in the two-flop synchroniser. A model of that path hunted (over 1,000 steps in 4 us) and piled band steps up to 38 ps in gated tracking, above the 25 ps limit of the ramp.
     - blocker
     - After a band step the logic ignores ``vc_high`` and ``vc_low`` until samples taken after the step, with VC moved back by the loop, have passed the synchroniser (four logic cycles or more).
     - The model's assertion of one band step per VC-limit crossing runs in every case of benches ``model`` and ``logic`` (row ``model_assertions``), with the ramp in continuous and gated tracking in bench ``logic``. Rows ``ramp_skew`` and ``relock`` of bench ``model``. The planted fault ``logic_no_blanking`` removes the blanking and is caught by row ``logic_bench``.
   * - R3
     - The 50 ps start skew did not fit in the VC window. A fine range of 25 to 45 ps per line over vmid ±100 mV gives the pair only ±25 to ±45 ps, so the preset lay 17 to 100 mV outside the window and the pump's compliance, and a band change could fall inside the response that K is fitted to.
     - major
     - Each line has a fine range of 60 ps or more at every corner. The pump gives about 10 uA into 20 fF for K = 0.3, VCA and VCB are preset by initial condition inside the window, and the transistor run makes no band change.
     - Bench ``loop`` prints the VC extremes against the window, with rows ``start_skew``, ``loop_gain`` and ``model_agreement``. The band pins are held by dc sources, so the run makes no band change.
   * - R4
     - A single trim count did not measure K. After a two-band step the count depends on the band step S (8 to 15 ps) and on the window, so one count stood for K of 0.21 to 0.29 at S = 8 ps but 0.36 to 0.48 at S = 15 ps, and a K of 0.44 at ss read as on target.
     - major
     - Calibration uses the difference of the counts after a two-band and a four-band step, ln 2 / -ln(1 - K/8), in which S and the window cancel. The pump runs at one eighth of its current for about 18 counts of resolution, four pairs are averaged, and the steps alternate in direction so that D stays within two bands of its start. The plan's one-band step was dropped because a band step no larger than the window does not put the skew outside it, which biased the first count (``doc/failures/logic.rst``).
     - Bench ``logic`` cases with S of 8 and 15 ps, windows of 4 and 8 ps and untrimmed K of 0.15, 0.2, 0.3, 0.4 and 0.5, each trimmed into 0.25 to 0.35, and a case where calibration cannot succeed. Rows ``model_loop_gain`` (bench ``model``) and ``loop_gain`` (bench ``loop``, transistors from the codes that the logic chose on the model). The planted fault ``pump_cal_slice`` gives the pump a calibration slice of the wrong size. The patched model ends its calibration in ``cal_fail`` with the default trim, whose loop gain stays inside the limits, and row ``model_calibration``, which holds the cold start to no ``cal_fail``, reads 1 in the patched copy. The whole run on revision b017333 counts it caught (caught: the patched model's calibration ends in ``cal_fail`` at tt and ff, and at ss it trims to code 0 with a loop gain of 0.145). The planted fault ``pump_ref_mirror`` draws the pump's reference diode with four times its fins, and row ``model_loop_gain`` catches it at every corner.
   * - R5
     - The temperature cases went past 100 C. At ss (100 C) the 30 C standby drift reached 130 C and the ramp left tile A there as well, while fits at 0 C, the corner temperature and 100 C have only two distinct points at ss and ff, so the model extrapolated.
     - major
     - Every case stays inside 0 to 100 C (standby drift 70 to 100 C at ss). The ramp takes tile A from 0 to 100 C with tile B 30 C behind, and the blocks are fitted at 0, 50 and 100 C.
     - Bench ``model`` fits the blocks at 0, 50 and 100 C and prints the temperature extremes of the relock and the ramp (25 to 55 C at tt, 70 to 100 C at ss, 0 to 30 C at ff in the relock, 0 to 100 C in the ramp) and the residual of the line fit at each fit temperature.
   * - R6
     - Tree B's extra 3 fF on its last stage delayed the rising leaf edge by 11.8 ps and the falling edge by 9.7 ps at tt (22.0 and 16.7 ps on the slow Liberty tables). The sensor nulls falling edges only, so 2 to 5 ps of rising skew was left and the static budget came to 9 to 12 ps at ss.
     - major
     - Tree B's extra wire is split into 1.5 fF on each of its last two stages, so each leaf edge passes one pull-up and one pull-down through it. The rise and fall difference is budgeted for lines and trees together.
     - The split is built and measured by bench ``tree``. Bench ``loop`` prints the rising- and falling-edge skews apart for row ``static_skew``.
   * - R7
     - The longest run was over its time budget. Bench ``loop`` repeated the block fits at three temperatures (about 13 minutes for the line alone) ahead of a 40 to 50 ns deck (about 15 minutes), some 31 minutes a corner.
     - major
     - Bench ``loop`` fits the blocks at the corner temperature on the preset bands only, and the temperature fits move to bench ``model``. The budget at ss is 20 minutes for ``loop`` and 15 for ``model``.
     - Bench ``loop`` prints its run time and device count.
   * - R8
     - The lock row contradicted the supply step. Holding lock to the end of the run within 8 ps failed against a step row that allows 12 ps of deviation, while both of the other rows passed.
     - major
     - Lock is judged over the last 20 cycles before the step and the last 20 cycles of the run. The line's supply sensitivity is set against the tree's for a step peak of 6 ps or less, and the loop stays in continuous mode through the step.
     - Rows ``lock_typical``, ``lock`` and ``supply_step`` are read from one run of bench ``loop``. The loop holds lock through the step at every corner, but ``supply_step`` misses at tt and ss (pending), because the line's delay has the tree's sign of supply sensitivity.
   * - R9
     - The tree takes about 90 ps (kit INVx1 tables at a fan-out of four) rather than 60 ps, so on slow bands at tt the delay from leaf to VC exceeds one cycle and the loop delay m is 2, not 1.
     - minor
     - The latency budget is corrected, and the model takes m for each band and corner from the benches.
     - Bench ``loop`` prints the fitted m of the transistors and of the model on the bands that the logic chose, and row ``model_agreement`` compares their loop gains at tt, ss and ff.
   * - R10
     - ``clear`` was released at an arbitrary phase of the leaves. On a wake with 50 ps of skew the detector can pair B(k) with A(k+1) and give a 200 ps pulse of the wrong sign every cycle, so the loop never locks.
     - major
     - The sensor retimes the release of ``clear`` to the later of the two falling leaf edges and re-arms while both leaves are next high, so the first pair after release is matched for any skew below half a period. Releasing on the rising edge of "both high" left too little of that window at ss, where three releases at -50 ps gave one wrong-sign comparison each. The gated arm retimes ``cmp_arm`` to the leaves as well.
     - Rows ``clear_release_wrong_sign`` and ``clear_release_tracking`` of the project's configuration, from bench ``pfd``, which releases ``clear`` at eight phases at +50 and -50 ps of skew and judges the comparisons in the four cycles after each release. Bench ``pfd`` holds ``clear`` for two cycles of running leaves before each release, so the retime flop is set at every release phase. Row ``wake_mispairs`` of bench ``line`` sweeps the release phase after a wake through the run retime flop as well.
   * - R11
     - A pump offset inside the mismatch row keeps ``outside`` asserted on a settled loop. The 4 to 8 ps window shares the detector's offset but not the pump's, so 9 ps of offset from unequal UP and DN currents settles the loop at a 9 ps UP/DN difference, where ``outside`` never clears, lock is never declared and calibration ends in ``cal_fail``, and one slice matches worse than eight.
     - major
     - The pump's own 3-sigma offset is budgeted below the smallest window, with one slice on as well as eight. Every mismatch seed checks that ``outside`` clears at the skew where the pump's net charge is zero.
     - Bench ``sensor`` draws 30 fixed ``delvtrand`` seeds on every device of the sensor and the pump and checks on each seed that ``outside`` clears at the skew where the pump's net charge is zero, with the full pump and with one slice (rows ``outside_stuck_full``, ``outside_stuck_cal``, ``pump_offset_window_full`` and ``pump_offset_window_cal`` of ``signoff/abaskew.toml``). The fix is not met. The pump's own offset is 18.6 to 19.4 ps (\|mean\| + 3 sigma) with all slices and 91 to 146 ps with one, against a smallest window of 4.3 to 5.8 ps. Three resizings reached 8.2 ps at best with all slices, and the one run through the loop cost it its calibrated gain, so none was kept. The rows stay on the pending list with their figures and the attempts in ``doc/failures/charge_pump.rst``.

A row marked pending names a bench, case or row that the project does not have yet, so its fix is not yet shown by any run. The runs named are the benches of ``signoff/abaskew.toml`` on the schematic and the model.

Review of the first transistor loop
-----------------------------------

The first closed loop was read as it stood: its netlists, the loop deck, and the waveforms of one whole ``signoff run`` at tt, ss and ff, with the leaf and control-voltage data measured again from the raw files. The cases below were worked through by reading those files and runs. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - At trim code 8 the loop gain was 0.186 at ss (m = 2) and 0.418 at ff. The pump current came from the beta multiplier and did not follow the line's starving current, so K = (g_A + g_B) I / C moved with the line gain alone, and at ss the trim needed code 14 or 15 of 15.
     - major
     - The planned fix, a pump unit that is a fixed fraction of a copy of the line's fine reference at vmid, was built and measured wider (0.289 at tt, 0.170 at ss, 0.454 at ff), because a starved stage's delay slope goes as gm / I squared of its VC leg, so that K follows gm / I of that leg (``doc/failures/replica_bias.rst``). The pump reference stays on the beta multiplier, and vmid and the VC window are now fixed ratios of vdd (0.576 vdd and +-0.155 vdd), which puts the lines lower on their delay curve at ss and higher at ff. The trim law became I = I_unit (4 + trim) with default code 4, so that the calibration can reach K = 0.3 from an untrimmed K of 0.15 to 0.5.
     - Bench ``loop`` at trim 4 and bands 4 and 4 gave an untrimmed K of 0.308 at tt, 0.271 at ss and 0.303 at ff (schematic, ``signoff sim`` of that revision). Bench ``loop`` now prints the transistor K after the logic's trim and the model's K at the default trim beside it, and rows ``loop_gain`` and ``model_loop_gain`` judge them at every corner.
   * - R13
     - A 35 mV step on tile B moved the skew 12.1 ps at tt and 18.3 ps at ss. The line's delay falls with its own supply (-4 ps for +35 mV at tt), the same sign as the tree, because the 20 nm starving devices and mirrors let the starving current grow with vdd_b, and the gate and output stages are not starved.
     - major
     - A starving current that does not follow vdd_b (longer or cascoded starving devices and mirrors), so each starved stage's delay rises with its supply against the tree's fall.
     - Not repaired. Bench ``supply`` runs line B with tree B on bands 0, 2 and 4 at +35 and -35 mV (row ``line_tree_supply``, 6 ps, half the ``supply_step`` limit) and gives 11.5 ps at tt, 18.3 ps at ss and 6.5 ps at ff. A constant starving current alone does not turn the sign, because a stage starved on both sides trips about one threshold from the rail it leaves, so its starved swing does not grow with the supply. Three recorded attempts with SLVT switches and cascoded starving current (``doc/failures/delay_line.rst``) brought ``supply_step`` to 10.9, 14.5 and 7.5 ps at tt, ss and ff at best, but each lost a dc point of a block fit at some corner, so none is in the netlist. Rows ``supply_step`` and ``line_tree_supply`` stay on the pending list.
   * - R14
     - The fine range of one line was 46 to 48.5 ps at ss against the 60 ps budget. With both lines on band 4 the settled VCA at ss sat 0.4 mV below the VC window, so the monitor would flag it at once and a 50 ps start had no room.
     - major
     - The 60 ps fine range at every corner, and the transistor run starts from the bands that the band search chooses.
     - Bench ``line`` prints the fine range of every band of both lines over the VC window at every corner (row ``line_fine_range``, 60 ps). The smallest is 76.8 ps at tt, 62.9 ps at ss and 73.6 ps at ff on the present line, so no repair was needed beyond the changes that followed the review. Bench ``loop`` starts from the codes of the model's cold start and prints the settled VC against the window (row ``loop_vc_margin``), 95.6, 99.7 and 92.8 mV inside it at tt, ss and ff.
   * - R15
     - The VC monitor's comparator kicked VCA by about 2.5 mV every logic cycle (7.6 mV peak to peak over the settled window at tt), which showed as a 1.2 ps peak-to-peak skew ripple at 500 MHz.
     - minor
     - Isolate the comparator inputs from VCA, for a ripple well under 0.5 ps.
     - The VC monitor's inputs pass source followers and static preamplifiers ahead of its latches (R23), so a decision steps a 20 fF VC node by 293, 56 and 152 uV at tt, ss and ff (bench ``monitor``, row ``monitor_kick``). Bench ``loop`` prints the settled ripple peak to peak (row ``loop_ripple``, 0.5 ps or less), 0.17, 0.04 and 0.23 ps at tt, ss and ff.
   * - R16
     - The sensor and the divider held 1 Gohm and 10 Gohm resistors on dynamic nodes. They only helped the simulator to a dc point and have no device behind them on this kit.
     - minor
     - Keepers where a node must hold, and any convergence aid in the benches.
     - The divider holds its dynamic nodes with weak keepers, and its bench carries the dc aid. The sensor's outside latch keeps its state with its own cross-coupled pair, and its other dynamic nodes get their dc state from off leaker devices in place of the 1 Gohm resistors. The netlist test flags a resistor above 10 Mohm in any block of ``spice/``.
   * - R17
     - Bench ``loop`` printed ``band_changes = 0`` as a constant, not from the simulation.
     - minor
     - Measure it from the band nodes of the run, or drop it.
     - The figure is dropped. The transistor deck drives the band pins from dc sources, so the run cannot change a band. The model's band changes are counted from the simulation (``band_steps_after_wake`` and ``ramp_band_switches`` of bench ``model``).
   * - R18
     - Seven block benches whose figures the datasheet quotes (buffer, tree, divider, monitor, pump, bias, tune) were not run by CI, and bench ``tune`` held the tt bias levels as numbers, so its ss and ff figures meant nothing.
     - minor
     - A project row for each quoted figure, with its design target as the limit, and biases from the replica bias.
     - Every quoted figure of benches ``buffer``, ``tree``, ``divider``, ``monitor``, ``pump``, ``bias`` and ``tune`` has a row in ``signoff/abaskew.toml`` with its design target as the limit, so CI runs those benches at every corner. Bench ``tune`` and bench ``pump`` take their biases from the replica bias. The targets missed (buffer delay at tt, pump flatness, common mode, trim top and calibration share, band step at ss, line supply sensitivity) are on the pending list with their figures.
   * - R19
     - Bench ``pfd`` repeated one case sixteen times in 676 lines, more than all the circuits together.
     - minor
     - One subcircuit per case, with its skew and release phase as parameters.
     - Bench ``pfd`` is one case subcircuit with the skew and the release phase as parameters (158 lines). Benches ``line`` and ``sensor`` are written the same way.

Review of the corners and mismatch
----------------------------------

The design was read again once the logic, the model and the analog rows ran at every corner: every netlist, the logic, the model and its fits, the benches and the failure notes, with the figures of a whole ``signoff run`` and of the sensor's seed run. The cases were worked through by reading and recomputed from the files' numbers, and R21 and R23 were then confirmed by fixed-seed runs of the lines and of the monitor made from the netlists of that run. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - On a die with the specification's mismatch the pump's own offset (\|mean\| + 3 sigma) was 18.6 to 19.4 ps for the full pump and 91 to 146 ps for the calibration slice, against an ``outside`` window of 4.3 to 5.8 ps. On 10 to 13 of 30 seeds ``outside`` stayed set at the settled skew, so ``locked`` never rose, the sequencer never left tracking, and the trim kept its default. On 24 to 28 of 30 the calibration count ran out and ended in ``cal_fail``. The model and the logic bench carried no offsets.
     - critical
     - A signed balance trim on the pump, set first in calibration until ``lead`` changes sign; calibration after a fixed settle instead of on ``locked``; calibration at one eighth of the gain by added integrating capacitance, held from the first step to the last count; sizing for the 12 ps row before trim; offsets in the model and the logic cases.
     - The balance trim, the calibration by capacitance and the offsets in the model and the logic cases are built. Bench ``sensor`` runs in CI at every corner and gives rows ``sensor_offset``, ``outside_stuck_full``, ``outside_stuck_cal``, ``pump_offset_window_full`` and ``pump_offset_window_cal``, whose figures are in the datasheet's table of the sensor and pump under mismatch, generated from the run it names. Bench ``logic`` runs dies at 3 sigma of the offsets of bench ``sensor`` at tt, ss and ff (R35).
   * - R21
     - A line's rising and falling edges pass its pull-up and pull-down mirrors in opposite order, through mirrors of two to four fins at 20 nm, and the falling-edge sensor cannot see the difference. A fixed-seed run of 30 lines at tt gave a rise-minus-fall delay sigma of 17.9 ps (-25.5 to +52.9 ps) and 13.0 ps at ss, so a die locked on falling edges keeps its rising leaves tens of ps apart. The same run spread the falling delay at one code from 160 to 226 ps at tt.
     - critical
     - Each cell's two starved pull-downs share one starving device, so its mismatch moves rise and fall alike, and the switches are sized for 1 ps sigma of the difference between the lines.
     - Pending. Bench ``line`` runs both lines of each of the 30 seeds with the seed's own bias and retime flop, and row ``line_seed_rise_skew`` holds the rising-edge skew at the falling-edge null to 8 ps; it is missed and listed in ``signoff/pending``. Cells of two NMOS-starved inverters sharing one starving device were built and sized three times (``doc/failures/delay_line.rst``): at band 4 and vmid they brought the rise-fall difference between the lines to 8.4 ps sigma at tt, 9.2 at ss and 7.9 at ff (scratch runs of the 30 seeds on revision 3509f1b, schematic, nominal bias levels), but lost pulses at vmid - 100 mV at 0 C in the block fits, so the netlist keeps the separate starving devices.
   * - R22
     - Bench ``pump`` gave the settled common mode as 54 mV above vmid at ss, extrapolated from two samples 2 ns apart. A 120 ns run of the pump and bias alone with equal 35 ps UP and DN pulses settled at +1.4 mV at ss and -8.0 mV at tt, so the row's figure was not what happens at lock, the common mode while tracking with net pulses was not measured, and the model returned it to vmid exactly.
     - minor
     - The row taken from a settled run, at lock and with a net UP and a net DN pulse; the monitor compares VCB as well; the settled common mode in the model.
     - Bench ``pump`` reads the common mode after five time constants of its loop or more, with no extrapolation, in three cases: at lock (equal 35 ps UP and DN pulses) and with 10 ps of net UP or net DN every cycle, 300 kohm between VCA and VCB carrying the net charge back. At lock it settles at -7.5, +1.7 and -11.7 mV at tt, ss and ff (time constants 6.8, 8.5 and 5.2 ns), so row ``pump_common_mode`` misses at ff and stays on the pending list. With VC at a window edge that leaves about 28 mV to the pump's compliance at ss and more elsewhere, so the loop was not mended. A faster loop that met the row at every corner cost the transistor loop its gain at ss and was not kept (``doc/failures/charge_pump.rst``). Bench ``loop`` prints the common mode over the 20 cycles before the supply step and the last 20 of its run, -4.2 and -6.9, -2.7 and -3.8, and -2.8 and -7.0 mV at tt, ss and ff. The monitor compares VCB as well (R23). The model holds the common mode on vmid with the design constant ``CM_TAU_PS``, and the settled offset is not fitted.
   * - R23
     - The VC monitor's comparators had one-fin input pairs and one-fin follower sinks. A fixed-seed run of 30 monitors at tt gave trip offsets of 34 mV sigma for the high comparator and 36 mV for the low one (-75 to +69 mV), and on two seeds the low comparator did not trip inside +-120 mV, against a window of +-100 mV. Only VCA was compared.
     - critical
     - Comparators sized or auto-zeroed for 20 mV or less at 3 sigma, VCB compared as well, and their offset in the mismatch run and in the model.
     - The monitor compares VCA and VCB with both references, each through a 128-fin follower, a static preamplifier of 192-fin pairs on 200 kohm loads and an eight-fin latch (``doc/failures/vc_monitor.rst``). Bench ``sensor`` runs it over the 30 seeds in CI and bisects each trip point to 1 mV: the worst trip offset is 12.25, 12.75 and 12.25 mV and the largest \|mean\| + 3 sigma 17.8, 18.8 and 17.5 mV at tt, ss and ff (rows ``monitor_offset`` and ``monitor_offset_3sigma``). The model's monitor takes VCB and an offset for each decision, zero by default. The logic cases with the measured offsets come with R20's calibration and are not built yet.
   * - R24
     - CI took 40 minutes on 8 cores and 94 on 2, against 120 allowed. Bench ``model`` spent 545 of its 580 s a corner in block fits, two circuit faults reran it at every corner, and bench ``sensor``, which judges a row of the specification, was left out of CI for time.
     - major
     - Faster fits, each fault aimed at the shortest bench that catches it, and bench ``sensor`` in CI.
     - Bench ``model`` fits its blocks at a 2 ps step, but for the sensor's decks at 1 ps, and took 304, 326 and 415 s at tt, ss and ff, the last with one line deck run twice after a stall at 2 ps. Bench ``loop`` took 538, 508 and 550 s, and bench ``sensor``, now in CI with the monitor's seeds, 202, 176 and 192 s. The arm fault reruns bench ``gated`` alone (28 to 35 s a corner). The whole ``.ci/run`` on revision b017333 took 38.7 minutes limited to 6 cores and 70.7 minutes limited to 2, run side by side, with 142.5 core-minutes of bench time (datasheet, run times).
   * - R25
     - With doubled wire loads tree B lost pulses at ss and the sensor window widened past the fits' sweep at tt and ff, so benches ``loop``, ``model``, ``line`` and ``supply`` stopped and most rows had no figure at 2x.
     - major
     - Tree stages sized for the doubled wires, the window's capacitor following the wire on the window chain, and fits that sweep wide enough.
     - Pending. ``doc/wires2x.rst`` (``make wires2x`` on revision 6f0b6b2) still shows the failures at 2x, and the tree and the window chain are unchanged.

Review of the revised plan
--------------------------

The plan as revised for R20 to R25 was read with the specification and the figures of the design as built, and the new calibration, the budgets and the CI time were worked through step by step with small Python models of the count. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - With the added capacitance held at vmid while idle and ``cal`` dropped for each eight-cycle settle at full gain, every rise of ``cal`` pulled VCA and VCB 7/8 of the way to vmid. At tt a settle that left VC 26 mV off vmid gave a 16.6 ps jump, so a four-band step started its count from 21 ps instead of 38, and over lock points of +-40 ps, steps of 8 and 15 ps and windows of 4 and 8 ps the four-pair sum was -10 to +18 against 72.6.
     - critical
     - ``cal`` held from the first step to the last count, the loop settling on the added capacitance in the continuous mode, and ``gated`` raised only for the counts. The same sequence model then gave sums of 72 to 75.
     - ``cal`` is held from the first step to the last count, and every settle runs in the continuous mode on the added capacitance (``rtl/trim_cal.sv``, ``rtl/sequencer.sv``). Bench ``pumpcal`` holds the calibration's share of the gain (row ``pump_cal_share``), and every calibration case of bench ``logic`` trims into 0.25 to 0.35.
   * - R27
     - The plan asked sizing alone to hold the pump's own offset inside the smallest window (4.7 ps at tt and ss, 3.3 ps at ff). The largest recorded resizing reached 8.2 ps at tt with 35 ps pulses and about 12 ps at ss with its 52 ps overlap, the followers' share does not shrink with the pulse, and a strong-inversion source has about 160 mV of headroom at ss.
     - critical
     - A signed five-bit balance trim of about 2 % a step, set in calibration until ``lead`` changes sign, and sizing only for the 12 ps row before trim.
     - A signed balance trim on the DN branch, set first in every calibration until ``lead`` changes sign, six bits since R35. Bench ``pump`` gives rows ``pump_balance_step`` and ``pump_balance_range``, and bench ``sensor`` finds each seed's balance code as the logic does and gives ``outside_stuck_full`` and ``outside_stuck_cal`` at it. The offset before trim is held by sizing alone (row ``sensor_offset``).
   * - R28
     - The rise-against-fall budget of 1 ps sigma needs 500 to 770 fins per starving device at ss, where the present devices have 3 and 4 fins and give over 10 ps, and devices that large charge-share their drain node into the output.
     - major
     - One starving device shared by the two pull-downs of a cell, with the second inverter's crossover current during the first one's slow edge sized out.
     - Pending, with R21. The shared-device cells tried kept a nominal rise less fall of 21 to 37 ps at band 4 and vmid (bench ``tune`` on revision 3509f1b, schematic), because the edge that enters falling meets the first inverter's switch still on, so a common current error moves the two edges unequally. Cells with a fast inverter pair after each, which would give both edges the same starved time, were not tried.
   * - R29
     - The plan's supply rule (a starved node into a stage that trips near half the supply) was the recorded attempt that gave -1.3 ps at tt. At ss its ideal bound is at most 2.9 ps against the 3.8 ps needed for 6 ps.
     - major
     - A feed-forward term that lowers each line's starving reference as its supply rises against vdd, about 10 % for 35 mV at ss, compared with NMOS gates only.
     - Pending. Rows ``supply_step`` and ``line_tree_supply`` stay on the pending list (R13).
   * - R30
     - In core-minutes the rows took 139 in the run on revision 93fbeb7. Bench ``model`` at 6 minutes a corner, bench ``sensor`` added, and faults that rerun benches ``model`` and ``sensor`` made 193, at least 96 minutes on 2 cores, before the line seeds, bench ``flow`` and bench ``noise``.
     - major
     - 170 core-minutes for the whole run, the gated-arm fault aimed at a short deck of nominal gated sensors, the calibration-slice fault re-aimed or retired with the slice, bench ``loop`` at 12 minutes a corner, and bench ``sensor`` started at the step that converges.
     - 142.5 core-minutes in the run on revision b017333, faults included. The arm fault aims at bench ``gated``. Bench ``pump``'s row ``pump_cal_share`` already misses at ff on the design, so it cannot catch the calibration-slice fault, which stays on bench ``model`` (row ``model_calibration``) until the slice is replaced. Bench ``loop`` took 538, 508 and 550 s a corner, and bench ``sensor`` starts each deck at the step that converges at every corner. The run on revision 0f80d63 took 196.7 core-minutes after the pump's calibration capacitance and balance trim were added, and the whole ``.ci/run`` on revision b3c3b4d took 151.7 (129.3 for the rows, 22.3 for the faults, the reference fault's three full runs of bench ``model`` among them) once the fits' shunted dc points went straight to gmin stepping and the bias, pump and loop decks took larger steps where nothing depends on them (``doc/failures/model.rst``).

Review of the calibration as built
----------------------------------

The design was read again after the balance trim, the calibration by capacitance and the monitor on both control voltages were built: the pump, monitor and sensor netlists, the sequencer, band search, calibration and standby logic, the model, the logic cases and the failure notes, with the datasheet's figures. The cases were worked through by reading, and R31 was also shown by a recorded run of bench ``logic`` (``doc/failures/logic.rst``). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The calibration's two-band steps need \|D\| = \|band A - band B\| of 5 or less (``room`` in ``band_search.sv``), and any failure after the balance search returns the balance code to 0 as well as the trim to 4. The nominal trees leave D at 3, 4 and 2 at tt, ss and ff, and the lines' falling delay spreads 15.7 ps sigma at one code, about two bands between two lines. A die whose line A is one band slower at ss, or any die asked to calibrate after tracking has walked VCA near its upper limit, reaches D = 6. The logic bench's own case did exactly that (nominal trees walked to D = 6: ``cal_fail``, 11.2 ps settled skew, no relock). With the balance reset to 0 a die at 3 sigma (10.6 ps at ss against a 7.1 ps window) keeps ``outside`` set and never locks. The case was then moved to matched trees, so the bench no longer shows it.
     - critical
     - Where D lacks two bands of room on either side, the pairs run on the side with room (R39); a failure of the gain measurement keeps the balance that the search reached; the nominal-tree case comes back as it was.
     - Every calibration starts from ``preset`` and the band search, and at \|D\| of 6 or 7 the gain is measured by one-sided groups on the side with room (R39). A failed gain measurement keeps the balance that the search reached and returns only the trim. Bench ``logic`` runs cases ``cal_tt_dp6`` to ``cal_ff_dm7``, with D forced to +-6 and +-7 by moving tree B on the tt, ss and ff parameter files, and the nominal-tree edge cases as they were (``edge_*_nominal_trees``) beside the matched-tree ones. Each must calibrate into 0.25 to 0.35 and relock. Cases ``cal_fail`` and ``balance_fail_p36`` end in ``cal_fail`` with the balance that their search reached. The datasheet's table of the logic cases gives each result from the run that it names.
   * - R32
     - A standby request wins over a pending or running calibration, and an aborted calibration stays pending. A host that writes enable, standby and calibrate at once puts the tile to sleep at trim 4 and balance 0; on the wake the loop settles at the untrimmed offset (8.0 ps worst seed, 10.6 ps at 3 sigma at ss, against 8 ps for the relock), and 32 ns later the pending calibration moves VC 7/8 of the way to vmid and steps D by two and four bands (17 to 40 ps of skew) for several microseconds on a tile that has just woken.
     - major
     - The balance reached before an abort is kept; no gain excursion follows a wake unless the host asks again, or standby waits for a running calibration to end (the datasheet says which).
     - A standby request waits for a running balance search to end, and while a calibration is pending with no balance reached since reset. Entering standby drops a pending calibration, and a request during the gain counts ends them at once with the balance kept and the trim and bands restored. Cases ``standby_power_up`` (enable, standby and calibrate written together), ``standby_bal_settle``, ``standby_bal_sample``, ``standby_bal_decide``, ``standby_leg_step``, ``standby_leg_count``, ``standby_leg_settle`` and ``standby_power_up_ff`` of bench ``logic`` must relock within 8 ps and 40 ns of the wake with no calibration after it.
   * - R33
     - The first excursion is chosen only from ``vc_high``, and the pairs alternate, so VC travels two bands both ways from any start. At ss vmid is 0.382 V, the upper reference 0.484 V and the pump's compliance in the model 0.515 V; two bands are 21 to 25 mV of VC. A die whose monitor trips 12.75 mV late rests near 0.497 V without ``vc_high``, so the outward excursion reaches about 0.52 V plus the +7.8 mV common mode, past the compliance, where the pump gain is already 12.5 % low. The count runs long and the trim lands high. The edge cases start 45 mV from the limit and never reach it.
     - major
     - Every calibration starts from ``preset`` and the band search, so VC starts near vmid, and its excursions stay well inside the window (see R39 and R40).
     - Every calibration starts from ``preset`` and the band search, so VC starts near vmid. The edge cases of bench ``logic`` (``edge_high_*`` and ``edge_low_*``, on nominal and matched trees, at the tt, ss and ff parameter files) walk VC to within one band of a limit and then ask for a calibration. A case fails on any of the model's assertions, the compliance assertion included.
   * - R34
     - The model's band-step assertion compares VC with the raw references, not with the references moved by the die's monitor offsets, so on a die whose monitor trips 17.8 mV inside the window the first correct tracking step is flagged as a second.
     - minor
     - Compare with the references as the die's monitor sees them.
     - The band-step assertion compares VC with the references moved by the die's monitor offsets. Cases ``ramp_monitor_m``, ``edge_low_monitor_p`` and ``edge_high_monitor_p`` of bench ``logic`` carry monitor offsets of each sign. Against the raw references ``ramp_monitor_m`` fired the assertion twice (``doc/failures/model.rst``).
   * - R35
     - The balance moves only the DN branch, about (1 + 0.0227 b) at ff. A die at 3 sigma at ff (9.6 ps) needs about 17 codes against -16 and +15, so it ends in ``cal_fail``, and on the -3 sigma dies at tt the UP branch's gain is 0.375 against the 0.35 budget, because the loop's gain differs by the balance factor between a skew that widens UP and one that widens DN.
     - major
     - A balance step of about 3 % in the DN branch's current (or a sixth bit at 2 %), so 3 sigma is covered at every corner. The gain split stays: part of the offset is a fixed charge, and nulling it with a current ratio leaves UP and DN about 1 + offset / pulse apart whichever branch is scaled (see R39's review), up to about +-18 % about their mean at 3 sigma, inside the specification's 0.2 to 0.4.
     - The balance code has a sixth bit, from -32 to +31 at about 0.022 of the DN branch a code, so a die at 3 sigma of the pump's own offset takes about 12 codes at ff. Bench ``pump`` gives rows ``pump_balance_step`` (over -16 to +15) and ``pump_balance_range`` (at -32 and +31) at every corner, and bench ``sensor`` finds every seed's code inside the range at every corner. The UP and DN gains stay apart by about 1 + offset / pulse, about 14 % either side of their mean on a die at 3 sigma. Bench ``logic`` runs dies at the 3 sigma offsets of bench ``sensor`` at tt, ss and ff, each of which sets its balance and calibrates, and ``balance_fail_p36`` beyond the range.
   * - R36
     - The datasheet's and the README's result tables are refilled by scripts kept outside the project, and figures from earlier runs stay in the text: bench ``pfd``'s gain, pulse and power are from before the window was resized; the supply step is 16.9 ps in the text and 17.1 in the tables; the port table says ``vc_high`` and ``vc_low`` flag VCA only; the balance residual is "within about one code, 0.7 ps" where the pump's note gives 0.93 to 1.14 ps a code and not yet within one step; the correction range at ff is 142.1 in one and 142.2 in the other; the review table still calls the balance trim and the calibration by capacitance not built.
     - minor
     - One committed generator writes every result table from the signoff report of a named run, and says so in the file.
     - ``doc/tables.py`` writes every result table of the datasheet and the README's table of results from the report of a named whole run (``make tables``), between markers that name the generator and the run. Figures in the text name their run or point to their table, and the contradictions above were corrected.

Whole-die runs under mismatch
-----------------------------

Fixed-seed runs were made from the netlists of the whole run on revision 0f77732: the replica bias alone at its dc point over 30 seeds at tt, ss and ff, and the closed loop on transistors with every block of the IP mismatched (``delvtrand`` of 20 mV / sqrt(nfin) on every device, the two lines drawn apart, nominal trees) on 8 seeds at tt and ff and 16 at ss, from the nominal die's band, trim and balance codes. These runs are not part of the project. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - The replica bias spreads far past what the lines and the trim can take. Over 30 seeds the pump reference runs from 0.68 to 18.7 uA at tt (nominal 10.3; 6 seeds under 4 uA) and from 1.8 to 17.5 uA at ss; ``nb_band`` spreads 20 mV sigma (worst 52 mV low) and ``nb_min`` 30 mV sigma (worst 77 mV low), both in weak inversion, so the band and minimum-leg currents move by about 1.8 and 2.4 times per sigma. The beta multiplier's 75 mV across its resistor is set by a 2-fin against an 8-fin device (about 16 mV sigma between them), and the line's bias is copied out through one-fin PMOS mirrors (20 mV sigma). A pump reference at a third of nominal leaves K under 0.2 at trim 15 (1.92 times code 4), and the band step and fine range move with the band current.
     - critical
     - The core pair and every mirror sized for mismatch, so that the reference's 3 sigma stays inside what the trim can correct and the band and minimum currents' 3 sigma inside the band-step and range budgets; a larger voltage across the core's resistor where needed.
     - Pending. A resize (core pair of 128 against 2048 fins, every PMOS mirror with a 100 mV source resistor, long diodes for ``nb_band`` and ``nb_min``) with bench ``bias`` over the 30 seeds met its seed rows at tt, ss and ff (revision 63148a4), but bench ``pump`` found no dc point with it at ff, so it is not in the netlist (``doc/failures/replica_bias.rst``, ``bias_seeds`` in ``signoff/pending``).
   * - R38
     - Whole dies lose a line: 1 of 8 at tt and at ff, 3 of 16 at ss. On the first, both leaves stop within 1 ns: the band bias sits 52 mV low, and line B, at VCB = 0.324 V (inside the VC window, 27 mV above its lower limit), swings its second starved stage only between 0.26 and 0.72 V, so every pulse after it is lost; with the nominal bias in its place line B alone still stops. Two more dies at ss lose line B with VCB at 0.30 V, inside the window. On the dies that run, the rising-edge skew at the falling-edge null passes 8 ps on 4 of 13 at ss (-13.6, -21.0, +18.2 and +41.5 ps) and reaches -28.7 ps at ff, as R21 foresaw. No bench runs a line under mismatch over its whole VC window and its bands.
     - critical
     - The minimum leg and the starved stages sized so a line passes every edge at both ends of the VC window and at band 0 and 7 on every seed at every corner, with the seed's own bias.
     - Pending. Bench ``line`` runs both lines of each of the 30 seeds, each with its own draw, with that seed's replica bias and retime flop, at band 7 with VC at the seed's ``vc_lo_ref``, band 0 at its ``vc_hi_ref`` and band 4 at its vmid, and rows ``line_seed_count`` and ``line_seed_missing_edges`` count the dies and the lost or added leaf edges; ``make line-seeds`` sweeps every band at the three VC levels. The lines lose edges at band 7 and ``vc_lo_ref`` on most seeds, with the earlier bias and with the bias resized for mismatch (whole run on f8de2ba), so both rows are listed in ``signoff/pending``. The shared-device cells tried lost edges there too: they cannot reach the delay that the band and fine ranges need at that point and still finish their starved swing inside the half period (``doc/failures/delay_line.rst``).

Review of the plan revised for R31 to R38
-----------------------------------------

The plan as revised for R31 to R38 was read with the design as built. The calibration's count, the standby sequence, the bias budget and the CI time were worked through by hand and with a small Python model of the band units (20,000 dies, delay as the reciprocal of the band current). No limit was eased, and R31, R33 and R35 carry the corrected fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - Excursions out and back on one side keep both signs but no longer cancel unequal band steps, which the alternating pairs did to second order. At ss the nominal die sits at D = 4, so only the lower side has four bands of room; the steps come from units of 5, 13, 6 and 9 fins, 16 to 26 % a sigma each, and the trimmed K spreads 0.21 to 0.40 at +-2 sigma and 0.17 to 0.45 at +-3 sigma, against 0.30 to 0.33 for the alternating pairs. The logic bench types equal band steps, so it cannot see this.
     - critical
     - Alternating pairs wherever D has two bands of room both ways; on one side only where it has not, as two successive two-band steps out and the four-band step back, then the mirror order, since N4 - (N2a + N2b)/2 = ln((d + d')/sqrt(d d')) leaves a second-order error.
     - At \|D\| of 6 or 7 the groups run on the side with room, two and two bands out and four back, then the mirror order. Where D has room both ways the first two groups alternate, and a test of the step ratio on both counts of each group turns the measurement to one-sided groups towards the longer steps where they have four bands of room, or scales the pairs' sum for the measured ratio where they have not (``doc/failures/logic.rst``). Cases ``steps_p2_*``, ``steps_m2_*``, ``steps_p3_*`` and ``steps_m3_*`` of bench ``logic`` draw every band step at +-2 and +-3 sigma of the band units, at D near the middle, at 5 and at +-6 and +-7, and must trim into 0.25 to 0.35.
   * - R40
     - The plan counted after one-band and two-band steps, where the design uses two and four for a recorded reason: at ss a 7.2 ps band step against windows of 7.11 and 7.39 ps and up to 2.43 ps of residual offset lands inside the window on one sign, so the count is the blind count and the trim lands low. With four bands on one side and a lock point 39 mV or more below vmid, the ss die at D of 4 or more has no VC room and fails.
     - major
     - The plan says two and four bands; every calibration starts from ``preset`` and the band search, so VC starts near vmid.
     - The calibration steps two and four bands and never one, and every calibration starts from ``preset`` and the band search. The edge cases of R33 ask for a calibration with VC within one band of each limit at the tt, ss and ff parameter files.
   * - R41
     - A standby request waits only for tracking, so enable, standby and calibrate written together put the tile to sleep with balance 0 or a partial code. On a 3 sigma die (10.3 ps at tt, 10.6 at ss, against windows of 5.7 and 7.1 ps) ``outside`` never clears after the wake and ``locked`` never rises; a full balance search is about ten codes of 144 ns.
     - major
     - Standby waits for a running balance search to end (about 2.3 us at most), and a wake with no balance reached runs the balance search alone, with no band step; gain excursions only on request.
     - As R32. A wake with no balance reached runs the balance search alone with no band step (case ``wake_balance``), and a gain excursion follows a wake only on request. With six balance bits a full search is up to 33 codes of about 144 ns, so a standby request can wait up to about 4.75 us.
   * - R42
     - The bias budget asked the band current's 3 sigma to stay inside the 8 to 15 ps band step, but the nominal step at ss is already 7.2 to 7.8 ps, and the range at ss leaves only about 6 % of band current after the lines' 66 ps of mismatch; holding that would take about 1,700 fins a mirror device. Most of the step's spread comes from the lines' own band units of 4 to 13 fins.
     - major
     - The bias held to what keeps every edge, the range and the overlap rows on every seed, and the pump reference within the trim's reach; the nominal band step centred near 11 ps.
     - Pending, with R37. The resize kept apart held the pump reference, the band current and the minimum-leg current within 8.6 to 13.4 % at 3 sigma over the 30 seeds at every corner (bench ``bias`` on revision 7a8ddfb, schematic). The lines' own band units are unchanged, so the band step at ss (``line_band_step_low`` and ``_high``) stands as R42 found it; the shared-device line tried gave 8.7 to 13.3 ps at tt, ss and ff (bench ``tune`` on revision 3509f1b, schematic) but is not in the netlist (R21).
   * - R43
     - The new seed runs do not fit CI: 30 seeds of two lines at bands 0 and 7 and both ends of the VC window is about five times bench ``line``'s sweep deck (91 to 119 s at tt alone), 30 to 39 core-minutes, and the rising-edge null 11 to 15 more, so about 195 to 205 core-minutes before bench ``flow`` and bench ``noise``.
     - major
     - CI runs the binding points (band 7 at the low end of the window, band 0 at the high end, the rising-edge null) on the fixed seeds with a few cycles each; the full sweep is a make target whose results are recorded.
     - CI runs the binding points only, one seed a deck, a few cycles each, about 7 minutes of bench ``line`` a corner; ``make line-seeds`` runs every band at the three VC levels, one bench run a band. The whole run's core-minutes are in the datasheet's run-time table.

Review of the documents against the transistor loop
---------------------------------------------------

The README and the datasheet were read against the whole IP on the schematic at tt and ss, with ``lead`` sampled after the loop settled at each balance code, and against 50 ps steps from the lock point.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R44
     - The static skew was given at the model's balance code, not where the search on transistors stops, and K of 0.3 also for steps away from lock.
     - minor
     - Both statements narrowed.
     - None. No bench runs the balance search on transistors.
