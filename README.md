# abaskew

abaskew is a tile-clock deskew IP for ASAP7 at 0.7 V. It is a charge-pump delay-locked loop that aligns the leaves of two tile clock trees fed from a 4 GHz core clock, using the dynamic deskewing technique of Brueske and Embabi ("A Dynamic Clock Synchronization Technique for Large Systems", IEEE Trans. CPMT Part B, 1994). A falling-edge skew sensor drives one charge pump, and the pump steers two complementary control voltages, VCA and VCB, into current-starved delay lines, so one line lengthens as the other shortens. A three-bit band code on each line sets the coarse delay.

```
            clk_in
              |
        input_buffer -------------------------------> divider (/8) --> clk_logic --> logic (rtl/)
           |       |                                                                   |   ^
      delay_line  delay_line  <-- band_a, band_b, run, trim, cal, pump_en, preset, clear -+   |
       (line A)    (line B)   <-- VCA, VCB                                                   |
           |           |                                                                     |
       tile_tree   tile_tree      (vdd_a: line A, tree A)  (vdd_b: line B, tree B)           |
           |           |                                                                     |
         leaf_a      leaf_b ----> skew_sensor --> up, dn --> charge_pump --> VCA, VCB        |
                                       |                         ^   |                       |
                                       +--> lead, outside        |   +--> vc_monitor --> vc_high, vc_low
                                                                 |
                                        replica_bias --> starving biases, pump current, vmid, VC limits
```

The analog blocks are transistor-level ngspice subcircuits. The control logic is synthesisable SystemVerilog, and a real-number SystemVerilog model of every analog block, fitted at each corner to block simulations of those subcircuits, closes the logic's loops in Icarus Verilog.

## Results

The figures below are from one whole run of `.ci/run` (`make check`, which runs `signoff run signoff/abaskew.toml`) on this revision's netlists, on the schematic and on the real-number model fitted to it. Nothing of the IP is drawn. Bench `loop` runs the model's cold start at the corner, then the whole loop on transistors (462 devices) from the band and trim codes that the logic chose there, with the control voltages set for 50 ps of skew. Bold figures miss their limit and are listed in `signoff/pending`, with every row that has no figure yet.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| band A, band B, trim chosen by the logic on the model | | 5, 2, 2 | 6, 2, 3 | 5, 3, 1 |
| lock on transistors (`lock_typical`, `lock`) | locked | locked | locked | locked |
| skew at the first compared edge (ps) | 45 to 55 | 53.1 | 53.5 | 50.7 |
| static skew, larger edge (ps) | 8 | 3.7 | 5.8 | 1.6 |
| loop gain per update after trim, transistors | 0.2 to 0.4 | 0.257 | 0.227 | 0.270 |
| loop gain after trim, model, and its error against transistors (%) | 20 | 0.264, 2.7 | 0.242, 7.0 | 0.244, 9.4 |
| loop gain at the default trim 4, model | | 0.342 | 0.272 | 0.374 |
| skew deviation after a 35 mV step on tile B (ps) | 12 | 11.5 | **17.2** | 7.2 |
| power without trees (mW) | 0.8 at tt | 0.180 | 0.165 | 0.215 |
| tree power, both trees (mW) | reported | 0.056 | 0.053 | 0.061 |
| model: loop gain after the logic's trim | 0.2 to 0.4 | 0.266 | 0.242 | 0.244 |
| model: relock after 20 us of standby with 30 C of drift (ns) | 40 | 7.26 | 7.31 | 7.49 |
| model: peak skew through the 0 to 100 C ramp (ps), band changes | 25, at least 1 | 14.1, 4 | 16.8, 3 | 13.3, 4 |
| model: assertions fired | 0 | 0 | 0 | 0 |
| wrong-sign comparisons after a clear release (bench `pfd`) | 0 | 0 | 0 | 0 |

Bench `model` meets its rows at tt, ss and ff. Two planted faults are caught: a logic slip that leaves out the blanking of R2 (bench `logic`) and a charge-pump reference diode drawn with four times its fins (row `model_loop_gain`, which falls to 0.09 to 0.10); a third, a calibration shunt of the wrong size, is caught by no row and is listed in `signoff/pending`. Bench `logic` (no corner) runs 28 cases of the logic closed around the model with no failure, flags the calibration that cannot succeed, and finds no unknown output after reset in Icarus. The whole run took 29 minutes on 8 cores. The rows of the sensor mismatch run, the delay-line bench and the logic's flow are not measured, because those benches are not written. The datasheet (`doc/datasheet.rst`) gives the block figures, the registers and the model, and `doc/design_review.rst` the reviews.

## Set-up and use

The project needs `signoff` (the project's sign-off command), ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13 (`iverilog`, `vvp`), Verilator 5, Yosys with `read_slang`, Python 3 and GNU make, all of which the `chip` machine image provides. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is on the list in `signoff/pending`.

On a fresh machine two commands do everything:

| command | what it does |
|---|---|
| `make loop` | the main job: the model's cold start and the closed loop on transistors from the codes it chose, at the typical corner (bench `loop`, about 10 minutes) |
| `make check` | the test command, the whole of what CI runs: `make test`, then `signoff run` on every configuration in `signoff/`, then the open items. It fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` (about 30 minutes on 8 cores) |

`make loop`, `make model` and every `make bench-NAME` call `signoff sim`, which prints the bench's figures and its rows and exits non-zero when a row misses or a simulation fails. Make then ends with `Error 1`, and the rows printed above it say which limit was missed. Other targets:

| command | what it does |
|---|---|
| `make test` | lints the logic with Verilator and Yosys, runs the logic's unit testbench, and runs the Python tests of the measurement code, the fits, the model and the netlists |
| `make model CORNER=ss` | bench `model` at one corner: block fits at 0, 50 and 100 C, then the model's cold start, step, standby relock and temperature ramp |
| `make logic-bench` | bench `logic`: the Icarus reset test and every case of the logic testbench closed around the model |
| `make model-cases PARAMS=FILE` | the model's four cases on one parameter file, for development |
| `make reset-test`, `make logic-unit`, `make lint` | the logic's own checks, one at a time |
| `make bench-NAME CORNER=ss` | one block bench at one corner (`buffer`, `tree`, `divider`, `monitor`, `pfd`, `pump`, `bias`, `tune`) |
| `make signoff` | every check of `signoff/abaskew.toml` at every corner, without the tests |

`.ci/run` checks that the tools are on the path and runs `make check`.

## Layout

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file, the top level `abaskew.sp`, the wire-load file |
| `rtl/` | the control logic, one module a file, top `abaskew_logic` |
| `model/` | the real-number model, one module per analog block, and its parameter reader |
| `tb/` | the logic's reset test and unit testbench, the model's testbench and the logic testbench closed around the model |
| `bench/` | block benches, `loop.py` (benches `model` and `loop`), `fits.py` (block fits of the model), `logic.py` (bench `logic`), `measure.py`, behavioural stand-ins |
| `signoff/` | `abaskew.toml`, the locked limits `abaskew.limits.toml`, the open items `pending` |
| `doc/` | datasheet, design review, design failure notes |
| `tests/` | tests of the measurement code, fits, model and netlists, their cases, the planted faults |
