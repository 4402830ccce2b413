Closed-loop failures
====================

Every entry below comes from bench ``loop`` run on the schematic at tt. Where a run used behavioural stand-ins from ``bench/behavioural``, they are named. Skews are falling-edge figures unless a rising edge is named.

Operating point lost with the behavioural pump
----------------------------------------------

With all three stand-ins (``skew_sensor``, ``charge_pump``, ``replica_bias``), the loop deck stopped at the operating point after gmin and source stepping had failed. The stand-in pump wrote its common-mode pull as two behavioural currents, each a function of VCA, VCB and vmid. With the pull formed once as a behavioural voltage and fed to both capacitors through two linear transconductances, the same deck converged.

Operating point lost with the transistor sensor
-----------------------------------------------

With the transistor skew sensor in the deck (stand-ins ``charge_pump`` and ``replica_bias``, and again with ``replica_bias`` alone), the operating point failed at full supply and ngspice reported trouble at ``xta.n1``. The same deck converged with the behavioural sensor, and the sensor on its own converged only by source stepping, so the sensor's dynamic nodes are what tip the whole deck. The loop bench first ramped every supply from 0 V with the sensor clear and the pump off until 2.5 ns, then started the loop from the last point of a separate power-up run. For a while it gave every node 1 Gohm to ground (``.option rshunt=1e9``), with which the dc point of the whole deck converged at tt, ss and ff. Once the sensor's clear retiming moved to the falling leaf edges, that dc point failed again at ss, and no shunt from 1e8 to 1e9 ohm, gmin or stepping count helped. The loop run therefore starts from the last point of a power-up run again (supplies ramped with ``uic``, VC preset until 6 ns, sensor clear, 8.3 ns in all), which needs no dc point. Only the line fit, which holds no sensor, still starts from a dc point with the shunt.

Dead zone of the behavioural sensor
-----------------------------------

With all three stand-ins, the settled skew stepped between -0.1 ps and -0.76 ps every four cycles, in time with steps of about 1.4 mV on VCA at the 2 ns period of ``clk_logic``, and the loop did not remove them. The stand-in read the leaves through ``adc_bridge``, which moves each edge to the next time point, so a skew below about 1 ps gave UP and DN pulses of equal width. The stand-in now takes the leading edge of UP and DN from the inverted leaf voltage and lets its logic take over 10 ps later. A 0.6 ps skew in its own testbench then moved VCA by exactly 0.3 mV, and with all three stand-ins the loop decays each VCA step again, leaving a sawtooth of about 1 ps peak to peak.

Time step collapse with the behavioural sensor
----------------------------------------------

Once the bench started the loop from its power-up state, with the clock shifted by 50 ps, the deck with all three stand-ins stopped at 12.8 ns with a time step of 1.25e-24 s. The failing node was a behavioural output (of the sensor in one run, of the bias in the next), 12.8 ns is a corner of the clock source, and the same deck without the sensor stand-in ran through, so a logic event of the sensor's XSPICE gates most likely fell within rounding of that breakpoint. With every logic delay moved off the 1 ps grid (for example 10.37 ps in place of 10 ps), a copy of the same deck ran to 20 ns, and so did bench ``loop`` with all three stand-ins.

Loop gain fitted with the wrong loop delay
------------------------------------------

With all three stand-ins, the skew fell by a ratio of 0.69 to 0.73 per update for the first eight updates, which is K = 0.30 with m = 1. That delay agrees with the 212 ps latency, yet the bench printed K = 0.197 with m = 2 and missed the ``loop_gain`` limit, and with the transistor sensor it printed 0.2015 against 0.29 at m = 1. A geometric decay of ratio r fits m = 1 with K = 1 - r and m = 2 with K = r(1 - r) equally well, so the choice falls to the residual of the settled ripple, and the transistor deck chose m = 1, 2 or 3 depending on how it was started. The bench now finds the first compared pair from the detector's first UP or DN pulse and fits each trial m with its first m - 1 steps carrying no correction, which separates m = 1 from m = 2. The transistor deck then gives K = 0.281 with m = 1 at tt, 0.187 with m = 2 at ss and 0.423 with m = 1 at ff, each m agreeing with the latency.

Sensor offset from unequal leaf slews
-------------------------------------

With the transistor sensor and stand-ins ``charge_pump`` and ``replica_bias``, the loop settled at -2.2 ps (rising -2.7 ps), against -0.06 ps with the behavioural sensor. In a testbench of the sensor alone, driving the ideal pump from two equal trees gave equal UP and DN widths (36.09 and 36.08 ps). With the tree B load, leaf B falls in 24.7 ps (20 to 80 %) against 16.4 ps on leaf A, and the sensor's null then moved to -2.3 ps. The input inverter's static threshold is 0.348 V, close to the 0.35 V at which the bench reads the leaves, so the error is most likely the slew-dependent delay of the input stage. The proposed fix is a sensor input stage with less slew sensitivity, or a matched input slew, to bring this term inside the 1 ps budgeted for sensor input asymmetry.

Control voltages lost during the supply ramp
--------------------------------------------

With the transistor pump and the supply-ramp start (stand-in ``replica_bias`` only, and again with no stand-ins), VCA fell from its preset of 0.472 V to 0.367 V and VCB fell from 0.368 V to 0.319 V within the first 60 ps, while the supplies ramped, and both then held. The loop therefore started at the bottom of the VC window, where the lines are steeper, and the first updates overshot (48, 29, 4.4, then -5.9 ps). The behavioural pump kept the preset, so the charge is lost through the pump's own switches while vdd is below VC. A copy of the transistor deck that held VCA and VCB for the first 1 ns and released the loop at 5 ns started at 47.1 ps with the preset intact and decayed by 0.67 to 0.73 per update. The bench then set VC by initial condition at the end of its power-up run, and the run with no stand-ins started at 48.2 ps and printed K = 0.284. For a while it set VC by initial condition at a dc point instead, until that dc point failed at ss.

Lines start after the release
-----------------------------

With no stand-ins and the supply-ramp start, neither leaf toggled from 0.19 ns to 3.76 ns, so the first edges compared after the 2.5 ns release were the first edges of restarting lines. That pair gave a start skew of 88 ps, the loop overshot to -33 ps, and the bench printed K = 0.60. The transistor replica bias charges the 20 fF decoupling capacitors on ``nb_min`` and ``nb_band`` from 2 uA legs, which takes about 3.5 ns, and the lines stall until then. The bench's 8.3 ns power-up covers this, but a faster start-up of the two NMOS bias outputs is proposed for the replica bias, because the lines stall for the same time on any cold start.

Power-up run with a 0.06 ps step
--------------------------------

The power-up run kept only its last 3 ps (``.tran 1p 5.3n 5.297n``) and ran for 15 minutes instead of about one. With no maximum step given, ngspice takes a fiftieth of the saved span, here 0.06 ps. The maximum step is now given as 1 ps.

Line fit without edges at ss and ff
-----------------------------------

The line fit of the first corner runs failed at ss, where only two leaf edges fell inside its 1 ns, and at ff, where its dc point did not converge. With the supply ramped and the clock held until 3 ns instead, the lines did not toggle at all at ss, because ``nb_min`` and ``nb_band`` were still charging. The fit now uses the same 1 Gohm shunt as the loop deck, starts from the dc point, and runs to 1.3 ns, so the third edge falls inside the run at every corner.

Start skew above its limit from the chosen bands
------------------------------------------------

Once bench ``loop`` started from the codes that the model's cold start chose (bands 6 and 2 at ss), the skew at the first compared edge was 55.7 ps at ss and 54.6 ps at tt, over the 55 ps limit at ss. VCA and VCB were first taken from the model's own line fits, and then from a fit of both whole paths at the chosen codes, as the preset-band fit had done, and both gave 55.5 ps at ss. The leaf pairs of that run read 50.9, 58.0, 55.5 and 52.3 ps before the first correction arrived. A line's delay depends on its last few edges, so after VC is set at the start the lines need a few cycles to settle, and the first comparison came 0.2 ns after the sensor's clear was released at 0.5 ns. The clear is now released at 1 ns, and the start skew is 53.5 ps at ss, 50.7 ps at ff and within the limits at tt (``signoff sim`` of bench ``loop`` at tt, ss and ff). The model's step releases its clear at the same time.

Start thrown 0.1 V by the monitor's followers
---------------------------------------------

With the monitor's 128-fin followers on VCA and VCB, bench ``loop`` at tt started from 10.6 ps of skew instead of 50, fitted K = 0.10 and printed a ripple of 1.9 ps (``signoff sim`` at tt, ss gave 28.7 ps and K = 0.12). The loop run started by ``uic`` from the power-up's last point with VCA and VCB set to their start values, and at the first time step both rose by 0.08 to 0.09 V. The followers' outputs were still at their levels for VC at vmid, and with ``uic`` the kit's models took their first step from other charges than the set voltages give, so the followers' large gate charge moved VC. Pulling the start values in during the power-up alone did not change it. The power-up now pulls VCA and VCB to their start values after the preset, and the loop run starts without ``uic`` from a dc point with every node held at the power-up's last levels. VC then starts within 0.1 mV of its set value, and the start skew is 52.4, 52.4 and 51.1 ps at tt, ss and ff, with K = 0.238, 0.214 and 0.293 (``signoff sim`` of bench ``loop`` on the revision that made the change).

vmid still settling through the loop run
----------------------------------------

With the pump's seven units of calibration capacitance on each control node held at vmid while ``cal`` is low, bench ``loop`` (``signoff sim signoff/abaskew.toml loop --corner tt -j 1`` on revision 0eb4551, schematic) missed two rows. The power-up preset VC for 6 ns and ended at 8.3 ns with vmid at 0.253 V against 0.403 V from the path fit, and vmid then rose through the whole loop run, to 0.386 V at 19 ns. The settled ripple was 0.82 ps against 0.5 ps, the skew deviation after the supply step 12.2 ps against 12 ps, and the common mode 12.1 mV above vmid before the step and 13.8 mV below it at the end. The loop gain was 0.247 and the model's 0.269 (8.9 %).

The logic holds ``preset`` for 16 cycles of its bias state and 3 of its start state, 38 ns, before the band search. A power-up that preset VC for 38 ns and ended at 40.3 ns met every row of the bench at tt (vmid 0.397 V at the start of the loop run, loop gain 0.273 against the model's 0.269) but took 632 s on one core against 393 s. A second mend started the pump's idle calibration units at vmid by initial condition and kept the 8.3 ns power-up. The units held, but the replica bias still pulled vmid down while it started, and the pump's long bias devices had not settled, so the loop began 25 mV below vmid and the pump's sinks fell short of their current. VCA did not follow the UP pulses, the common mode rose to 73 mV, and the loop gain read 0.453 against the model's 0.293 (``signoff sim`` at tt on the merged revision with the resized pump, schematic).

The deck now runs in four parts, each from the last point of the one before. The supplies ramp over 1 ns at 2 ps steps with the clock held, the bias settles for 80 ns at 20 ps steps, the clocked power-up runs its 8.3 ns at 2 ps, and then the loop runs. A ramp at 20 ps steps stalled at the clock input. Under the macro's own loads vmid settles with a time constant of about 11 ns at tt and is within 0.2 mV of its final value after 80 ns. With this sequence bench ``loop`` at tt met every row, with vmid 0.4031 V at the end of the bias part, a common mode of 5.9 mV at lock, a loop gain of 0.293 against the model's 0.293, and a supply step of 11.2 ps (``signoff sim signoff/abaskew.toml loop --corner tt -j 1``, schematic). The ramp and the bias parts took 5 and 33 s of the bench's 840 s, which ran beside two other benches.

To bring the whole run inside its 170 core-minutes the bias part now takes steps of up to 100 ps (its last point agreed with that of 20 ps steps within 25 uV on every node at tt, in 11 s against 57 s), and the clocked power-up, whose 6 ns of preset were there for the bias's decoupling, presets VC for 2 ns and ends at 4.3 ns (16 cycles). With both, bench ``loop`` at tt moved every skew by 0.001 ps or less and K by 0.00002, and at ss and ff by 0.004 ps or less and 0.00005 (``signoff sim`` of bench ``loop`` at each corner against the same bench with the 8.3 ns power-up, schematic). The path fit for the start point runs at the fits' 2 ps largest step, which moved the fitted delays by 0.12 ps or less at tt.

Supply step at tt on the bands that the calibration returns to
---------------------------------------------------------------

In the whole ``.ci/run`` on revisions a99344c and 62e651f the supply step at tt moved the skew by 12.0036 ps against the 12 ps limit, where the run on revision b3c3b4d gave 11.5 ps. The loop at tt now starts from bands 6 and 3, where the band search ends for D = 3. The earlier calibration stepped its excursions without retracing them and came back to D = 3 on bands 5 and 2, so the loop then ran on those. With the calibration's bands now fixed by D's offset from the bands it started from, it returns to bands 6 and 3 (``doc/failures/logic.rst``), on which line B and tree B together follow tile B's supply more. The cause is the line's supply sensitivity, which adds to the tree's instead of cancelling it (R13, R29), and the fix is the line's supply term, which is not built. Row ``supply_step`` stays on the list in ``signoff/pending`` with its figures at every corner.
