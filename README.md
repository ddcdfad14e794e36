# Talrin

Talrin is a trimmed 400 MHz current-starved ring VCO hard macro on IHP SG13G2. It is the oscillator of each accelerator tile's clock multiplier. A bench reference current sets the centre frequency through a 6-bit PMOS trim DAC, and a thick-oxide input stage adds the tuning current from the loop filter's control voltage. Only that input device is `sg13_hv_nmos`, so the loop filter sees no gate tunnelling current, and every other device is `sg13_lv_nmos` or `sg13_lv_pmos`.

```
                 vdd
                  |
  iref (sink) <- [reference diode, 80 units] ==> [DAC: base 16 units + bits 1..32 units] ---+
                                                                                           |
  vctrl -> [HV NMOS + 40 kOhm rppd] -> [PMOS mirror] -------------------------------------+--> isum
                                                                                              |
                           [NMOS master] -> vbn --+--> [13 starved stages] -> [buffer] -> clk_out -> sg13g2_dfrbp_1
                           [PMOS branch] -> vbp --+
  trim5..trim0 -> DAC switches
```

The summed current `isum` sets `vbn` through the NMOS master diode, and a copy of it sets `vbp` through a PMOS diode. Both bias lines gate the two starving devices of every ring stage. The buffer restores full swing and drives the clock pin of the kit's `sg13g2_dfrbp_1`, wired as a divide-by-two flop.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `vctrl` | input | control voltage, 0.80 to 0.90 V, centre 0.85 V |
| `iref` | input | reference diode; the bench sinks 8 uA from it |
| `trim5` .. `trim0` | input | trim code, `trim5` most significant; a 1 turns the bit's current on |
| `clk_out` | output | oscillator output, full swing |

## Results

Every figure below is from the schematic with junction areas and estimated wire loads, simulated with `signoff sim signoff/talrin.toml BENCH --corner CORNER` on 2026-12-25 on the netlists as committed. The core is not drawn yet, so the rows that the specification states extracted are judged on the schematic too. Mismatch figures are 30 fixed-seed samples at tt_1p20V_27C. A cell marked "missed" fails its limit and stands in `signoff/pending`.

| Row | Limit | tt_1p20V_27C | ss_1p08V_0C | ss_1p32V_0C | ff_1p08V_100C |
|---|---|---|---|---|---|
| function_tt: tuning from 0.80 to 0.90 V, code 32 (MHz) | 35 to 100 | 53.3 | 39.3 (not judged) | 48.9 (not judged) | 34.7 (not judged) |
| function: swing at the flop's clock pin (% of supply) | at least 90 | 104.2 | 108.1 | 103.6 | 104.2 |
| frequency at code 32 and 0.85 V (MHz) | | 400.4 | 227.0 | 285.6 | 560.9 |
| range_low: code 0 (MHz) | at most 360 | 283.4 | 135.0 | 171.9 | 479.3, missed |
| range_high: code 63 (MHz) | at least 440 | 488.8 | 301.8, missed | 382.8, missed | 607.7 |
| monotonic: least step (MHz) | at least 0 | 2.46 | 2.08 | 2.94 | 1.30 |
| step: largest step (MHz) | at most 8 | 4.03 | 3.01 | 3.76 | 3.09 |
| code picked on the transistors | | 32 | 63 | 63 | 0 |
| trim_freq: picked code off 400 MHz (%) | at most 4 | 0.00 | 24.6, missed | 4.30, missed | 19.8, missed |
| kvco_low (MHz/V) | 350 to 1000 | 543.5 | 307.7, missed | 427.2 | 596.6 |
| kvco_high (MHz/V) | 350 to 1000 | 522.4 | 292.2, missed | 426.2 | 525.6 |
| kvco_monotonic: least 10 mV step (MHz) | at least 0 | 5.12 | 2.85 | 4.23 | 4.98 |
| ctrl_leak at 0.90 V, 100 C, 1.32 V (pA) | at most 100 | 1.4e-6 | 1.4e-6 | 1.4e-6 | 1.4e-6 |
| pushing, code 32, 1.08 to 1.32 V (%) | at most 25 | 18.0 | 22.7 | 22.7 | 17.2 |
| power at the picked code (uW) | at most 180 (stretch 120) | 81.5 | | | |
| sigma: frequency sigma/mean from mismatch | at most 0.03 | 0.0112 | | | |
| carry_monotonic: least carry step, mismatch (MHz) | at least 0 | 1.67 | | | |
| carry_step: largest carry step, mismatch (MHz) | at most 8 | 5.00 | | | |

The HV model carries no gate current, so the control-pin figure is the simulator's floor. Drawn as a thin-oxide `sg13_lv_nmos`, the same input device draws 220 pA at ff_1p08V_100C (schematic, `signoff sim signoff/talrin.toml leak --corner ff_1p08V_100C` on a copy with the planted fault `tests/faults/lv_input.patch` applied, 2026-12-25). After a supply ramp, the bias lines settle to within 2 mV of their final value 39 to 69 ns after the ramp ends, over the four corners (`osc`).

The code range misses at both worst ends, because the ring is switch-limited at the slow corners and the input stage carries most current at the fast one. The frequency model, the trim procedure, the divider and counter logic with its flow, the count window and the drawn core are not built yet. `doc/design_notes.rst` gives the first sizing runs and every design failure, and `doc/design_review.rst` the review cases and what covers them.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, Python 3 and the `signoff` command, the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

```
make sim     # whole circuit at tt_1p20V_27C: frequency, swing, gain and power
make test    # pytest, signoff run on every configuration in signoff/, the run table and the pending list
```

Both install the Python packages in `requirements.txt` first. `make characterise` runs the input stage and the ring alone at every corner, and `make dac` types out `cells/talrin_dac.spice` again from `cells/gen_dac.py`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block, and `talrin_rules.spice` with the junction and wire-load estimates |
| `benches/` | ngspice decks and the shared bench fixture |
| `talrin/` | waveform measurements, the post-processor of the decks, the transistor code search and the run-time table |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest tests and the planted fault |
| `doc/` | design notes and design review |

## Run table

ngspice analysis seconds on one thread, from the same runs as the results. The `vi` and `ring` rows are from `signoff sim signoff/talrin.toml BENCH --corner CORNER` on 2026-12-25 with the step cap of design notes, "Time step at the end of a long run". `make test` prints the table again for its own run, and `make characterise` for the `vi` and `ring` runs.

| Bench | tt_1p20V_27C | ss_1p08V_0C | ss_1p32V_0C | ff_1p08V_100C |
|---|---|---|---|---|
| `osc` | 40 | 42 | 44 | 49 |
| `osc`, 30 mismatch samples | 1124 | | | |
| `tune` | 44 | 44 | 46 | 53 |
| `codes` | 1017 | 914 | 945 | 1043 |
| `carries`, 30 mismatch samples | 3953 | | | |
| `supply` | 47 | 38 | 38 | 41 |
| `leak` | under 1 | under 1 | under 1 | under 1 |
| `trim` | 249 | 234 | 201 | 228 |
| `vi` (`make characterise`) | under 1 | under 1 | under 1 | under 1 |
| `ring` (`make characterise`) | 88 | 84 | 87 | 90 |
