Model failures
==============

First pulse of the model's detector left unmatched
---------------------------------------------------

Bench ``loop`` at tt (schematic deck against the model fitted at 25 C, bands 5 and 2, trim 2) gave a transistor loop gain of 0.271 and a model loop gain of 0.331, an error of 22 %. The model's step response fell from 50 ps to 37 ps and then to 16 ps, while the transistors fell by a steady ratio from the first update on. In the model the first pair after the clear release raised UP for 88 ps with no DN pulse, so the pump moved VC by the whole UP width. The sensor model matches a delayed output to its pair by number, and the pending DN of the very first pair carried the same number as the initial value of its schedule, so no event fired and DN stayed low. The pending UP and DN numbers now start at -1. The model's step then gives 0.263 against the transistors' 0.271 on the same run's parameter file.

A trial that sampled VC 30 to 50 ps after an edge enters the line, as the fine stages see it, moved the model's gain by under 1 % once the first pulse was matched, so the line still takes VC as an edge enters.

Ramp that crossed no band
-------------------------

With the block fits at tt, the ramp from the cold start's lock point gave a peak skew of 4.3 ps and no band change, so row ``ramp_band_switches`` missed. The line's delay falls about 0.26 ps/C and the tree's rises about 0.05 ps/C, so the 30 C lag between the tiles moves the skew by under 10 ps, about 15 to 20 mV of VCA, while one band is about 12 mV of VC and the window is vmid +-100 mV. The ramp case now walks D through the band register, in hold mode, until VCA is within one band of the limit that heating drives it towards, and then starts the ramp. It prints that start. With the same file it then makes 4 band changes with a peak skew of 14.5 ps.

Calibration slice taken at the top trim code
--------------------------------------------

Bench ``model`` at ff trimmed the model to a loop gain of 0.244 (trim 1) and bench ``loop`` at ss gave the transistors 0.227 at the chosen trim, against the calibration's target of 0.3. The fits took the pump's calibration slice at trim code 15, where it is 0.147 to 0.163 of the full current rather than one eighth, because the trim compresses at the top of its range (``pump_trim_top`` in ``signoff/pending``). The model then made each gated update at that larger share, the logic read K about 18 % high, and the trim came out low. The slice is now taken at the default code 4, near which every calibration runs. Held at code 4 it is still 0.146 at tt (bench ``model``, fit at 0 C), against 0.125 from the pulsed pump in bench ``pump``, so the model still reads K about 15 % high and trims low. Bench ``model`` at tt gives a trimmed loop gain of 0.266 with trim 2. A fit of the slice from pulsed UP is not built, and this stays open.

Block fit that could not be made at ss and 0 C
----------------------------------------------

Bench ``model`` fits the blocks at 0, 50 and 100 C at every corner. At ss it stopped at 0 C, so its rows had no figure at ss. Runs of the bench at ss failed there at different steps. The first (``signoff sim`` before the fits' stop time was lengthened) found 8 leaf edges where the line deck needs 9, because the slowest band's last edge had not reached its leaf. With the stop time lengthened, the whole run of ``.ci/run`` found that the deck's VC steps fell while an edge was still inside the starved stages of every band: at ss and 0 C the buffer and the starved stages hold an edge for about 200 ps after its source falls, longer than the 95 ps before a step ahead of a level read on its first edge. Development runs of the block fits alone at ss and 0 C also found that the sensor's ``outside`` never cleared at any skew from -9.6 to +10.5 ps there, so the logic could not declare lock at slow and cold.

Repairs. The line fit now reads every VC level on its second edge and steps VC 235 ps after a falling source edge, just before the next one, which it does not read. The sensor's window was rebuilt (``doc/failures/skew_sensor.rst``), and the coarse sweep of the sensor fit widened to -12.5 to +12.5 ps, because at ss the balance point lies near -3.5 ps and the window's lower edge near -9.3 ps. The next development run at ss and 0 C then passed, but bench ``model`` at ss fired 222 compliance assertions in the ramp: the fit gave band 7 a delay one period (250 ps) longer than band 6, so the logic chose band 7 for line B and the ramp ran out of bands. Band 7, and in a later run band 6, had lost the first clock pulse after the quiet start of the deck: the first pulse is narrowed in the starved stages, and at the slowest bands at ss and 0 C the last band stage turned back at 0.3 V, so the output never fell and every later edge was paired with the clock edge before its own. The fit's clock now gives one pulse for each edge read and stops, a line may lose its first pulses up to the first edge read, its edges are paired from the last one back, and neighbouring bands that differ by more than half a period fail the fit. Bench ``model`` prints the number of lost first pulses at each fit temperature. Whether a line loses its first pulse after ``run`` restarts it is for bench ``line`` (``line_first_pulse`` in ``signoff/pending``).

Bench ``model`` at ss then met all its rows (``signoff sim`` on this revision, model fitted to the schematic): loop gain 0.242 after trim 3, relock 7.31 ns, peak ramp skew 16.8 ps with 3 band changes, and no assertion.

Held pump without a dc point at ss and 0 C
------------------------------------------

Once the VC monitor was rebuilt, bench ``model`` at ss stopped at 0 C: the deck of the held pump found no dc point by gmin stepping, by source stepping, or from the levels of its run with 1 Gohm shunts, whose result latches settled at mid-supply. The same deck without any monitor failed as well, so the old monitor had only happened to help the solver. A thousand Newton iterations for the operating point and for each source step (``itl1`` and ``itl6``) found it, and so did 1 Tohm shunts, which were not kept. With a thousand the idle pump of the calibration-slice fault's copy at ss and 0 C still had no dc point in the whole ``.ci/run`` on revision b9bceb8, so the fault could not be counted. Decks of the fits that start from their dc point now carry 5000 of each, which finds both.

Tracking excursion of VCB
-------------------------

With the monitor comparing VCB as well as VCA, bench ``model`` at tt fired the assertion of one band step per excursion once in the ramp, at a step taken while VCA was 0.6 mV inside its window: the assertion still counted excursions of VCA alone, while ``vc_low`` now also rises for VCB above its upper limit. The assertion now counts an excursion while either control voltage is outside the window, and the ramp fires none (the model's cases on the same parameter file).

Line deck stalled at 2 ps at ff
-------------------------------

The block fits' line, pump and dc decks run at a 2 ps largest step, which halved bench ``model``'s time (from 580 to about 330 s a corner). In the whole ``.ci/run`` on revision b9bceb8 the line deck at ff and 50 C stalled at 1.1 ns on the input of the first buffer, which a source drives through 200 ohm, and bench ``model`` stopped at ff. The same deck runs through at 1 ps. A fit deck that stalls at 2 ps now runs once more at 1 ps and says so in the bench's output, which cost bench ``model`` about 110 s at ff in the whole run on revision b017333. The buffers' inputs in the line deck then got the 0.15 fF of a local net, which the deck had left out, and with it the same deck runs through at 2 ps (a scratch run of that deck with and without it).

Bench time over the CI budget
-----------------------------

The whole ``.ci/run`` on revision 0f80d63 took 196.7 core-minutes of bench time (180.4 for the rows, 16.3 for the faults) against 170, and its copy of the reference fault stopped early at tt and ff, so a whole fault run would have cost about 17 core-minutes more. Benches ``loop``, ``model`` and ``pump`` took most of it. Profiles of single decks at tt (``rusage`` and ``/usr/bin/time``, schematic) showed where it went:

- The fits' dc points with 1 Gohm shunts carried 5000 plain Newton iterations (``itl1``, which a held pump at ss and 0 C once needed, see above). Neither of the points profiled met plain Newton, so ngspice spent all 5000 before its gmin stepping found them: 11 s for the idle point and 25 s for the four held UP copies at tt and 0 C, of a fit of about 140 s at one temperature. The shunted run now goes straight to gmin stepping (``noopiter``), which found the same levels within 1e-8 in 1.3 and 1.7 s. The runs that fall back when the shunted run fails keep the whole sequence with 5000 iterations.
- Bench ``bias`` ran 150 ns at the 1 ps largest step that ngspice takes from ``.tran 1p`` when no largest step is given; 10 ps gives the same figures (the enable settling time 16.685 against 16.686 ns at tt) in a tenth of the time.
- The loop's bias part settled for 80 ns at 20 ps steps with the clock held, where nothing switches; at 100 ps its last point agreed within 25 uV on every node. Its path fit ran at 1 ps; at the fits' 2 ps the fitted delays moved by 0.12 ps or less.
- The pump's settled cases ran 36 ns at 1 ps. They average whole cycles, and at 2 ps the common mode moved by 0.2 mV and its time constant by 0.3 %. The short cases, which measure pulse charges, stay at 1 ps, since at 2 ps the gain moved by 0.9 %.
- Bench ``supply`` found its dc point only after a failed plain Newton run at tt, ss and ff, and benches ``pump`` and ``pumpcal`` after one at tt; they now start with gmin stepping. Source stepping alone was ten times faster at tt but failed at ff, so it was not kept.

With these changes (revision 54a305b), run by ``signoff sim`` at tt side by side with the same three benches of revision 57b6db0, six at once on the schematic, bench ``model`` took 411 s against 586 s, bench ``pump`` 518 s against 690 s and bench ``loop`` 727 s against 839 s, every row within the figures above. Revision b3c3b4d also shortens the loop's clocked power-up (``doc/failures/loop.rst``). Dropping the fits at 50 C would have cut bench ``model`` by a further third, and at tt changed the chosen balance by one code and K by 2 %, but the fits at 0, 50 and 100 C are the fix of R5, so they stay.

Band-step assertion against the raw window
------------------------------------------

The assertion of one tracking band step per excursion compared VC with ``vc_hi_ref`` and ``vc_lo_ref``, while the logic steps when the die's monitor trips. On a die whose monitor trips inside the window, the first correct step was flagged as the second of an excursion that had not begun. The assertion now compares VCA and VCB with the references moved by the die's monitor offsets. Case ``ramp_monitor_m`` of bench ``logic`` (monitor 17.8 mV inside at every trip, ramp on ``ramp_stress.txt``) fired the assertion twice with the raw references and fires none now, with 3 band changes (revision bb76a7a). The cases ``edge_low_monitor_p`` and ``edge_high_monitor_p`` track 17.8 mV outside the window at each limit with no firing.
