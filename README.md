# abaskew

abaskew is a tile-clock deskew IP for ASAP7 at 0.7 V. It is a charge-pump delay-locked loop that aligns the leaves of two tile clock trees fed from a 4 GHz core clock, using the dynamic deskewing technique of Brueske and Embabi ("A Dynamic Clock Synchronization Technique for Large Systems", IEEE Trans. CPMT Part B, 1994). A falling-edge skew sensor drives one charge pump, and the pump steers two complementary control voltages, VCA and VCB, into current-starved delay lines, so one line lengthens as the other shortens. A three-bit band code on each line sets the coarse delay.

```
            clk_in
              |
        input_buffer -------------------------------> divider (/8) --> clk_logic
           |       |
      delay_line  delay_line  <-- band_a, band_b, run
       (line A)    (line B)   <-- VCA, VCB
           |           |
       tile_tree   tile_tree      (vdd_a: line A, tree A)  (vdd_b: line B, tree B)
           |           |
         leaf_a      leaf_b ----> skew_sensor --> up, dn --> charge_pump --> VCA, VCB
                                       |                         ^   |
                                       +--> lead, outside        |   +--> vc_monitor --> vc_high, vc_low
                                                                 |
                                        replica_bias --> starving biases, pump current, vmid, VC limits
```

## Results

Every figure is from the schematic: nothing of the IP is drawn, and the real-number model is not written yet. The figures are from the whole `signoff run` of this revision. Bench `loop` runs the whole loop on transistors (447 devices) from preset band and trim codes and control voltages set for about 50 ps of skew. Bold figures miss their limit and are listed in `signoff/pending`.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| lock on transistors (`lock_typical`, `lock`) | locked | locked | locked | locked |
| skew at the first compared edge (ps) | 45 to 55 | 47.6 | 48.4 | 47.7 |
| static skew, larger edge (ps) | 8 | 2.2 | 3.6 | 1.4 |
| loop gain per update, preset trim | 0.2 to 0.4 | 0.283 | **0.186** | **0.418** |
| skew deviation after a 35 mV step on tile B (ps) | 12 | **12.1** | **18.3** | 8.1 |
| power without trees (mW) | 0.8 at tt | 0.189 | 0.173 | 0.222 |
| tree power, both trees (mW) | reported | 0.056 | 0.053 | 0.061 |
| wrong-sign comparisons after a clear release (bench `pfd`) | 0 | 0 | 0 | 0 |

The rows of the sensor mismatch run, the delay-line bench, the model, the logic and its flow are not measured yet, because those parts are not written. The datasheet (`doc/datasheet.rst`) gives the block figures, and `doc/design_review.rst` the review of the plan.

## Set-up and use

The project needs `signoff` (the project's sign-off command), ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, Python 3 and GNU make. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make loop` | the closed loop on transistors at the typical corner (bench `loop`) |
| `make test` | installs the Python test requirements and runs the tests of the measurement code and netlists |
| `make bench-NAME CORNER=ss` | one block bench at one corner (`buffer`, `tree`, `divider`, `monitor`, `pfd`, `pump`, `bias`, `tune`) |
| `make signoff` | every check of `signoff/abaskew.toml` at every corner (the CI job, about 15 minutes on 8 cores) |

`.ci/run` runs `make test` and `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Layout

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file, the top level `abaskew.sp`, the wire-load file |
| `bench/` | block benches, the loop bench `loop.py` and its measurements `measure.py`, behavioural stand-ins |
| `signoff/` | `abaskew.toml`, the locked limits `abaskew.limits.toml`, the open items `pending` |
| `doc/` | datasheet, design review, design failure notes |
| `tests/` | tests of the measurement code and the netlists, and their cases |
