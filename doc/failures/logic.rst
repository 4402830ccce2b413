Logic failures
==============

The entries below come from bench ``logic``, the logic testbench closed around the real-number model (``signoff sim signoff/abaskew.toml logic``), and from the unit testbench with its behavioural loop (``make logic-unit``). Each names its run.

Trim calibration read K high when S <= W
----------------------------------------

Bench ``logic`` failed one of its 28 cases. Case ``cal_s8_w8_k040`` (band step S = 8 ps, window W = 8 ps, untrimmed K 0.4) ended at trim 1 with K 0.249996, under the 0.25 floor, and the other cases with S = W = 8 ps also ended low. The calibration then counted compared edges after a one-band and after a two-band step of D. An 8 ps step does not put the skew outside an 8 ps window, so the first count was cut to the blind count (4) while the second was not. The first measurement gave Dsum 66, 48 and 36 at untrimmed K 0.3, 0.4 and 0.5, against 72, 52 and 42 with S = 15 ps and the same window, so K was read 10 to 19 % high and the trim overshot. The second measurement was then accepted, because a rescale followed only a Dsum outside 62 to 87.

The counts now follow a two-band and a four-band step. Their difference is still ln 2 / -ln(1 - K/8), in which S and W cancel, and 2S (16 ps or more) is outside the widest window. The steps alternate in direction, so D stays within two bands of its start and VC moves about 2S / (g_A + g_B) either way (about 50 mV at S = 15 ps, inside the VC window). A calibration that starts with D outside -5 to 5 would walk a line past 0 or 7, so it sets ``cal_fail`` and keeps the default trim. A measured Dsum that maps to a different trim code is now rescaled even inside 62 to 87, up to the limit of three rounds, so an overshoot is undone. In the unit testbench this happens at untrimmed K 0.5 with S = 15 ps and W = 4 ps, where the trim goes from 4 to 0 and then to 1.

After the fix every calibration case of bench ``logic`` passes. The four combinations of S (8 and 15 ps) and W (4 and 8 ps) give the same trim at each untrimmed K.

=============  ==========================  ==========================
K untrimmed    before, S = W = 8 ps        after, every S and W
=============  ==========================  ==========================
0.15           trim 11, K 0.2812           trim 12, K 0.3000
0.20           trim 7, K 0.2750            trim 8, K 0.3000
0.30           trim 3, K 0.2625            trim 4, K 0.3000
0.40           trim 1, K 0.2500            trim 2, K 0.3000
0.50           trim 0, K 0.2500            trim 1, K 0.3125
=============  ==========================  ==========================

The larger steps make the calibration slower. In case ``cold`` (tt, K 0.3) the time of lock with the calibration done (``lock_ns``) went from 1354 ns to 2034 ns, and the slowest case (S = 15 ps, W = 4 ps, K 0.15) prints 3714 ns.

Tracking stopped when one band was not enough
---------------------------------------------

After a tracking band step, ``vc_high`` and ``vc_low`` are ignored until ``outside`` has been seen low (the R2 blanking). With VC at its rail and a skew that one band cannot bring inside the window, ``outside`` never falls, so the blanking never ends and no second step is taken. The wait for ``outside`` therefore ends ``BLANK_LIMIT`` (12) logic cycles after the step. This is longer than the normal blanking of 4 + 3 cycles, so the flags that start the next step were sampled after the first one.

The unit testbench case that wakes six bands from the lock point (S = 15 ps, lock at D = 2) shows it. With the time-out, tracking takes four band steps to D = 2 and locks 41 cycles after the wake. In a copy with the time-out removed, it stopped at D = 5 after one step and did not lock again. Bench ``logic`` passed all of its cases in that copy, because none of them leaves the skew outside the window after one band step.

Calibration near the high limit of the VC window ran out of band room
---------------------------------------------------------------------

The logic bench's die cases walk D through the band register until VCA is within 45 mV of one limit of its window and then ask for a calibration through the control register. On the nominal parameter file the band search ends at D = 2, because tree B is 15 ps slower than tree A, so the walk towards the high limit of VCA reached D = 6. The calibration then found no room for its two-band steps (``room`` needs D within -5 to 5), so it set ``cal_fail`` and returned the default trim and balance (die ``die_sensor_m_pump_p.txt``, 6 failed checks, a settled skew of 11.2 ps and no relock). This is the designed response. A calibration asked for with D at 6 or 7, or at -6 or -7, fails in the same way on silicon. The edge cases now read ``trees_matched.txt``, with tree B as fast as tree A, so the search ends near D = 0 and both limits are reached with D inside -4 to 4 (VCA 61.6 to 65.8 mV from vmid at the calibration).

Balance on the DN branch alone splits the loop gain
---------------------------------------------------

The balance code scales only the DN current, by about (1 + 0.0225 b) at tt. After a calibration the loop's gain therefore differs between a skew that widens UP and one that widens DN, by the same factor. The counts alternate their direction from pair to pair, so the trim sets the mean of the two gains near 0.3, and the die cases judge that mean. On the die cases with the pump's own offset at 3 sigma (10.26 ps, balance codes 13 and -14) the gain of the UP branch was 0.2625 and 0.3750 and that of the DN branch 0.3427 and 0.2594, means of 0.3026 and 0.3172 (bench ``logic`` on the revision that set these offsets). The UP branch of the negative case lies above the 0.35 of the loop gain budget, though inside the 0.2 to 0.4 of the specification. Bench ``loop`` fits its gain to a step that widens UP, so on a die with a large balance code it reads the UP branch alone. A balance that moves UP and DN in opposite directions by half as much each would keep both gains within 0.3 x (1 +- 0.17) and is not built.

Calibration on request started from the tracking point
-------------------------------------------------------

A calibration asked for through the control register started from wherever tracking had left VC and D, so a die that had walked near a limit of the VC window reached D = 6 (the entry above), and one whose monitor tripped late made its first excursion past the pump's compliance. Any failure after the balance search also cleared the balance, so a die at 3 sigma lost the code that let ``outside`` clear. Every calibration now starts from ``preset`` and a band search, so VC starts near vmid. Where D has no two bands of room on one side (\|D\| of 6 or 7), the groups run on the side with room: two and two bands out and four back, then four out and two and two back, all counted, and each group adds N4 - (N2a + N2b)/2. A failed gain measurement keeps the balance that the search reached and returns only the trim to 4. The nominal-tree edge cases are back beside the matched-tree ones. In bench ``logic`` on revision bb76a7a the nominal-tree case at the high limit (die ``die_sensor_m_pump_p.txt``) is walked to D = 6 with VCA 12.4 mV inside the limit, searches back to D = 1 and calibrates to a mean K of 0.303 with balance 13, and the cold starts with D forced to +-6 and +-7 trim to 0.300 at tt, 0.275 to 0.306 at ss and 0.293 to 0.299 at ff.

The unit testbench's stand-in clamps VC 65 mV from vmid, 39 ps of skew. Its case at D = 7 with 15 ps bands needs 60 ps for the four-band excursion of a one-sided group, so the count runs past its limit and the calibration ends in ``cal_fail`` with trim 4 and the balance kept. This is the designed response where the VC range leaves no room, and the case expects it.

Calibration bands did not retrace their path
--------------------------------------------

The calibration stepped D through the same rule as the band search, which moves whichever line keeps the pair nearer mid-code. The rule has no memory, so a group that stepped D up two, down four and up two came back to the same D on another pair of bands, for example (4, 3) instead of (5, 4). With equal band steps this is harmless. With the band steps drawn unequal (the cases ``steps_*``, each step of the nominal file scaled by 1 + 0.21 z with z at +-2 and +-3), later groups measured other steps than the first, and the alternating pairs no longer cancelled. On revision cc1beac with these override files the trim came out at K = 0.1875 at D = 1 (z = +-3), 0.225 at D = 5 (z = +-2) and 0.375 at D = -7 (z = +-3). The calibration's bands are now a function of D's offset from the bands marked at its start, line A taking the odd steps until one line reaches its end, so each excursion retraces its path. The same cases then trim to 0.300, and every ``steps_*`` case but one lies within 0.300 to 0.3375 (bench ``logic`` on revision bb76a7a).

The one left, ``steps_m3_dp5``, has every step drawn at 3 sigma with the signs -, -, +, +, -, -, +. At D = 5 (bands 7 and 2) the two bands up are line B's two shortened lowest steps, about 7 ps together, and the two bands down about 32 ps. The pairs cancel unequal steps only to second order, and at a ratio of 4.4 the counts run 36 % long, so the trim lands at K = 0.4125. A one-sided group on the lower side would see steps of about 32 and 20 ps and read K within about 4 %. The next entry covers it.

Pairs read K long where the band steps on one side are short
------------------------------------------------------------

Case ``steps_m3_dp5`` ends its band search at D = 5 (bands 7 and 2) with every band step drawn at 3 sigma. The two bands above are line B's two shortened lowest steps, about 7.8 ps together against the 6 ps window, and the two below about 34 ps. With two-band steps u above and l below, a pair of groups counts ln((u + l)^2 / (u l)) / c, where c = -ln(1 - K/8), against 2 ln 2 / c for equal steps. The first two groups counted 10 and 45 after the two-band steps up and down and 50 and 55 after the four-band steps, so each pair gave 50 counts where 36.3 were due, and the trim landed at K 0.4125 (trim 7).

The first two groups now also decide how the measurement goes on. Their two-band counts differ by ln(l / u) / c, and N4 - N2 summed over both groups is ln((u + l)^2 / (u l)) / c, so the test 2 \|N2u - N2l\| > N4 - N2 summed over both depends on l / u alone, not on K, the window or the count's delay. It is met above l / u of about 2.15, where the pairs read 10 % long. The measurement then starts again with one-sided groups towards the longer steps, provided D has four bands of room on that side (D of 3 or less upwards, -3 or more downwards). Otherwise the pairs stay. In ``steps_m3_dp5`` the test reads 70 against 50. The one-sided groups below D = 5, over steps of about 34 and 20 ps, count 23.5 and 14.5 by N4 - (N2a + N2b)/2, 76 over four groups, so the trim stays at 4 and K at 0.300. The two groups run before the decision lengthen the calibration, and the case locks with the calibration done after 7074 ns instead of 4794 ns. No other case of the bench turns. The unit testbench has two-band steps of 4 and 16 ps either side of D = 5. With the short steps above, the groups turn downwards and trim to 4 at K 0.3. With the short steps below, they keep the pairs, because D has no four bands of room above.

===========  ====================================================  ===========================
Attempt      Rule                                                  ``steps_m3_dp5``
===========  ====================================================  ===========================
1            one-sided groups on the other side after a            trim 7, K 0.4125, unchanged
             two-band count that ends at the blind count (4)
2            one-sided groups towards the longer steps where       trim 4, K 0.300
             2 \|N2u - N2l\| exceeds N4 - N2 summed over the
             first two groups
===========  ====================================================  ===========================

The first rule never acted, because the counts after the two-band step up ended at 10 and 8 (at trim 4 and then 7), not at 4. The 7.8 ps step leaves the 6 ps window for a few compares, and the count's own delay adds to them. Attempt 1 ran the case alone on the model at tt (the testbench of bench ``logic`` on revision 9962877 with the change not committed). Attempt 2 is revision c4eb27c, on which bench ``logic`` passed all 97 cases at tt.

With the signs of the draw reversed (``steps_p3.txt``) and the search ending at D = 5 (``tree_bands`` of 4.0), the longer steps lie above, where D has only two bands of room. The pairs stayed, counting 49 and 6 after the two-band steps, and the trim landed at K 0.4125 (trim 7), above the specification's 0.4. Below D = 5 the first two-band step is the short one (about 8 ps), so one-sided groups there would read long as well. On revision 9bc836f this case, ``steps_p3_dp5``, was a listed miss of bench ``logic``. The next entry covers it.

Pairs kept over unequal steps read the ratio through the settled offset
-----------------------------------------------------------------------

Where the ratio test trips and the long side has no four bands of room, the pairs now stay and their sum is scaled for the ratio r of the two-band steps. One alternating pair counts ln((1 + r)^2 / r) / c where equal steps count ln 4 / c, so the sum is multiplied by ln 4 / ln((1 + r)^2 / r). The ratio g of the gap to the pair sum fixes r, and a ladder of six comparisons of the gap, times 128, against dsum times 40, 46, 51, 55, 58 and 60 picks the factor in 64ths:

================  ===========  =========
g                 r            factor
================  ===========  =========
below 0.625       below 2.8    56/64
0.625 to 0.719    2.8 to 3.6   52/64
0.719 to 0.797    3.6 to 4.6   48/64
0.797 to 0.859    4.6 to 6.2   44/64
0.859 to 0.906    6.2 to 8.5   40/64
0.906 to 0.938    8.5 to 12    36/64
0.938 and above   12 and up    32/64
================  ===========  =========

Each level is within about 2/64 of the exact factor over its segment. At K = 0.5 before the trim a pair sums to about 21 counts, so the rounding of the eight counts leaves g uncertain by about 0.02 and finer segments would not be resolved.

The gap of the two-band counts alone does not give r. The loop settles at the sensor's residual offset (-0.44 ps in ``steps_p3_dp5``), so the window's edges lie 5.06 and 5.94 ps from it, and the counts on the two sides differ by ln(5.94 / 5.06) / c, about 4 counts, even with equal steps. The four-band counts carry the same difference with the other sign. The sum of both counts of a group, less that of the next group, is therefore ln(r) / c free of the offset and of the count's delay, and it is accumulated over all four groups. In ``steps_p3_dp5`` the counts are 49 and 50 in the first group and 6 and 55 in the second, a gap of 38 against a pair sum of 50 (g = 0.76, r = 4.1). The factor is 48/64, so dsum reads 75 instead of 100, and the trim stays at 4. The two-band steps of the draw are about 34 and 7.4 ps (r = 4.6), and the 3 % left lies inside one trim code.

===========  ====================================================  ===========================
Attempt      Rule                                                  ``steps_p3_dp5``
===========  ====================================================  ===========================
3            pairs scaled for the ratio from both counts of each   trim 4, K 0.300
             group, the ratio test still on the two-band counts
4            ratio test and scaling both on both counts of each    trim 4, K 0.300, balance -1
             group
===========  ====================================================  ===========================

Attempt 3 trimmed the bench case correctly, but the unit testbench's stand-in, which settles further from the middle of its window, showed the test on the two-band counts failing. With two-band steps of 16 ps above and 4 or 5 ps below D = 5 against window edges at 2.5 and 3 ps (r of 4 and 3.2), the four-band counts differed by 12 to 14 between the sides. The two-band gap fell below the test, and the pairs trimmed to 7 and 6 (K 0.4125 and 0.375). In attempt 4 the test uses the same gap as the scaling, 2 \|gap\| > N4 - N2 summed over the first two groups, and both cases trim to 4 at K 0.3. Case ``steps_m3_dp5`` still turns one-sided (a gap of 40 against a pair sum of 50) and trims to 4. A short step inside the window ends its count at the blind count, which the scaling cannot mend, so the unit case with 4 ps steps against window edges at 5 ps trims to 3 (K 0.2625). Both attempts ran bench ``logic`` at tt on the model with the change not committed, from revision b8d6879. In both, the other 97 cases kept their trim, K, balance, count and lock time. Attempt 4 is revision 7edca66, on which bench ``logic`` ran 98 cases at tt with no failure and no listed miss. Case ``steps_p3_dp5`` now locks with the calibration done after 4954 ns instead of 4794 ns.

A requested calibration skipped its band search after a power-up without one
-----------------------------------------------------------------------------

The sequencer sends a requested calibration through the preset and the band search unless a search has just run for it. Its flag for that search was set by any band search and held through tracking, so on a tile enabled without calibration the flag from the power-up's search was still set when the host asked for one later, and the calibration started from wherever tracking had left VC, which is the case of R33. The unit testbench's case ``request_after_tracking`` (enable alone, lock, then bit 5 of the control register) failed on it (``make logic-unit``, 1 failure in 44 cases). The flag is now set only by a search made while a calibration is pending, and the case passes. Bench ``logic`` gave the same 98 results after the change (``signoff sim signoff/abaskew.toml logic``, model, 0 failures), since each of its cases enables calibration at power-up.

A band write just before a calibration moved the calibration's marked bands
---------------------------------------------------------------------------

A band write is accepted in tracking and walked one step a cycle. The sequencer entered the calibration 16 cycles after the band search whatever the walk was doing, and the band search marked the bands of that cycle, so a write taken in the last cycles of tracking left the mark part of the way along the walk. The walk then finished, and the first band step of the gain counts was taken from the mark, which moved both lines in one cycle, and the calibration returned the bands to the mark instead of the written ones. A write on the very cycle that starts the calibration was also accepted and walked under it. The unit case ``band_write_before_calibration`` writes the same D on other bands two cycles before the calibration starts and failed on it (one line a cycle, and the bands at the end). The calibration, and the balance search alone at a wake, now wait for the walk to end, and a band write on the cycle that starts a calibration is dropped.

A tracking step on the cycle that started a calibration was left out of its mark
--------------------------------------------------------------------------------

The band search marked the bands held at the edge that starts a calibration, while a tracking step on the same cycle loaded the next ones. The mark then lay one step from the bands the calibration started on. Its first band step, taken from the mark, moved a line by two codes in one cycle, and the calibration returned the bands to the mark, not to where it had started. The unit case ``track_step_at_calibration_start`` raises VC past its high limit so that the synchronised ``vc_high`` steps D down on that cycle, and failed on it (two codes on line A, and an end at D = 3 instead of 2). The mark now takes the bands loaded on its own edge.

A pending calibration outlived enable, and one asked for with the wake was lost
-------------------------------------------------------------------------------

The request bit was cleared on every cycle whose next state was standby, and not at all when enable was cleared. A request pending when enable was cleared, for example during the band search of a power-up with calibrate set, stayed set, so a later power-up without calibrate still calibrated (unit case ``disable_while_pending``). A request written in standby, including with the write that clears the standby bit (0x31), was dropped on the same cycle, so the calibration asked for with the wake never ran (unit case ``wake_and_calibrate``). The request is now cleared only as standby is entered or enable is cleared. One written while the logic is idle or in standby stays pending, and the calibration follows the wake through the preset and the band search.
