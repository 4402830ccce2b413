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

The figures below are from the whole `.ci/run` on revision b3c3b4d, on the schematic and on the real-number model fitted to it. Nothing of the IP is drawn. Bench `loop` runs the model's cold start at the corner, then the whole loop on transistors (636 devices with both trees) from the band and trim codes that the logic chose there, with the control voltages set for 50 ps of skew. Bold figures miss their limit and are listed in `signoff/pending`, with every row that has no figure yet. The datasheet gives every row, the block rows among them.

<!-- begin generated table results (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand) -->

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| band A, band B, trim and balance chosen by the logic on the model |  | 5, 2, 4, 5 | 6, 2, 6, -1 | 5, 3, 3, 3 |
| lock on transistors (`lock_typical`, `lock`) | locked | locked | locked | locked |
| skew at the first compared edge (ps) | 45 to 55 | 52.3 | 52.3 | 51.5 |
| static skew, larger edge (ps) | 8 | 1.4 | 5.7 | 0.3 |
| loop gain per update after trim, transistors | 0.2 to 0.4 | 0.287 | 0.281 | 0.313 |
| loop gain after trim, model, and its error against transistors (%) | 20 | 0.304, 6.0 | 0.282, 0.4 | 0.281, 10.3 |
| skew deviation after a 35 mV step on tile B (ps) | 12 | 11.5 | **17.1** | 7.2 |
| settled skew ripple, peak to peak (ps) | 0.5 | 0.27 | 0.18 | 0.22 |
| common mode of VCA and VCB less vmid, settled before the step and at the end (mV) |  | -5.2, -3.9 | 9.3, 8.2 | -6.7, -5.3 |
| power without trees (mW) | 0.8 at tt | 0.243 | 0.237 | 0.289 |
| tree power, both trees (mW) | reported | 0.056 | 0.053 | 0.061 |
| correction range A to B, smaller sign (ps) | 50 | 143.5 | 119.4 | 142.2 |
| worst overlap of adjacent bands (%) | 20 | 87.1 | 86.0 | 85.5 |
| runts, missing edges, pump pulses over half a period after a wake | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| sensor and pump offset over 30 mismatch seeds, before trim (ps, bench `sensor`) | 12 | 7.0 | 8.0 | 6.8 |
| seeds where outside stays set after their own balance code, tracking and with cal (bench `sensor`) | 0 | 0, 0 | 0, 0 | 0, 0 |
| smallest window less the residual pump offset after the balance code, \|mean\| + 3 sigma (ps) | 0 | 3.45 | 4.69 | 3.98 |
| VC monitor trip offset over the 30 seeds, worst and largest \|mean\| + 3 sigma (mV) | 20 | 12.25, 17.8 | 12.75, 18.8 | 12.25, 17.5 |
| pump common mode settled at lock, bench `pump` (mV) | -10 to 10 | -4.1 | 7.8 | -5.2 |
| model: loop gain after the logic's trim | 0.2 to 0.4 | 0.304 | 0.282 | 0.281 |
| model: relock after 20 us of standby with 30 C of drift (ns) | 40 | 7.49 | 7.28 | 7.47 |
| model: peak skew through the 0 to 100 C ramp (ps), band changes | 25, at least 1 | 11.2, 3 | 14.5, 3 | 11.1, 3 |
| model: assertions fired | 0 | 0 | 0 | 0 |
| wrong-sign comparisons after a clear release (bench `pfd`) | 0 | 0 | 0 | 0 |

<!-- end generated table results (doc/tables.py, not yet generated: figures of the whole .ci/run on revision b3c3b4d filled in by hand) -->

The supply step misses at ss, because the line's delay falls with its own supply as the tree's does. The pump has a signed balance trim on its DN branch, and calibration, which no longer waits for lock, sets it first until `lead` changes sign and then measures the trim at one eighth of the gain with seven units of capacitance added to VCA and VCB. Over the 30 mismatch seeds of bench `sensor` the offset before trim is 7.0, 8.0 and 6.8 ps at tt, ss and ff, and after each seed's own balance code `outside` clears on every seed, with cal set and without. At ff the pump's own offset at 3 sigma needs more balance codes than the code has (`signoff/pending`). The VC monitor's trip offset over the same seeds is 17.5 to 18.8 mV at 3 sigma against 20 mV. Bench `logic` (no corner) runs 39 cases of the logic closed around the model with no failure, among them eleven dies with the offsets of bench `sensor` at 3 sigma, each of which sets its balance and calibrates, and one beyond the balance range that ends in `cal_fail`. It flags the calibration that cannot succeed and finds no unknown output after reset in Icarus. The flow of the logic and the jitter estimate are not written yet. The datasheet (`doc/datasheet.rst`) gives the block figures, the registers, the model, the planted faults, the run times and the margins with doubled wire loads (`doc/wires2x.rst`) and at the crossings of the specification's ranges (`doc/crossings.rst`, both from earlier revisions), and `doc/design_review.rst` gives the reviews. The whole `.ci/run` on revision b3c3b4d on 8 cores took 33.2 minutes and ended SIGNOFF OPEN: every missed row is on the list in `signoff/pending`, and the faults check caught all four planted faults. Its benches took 151.7 core-minutes (129.3 for the rows, 22.3 for the faults) against the 170 that CI may take.

## Set-up and use

The project needs `signoff` (the project's sign-off command), ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13 (`iverilog`, `vvp`), Verilator 5, Yosys with `read_slang`, Python 3 and GNU make, all of which the `chip` machine image provides. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is on the list in `signoff/pending`.

On a fresh machine two commands do everything:

| command | what it does |
|---|---|
| `make loop` | the main job: the model's cold start and the closed loop on transistors from the codes it chose, at the typical corner (bench `loop`, about 9 minutes) |
| `make check` | the test command, the whole of what CI runs: `make test`, then `signoff run` on every configuration in `signoff/`, then the open items. It fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` (about 30 minutes on 8 cores) |

`make loop`, `make model` and every `make bench-NAME` call `signoff sim`, which prints the bench's figures and its rows and exits non-zero when a row misses or a simulation fails. Make then ends with `Error 1`, and the rows printed above it say which limit was missed. Other targets:

| command | what it does |
|---|---|
| `make test` | lints the logic with Verilator and Yosys, runs the logic's unit testbench, and runs the Python tests of the measurement code, the fits, the model and the netlists |
| `make model CORNER=ss` | bench `model` at one corner: block fits at 0, 50 and 100 C, then the model's cold start, step, standby relock and temperature ramp |
| `make logic-bench` | bench `logic`: the Icarus reset test and every case of the logic testbench closed around the model |
| `make model-cases PARAMS=FILE` | the model's four cases on one parameter file, for development |
| `make reset-test`, `make logic-unit`, `make lint` | the logic's own checks, one at a time |
| `make bench-NAME CORNER=ss` | one bench at one corner (`buffer`, `tree`, `divider`, `monitor`, `pfd`, `pump`, `bias`, `tune`, `supply`, `line`, `sensor`, `gated`) |
| `make wires2x` | every row at 1x and with doubled wire loads (`-D wires=2x`), and the margin table `doc/wires2x.rst` (`WIRES1X=report.json` takes the 1x figures from an earlier run, `JOBS=N` runs N simulations at once) |
| `make crossings` | each block's shortest bench at ss and 0 C, ff and 100 C at 0.665 V, and each process corner with the other's passive spread, and the table `doc/crossings.rst` |
| `make signoff` | every check of `signoff/abaskew.toml` at every corner, without the tests |

`.ci/run` checks that the tools are on the path and runs `make check`.

## Layout

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file, the top level `abaskew.sp`, the wire-load file |
| `rtl/` | the control logic, one module a file, top `abaskew_logic` |
| `model/` | the real-number model, one module per analog block, and its parameter reader |
| `tb/` | the logic's reset test and unit testbench, the model's testbench and the logic testbench closed around the model |
| `bench/` | block benches, `loop.py` (benches `model` and `loop`), `line.py` (bench `line`), `sensor.py` (benches `sensor` and `gated`), `fits.py` (block fits of the model), `logic.py` (bench `logic`), `measure.py`, behavioural stand-ins |
| `signoff/` | `abaskew.toml`, the locked limits `abaskew.limits.toml`, the open items `pending` |
| `doc/` | datasheet, design review, design failure notes, the generated tables of doubled wire loads and crossings with their scripts `margins.py` and `crossings.py` |
| `tests/` | tests of the measurement code, fits, model and netlists, their cases, the planted faults |
