# Talrin

Talrin is a trimmed 400 MHz current-starved ring VCO hard macro on IHP SG13G2. It is the oscillator of each accelerator tile's clock multiplier. A bench reference current sets the centre frequency through a 6-bit PMOS trim DAC, and a thick-oxide input stage adds the tuning current from the loop filter's control voltage. Only that input device is `sg13_hv_nmos`, so the loop filter sees no gate tunnelling current, and every other device is `sg13_lv_nmos` or `sg13_lv_pmos`.

```
                 vdd
                  |
  iref (sink) <- [reference diode, 37 units] ==> [DAC: base 43 units + bits 1..32 units] ---+
                                                                                           |
  vctrl -> [HV NMOS + rsil + triode NMOS] -> [PMOS mirror 1:2] ----------------------------+--> isum
                                                                                           |
                                       [headroom sink: vdd - Vtn - |Vtp| over rppd] <------+
                                                                                           |
                           [NMOS master] -> vbn --+--> [13 starved stages] -> [buffer] -> clk_out -> sg13g2_dfrbp_1
                           [PMOS branch] -> vbp --+
  trim5..trim0 -> DAC switches
```

The summed current `isum` sets `vbn` through the NMOS master diode, and a copy of it sets `vbp` through a PMOS diode. Both bias lines gate the two starving devices of every ring stage, and every ratio between a master and its starving devices is a count of one 2/0.5 um finger, three to one. A sink takes a current out of `isum` that follows the stage's own headroom (vdd less one NMOS and one PMOS threshold), so it takes the least at ss_1p08V_0C, where the ring is slowest per microamp. Its resistor, about 145 kOhm, sets how much it grows with supply against how much it separates the corners. The input stage is degenerated mostly by a triode LV NMOS, whose resistance falls at the slow, cold corner, so the tuning gain rises where the ring gains least. The buffer restores full swing and drives the clock pin of the kit's `sg13g2_dfrbp_1`, wired as a divide-by-two flop.

The core (input stage, DAC, bias, sink and ring) is drawn by `layout/talrin_core.py` and is DRC and LVS clean. The buffer stays a schematic.

Beside the macro you get its production trim procedure and the logic that it reads. `rtl/` holds the divide-by-two flop and the frequency counter in SystemVerilog, which count the divided clock over 16 periods of the 25 MHz reference, so that 400 MHz reads 128. `talrin/trim.py` binary-searches the trim code through any counter readout, and `talrin/model.py` gives the frequency against code and control voltage at each corner from the blocks' DC currents and a ring curve fitted to the extracted core. `doc/datasheet.rst` is the user guide.

![Drawn core](doc/talrin_core_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `vctrl` | input | control voltage, 0.80 to 0.90 V, centre 0.85 V |
| `iref` | input | reference diode; the bench sinks 8 uA from it |
| `trim5` .. `trim0` | input | trim code, `trim5` most significant; a 1 turns the bit's current on |
| `clk_out` | output | oscillator output, full swing |

## Results

Every figure in this section is from one CI run: `.ci/run` in a fresh clone of commit 4ba25a5 with an empty HOME, on 2026-12-25 and 26 (54.1 minutes). That run stopped at its last step, the run table, which did not yet know the logic and flow benches that run no ngspice. Both `signoff run` verdicts came before it (talrin `SIGNOFF OPEN` with only the mirror row failing, talrin_core `SIGNOFF PASS`). A second `.ci/run`, in a fresh clone of commit c1d811d with an empty HOME, ran to the end with exit 0 in 54.3 minutes, with the same two verdicts and a `spec/values.csv` identical to the first run's (17,695 ngspice seconds, the longest process 618 s). The macro's benches simulated the drawn core after extraction (Magic, C only) with the schematic buffer and flop. The `trim` bench also ran the schematics of the input stage, DAC, sink and bias at DC for the model, and the `mirror` bench runs the bias and stage schematics. `spec/values.csv` of that run labels every value "schematic", which is the tool's label for this configuration. Each cell gives the value and, in parentheses, its margin to the nearer limit (negative where the limit is missed). A missed row stands in `signoff/pending`.

| Row | Limit | tt_1p20V_27C | ss_1p08V_0C | ss_1p32V_0C | ff_1p08V_100C |
|---|---|---|---|---|---|
| function_tt: tuning over 0.80 to 0.90 V at code 32 (MHz) | 35 to 100 | 70.6 (29.4) |  |  |  |
| function: swing at the flop's clock pin, code 32 (%) | at least 90 | 104.4 (14.4) | 109.7 (19.7) | 104.4 (14.4) | 103.5 (13.5) |
| code picked by the procedure on the model | | 8 | 41 | 18 | 9 |
| trim_model: model at the picked code off 400 MHz (%) | at most 2 | 0.35 (1.65) | 0.04 (1.96) | 0.41 (1.59) | 0.72 (1.28) |
| trim_freq: extracted core at the picked code off 400 MHz (%) | at most 4 | 0.21 (3.79) | 0.07 (3.93) | 0.30 (3.70) | 0.57 (3.43) |
| model_agree: model against the extracted core at the picked code (%) | at most 2 | 0.14 (1.86) | 0.11 (1.90) | 0.11 (1.89) | 0.15 (1.85) |
| range_low: code 0 (MHz) | at most 360 | 356.8 (3.2) | 289.4 (70.6) | 309.2 (50.8) | 333.8 (26.2) |
| range_high: code 63 (MHz) | at least 440 | 606.7 (166.7) | 441.7 (1.7) | 562.3 (122.3) | 641.3 (201.3) |
| monotonic: least step (MHz) | at least 0 | 2.83 (2.83) | 1.65 (1.65) | 3.03 (3.03) | 2.98 (2.98) |
| step: largest step (MHz) | at most 8 | 5.59 (2.41) | 3.33 (4.67) | 5.62 (2.38) | 7.86 (0.14) |
| kvco_low (MHz/V) | 350 to 1000 | 990.5 (9.5) | 396.6 (46.6) | 952.5 (47.5) | 917.9 (82.1) |
| kvco_high (MHz/V) | 350 to 1000 | 876.7 (123.3) | 360.0 (10.0) | 864.8 (135.2) | 801.9 (198.1) |
| kvco_monotonic: least 10 mV step (MHz) | at least 0 | 8.38 (8.38) | 3.45 (3.45) | 8.34 (8.34) | 7.45 (7.45) |
| ctrl_leak at 0.90 V, 100 C, 1.32 V (pA) | at most 100 | 8.90e-6 (100) | 8.85e-6 (100) | 8.85e-6 (100) | 8.90e-6 (100) |
| pushing: code 32, 1.08 to 1.32 V (%) | at most 25 | 10.6 (14.4) | 18.1 (6.9) | 18.1 (6.9) | 18.3 (6.7) |
| count_window: counter against the transistors, code 32 (counts) | at most 1 | 0.22 (0.78) | 0.43 (0.57) | 0.21 (0.79) | 0.67 (0.33) |
| power at the picked code (uW) | at most 180 | 154.1 (25.9) |  |  |  |
| power_stretch (uW) | at most 120, stretch | 154.1 (-34.1), not met |  |  |  |
| phase_noise: estimate at 1 MHz (dBc/Hz) | -110 to -85, stretch | -77.9 (-7.1), not met |  |  |  |
| sigma: frequency sigma over mean, code 32, 30 seeds | at most 0.03 | 0.0266 (0.0034) | | | |
| carry_monotonic: least carry step, 30 seeds (MHz) | at least 0 | 2.49 (2.49) | | | |
| carry_step: largest carry step, 30 seeds (MHz) | at most 8 | 6.12 (1.88) | | | |
| ceiling: extracted ring, bias lines at the rails (MHz) | at least 700 | 1135.2 (435.2) | 711.4 (11.4) | 1159.4 (459.4) | 1116.8 (416.8) |
| mirror: starving current against 3 isum, 2.5 to 20 uA (%) | at most 10 | 58.7 (-48.7), missed | 28.1 (-18.1), missed | 55.1 (-45.1), missed | 68.9 (-58.9), missed |

The logic rows ran once. The Icarus testbench found no failure and no unknown output after reset (logic_bench and logic_reset, 0 against at most 0). The counter logic went through the stock OpenROAD flow to a routed design with no routing violation, timed with the divider's clock at 1.0 ns, the counter's at 2.0 ns and a 5 % derate early and late. Its setup slack was 0.182 ns at the slow corner and 0.659 ns at the fast one, and its hold slack 0.275 and 0.116 ns. The three planted faults were caught in the same run. The thin-oxide input (`tests/faults/lv_input.patch`) failed ctrl_leak, the window of 17 reference periods (`tests/faults/window_17.patch`) failed logic_bench, and bit 3 of the DAC drawn with 4 of its 8 units (`tests/faults/dac_bit3_4.patch`) failed model_agree.

The ctrl_leak bench runs every process corner at 100 C and 1.32 V. The HV model carries no gate current, so the control-pin figure is the simulator's floor. The margins are small at four binding ends: code 0 at tt_1p20V_27C (3.2 MHz), code 63 at ss_1p08V_0C (1.7 MHz), the step at ff_1p08V_100C (0.14 MHz) and the lower-half gain at tt_1p20V_27C (9.5 MHz/V). The step at ff_1p08V_100C also moves by about 1 MHz with the length of the code window, because the lowest codes there are still settling at its end (design notes, design failures). The specification states the mismatch spread on the schematic, and there 30 fixed seeds read 2.89 to 2.91 %, under its 3 %, with a margin inside the estimate's own spread (mismatch table below); the row stays open in `signoff/pending`. The phase-noise figure is an estimate from `.noise` of the bias blocks and the ring's thermal bound, and the headroom sink's diode carries the largest share of it. The trim bench also prints the drift of the trimmed part from 0 to 100 C at each corner's process and supply: -0.598 MHz/K at tt_1p20V_27C (410.9 to 351.1 MHz at code 8), 0.016 MHz/K at ss_1p08V_0C, -0.295 MHz/K at ss_1p32V_0C and -0.807 MHz/K at ff_1p08V_100C. `doc/datasheet.rst` is the user guide, `doc/design_notes.rst` gives the sizing runs, the attempts at each open row and every design failure, and `doc/design_review.rst` the review cases and what covers them.

The `osc` bench starts from the DC operating point with one ring node kicked; its frequency settles to within 0.2 % in about 16 to 22 ns. The start-up from a supply ramp is the `core` deck's (below).

![Frequency against control voltage at the picked code](doc/frequency_vs_control.png)

![Frequency against code](doc/frequency_vs_code.png)

### The drawn core

`layout/talrin_core.py` draws the input stage with its DAC, the bias, the headroom sink and the ring from the schematic netlists, in 23 rows, 77.35 by 189.10 um (14,627 um2). The CI run's `signoff/talrin_core.toml` found no DRC error, matched it by LVS, and extracted 586 devices and resistors with 1,174 fF of wiring. Its row `function_core` (the extracted core from a supply ramp, driving the schematic buffer and the flop) reads a swing of 105.6 % at its lowest corner, against at least 90 %, and its planted fault (the thin-oxide input) was caught by LVS. `make rules` found every N+ area within 16.97 um of a substrate tie (LU.b, 20 um) and no wide-metal spacing violation, in the same run. The DAC units lie in a grid about a common centroid with the reference diode interleaved and dummies at the ends, the mirror masters sit beside their starving devices, and the ring is folded into two rows.

![Drawn core](doc/talrin_core_layout.png)

### Mismatch by device group

`python3 -m talrin.mismatch` ran 30 seeds of the kit's mismatch on one device group at a time, on the schematics of the cells as committed in 6a7c14a at tt_1p20V_27C, code 32 and 0.85 V, on 2026-12-26 (4 threads, 827 s of wall time, beside other runs). Budget is the design's allocation, and estimate the script's figure from the kit's coefficients; the `nmos` estimate uses the master's measured gm/Id of 14.35 /V.

| Group | Devices | Samples | Mean (MHz) | sigma/mean (%) | 90 % interval (%) | Share of variance (%) | Budget (%) | Estimate (%) |
| dac | reference diode, DAC units and switches | 30 | 498.81 | 0.26 | 0.22 to 0.34 | 0.7 | 0.8 |  |
| input | HV input, rsil, triode NMOS, PMOS mirror | 30 | 498.69 | 0.73 | 0.60 to 0.93 | 5.3 | 0.8 |  |
| nmos | NMOS master against starving NMOS | 30 | 499.91 | 2.56 | 2.11 to 3.28 | 65.4 | 1.5 | 2.27 |
| pmos | NMOS copy and PMOS diode against starving PMOS | 30 | 498.74 | 0.54 | 0.45 to 0.70 | 2.9 | 1.0 | 0.49 |
| ring | ring switching pairs and buffer | 30 | 498.59 | 0.55 | 0.45 to 0.70 | 3.0 | 0.8 |  |
| track | tracking sink | 30 | 498.12 | 1.51 | 1.25 to 1.93 | 22.8 |  |  |
| flop | divide-by-two flop | 30 | 498.80 | 0.00 | 0.00 to 0.00 | 0.0 |  |  |
| all | every device | 30 | 496.35 | 2.89 | 2.39 to 3.70 |  | 2.2 |  |
| root sum of squares | groups above | | | 3.17 | | | | |

With every device's mismatch on, the schematics spread 2.89 %, under the specification's 3 % for the schematic, and the `osc` bench itself, run on the schematic with the same 30 seeds (`signoff sim ... osc --schematic --samples 30` on a scratch copy whose deck names the schematic's ring node and caps the step at 10 ps), read 2.905 %. The extracted core reads 2.66 % (`sigma` row above). The margin is small against the estimate's own spread: the groups' root sum of squares is 3.17 %, the 90 % interval of the all-device run is 2.39 to 3.70 %, and the previous cells read 3.21 % with the same seed numbers. Removing two base units shifted every later device's draw, so the two figures are two draws of one estimate. The NMOS master carries two thirds of the variance and the headroom sink a fifth (design notes, mismatch), and the row stays open in `signoff/pending`.

### Crossings

`make crossings` ran the `dc`, `mirror`, `ceiling` and `tune` benches at ff, 1.32 V (0 and 100 C), at ss, 1.08 V and 100 C, and at the resistor and capacitor corners crossed with the transistor corners, on 2026-12-25 on the committed cells. Its table is in the design notes. At ss, 1.08 V and 100 C the extracted ring's ceiling is 699.6 MHz, under 700, and the input stage's gain falls to 23.8 uA/V. At ff and 1.32 V code 32 runs at 589.7 MHz (0 C) and 430.0 MHz (100 C) with over 1000 MHz/V of gain there (rerun of 2026-12-26 on the present cells). Both stand in `signoff/pending`.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, KLayout's Python module in `$PYTHON_EXE`, Magic and Netgen, Icarus Verilog 13 built with its `libvvp` (for `d_cosim`), Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 and the `signoff` command, the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

```
make sim          # whole circuit at tt_1p20V_27C: frequency, swing, gain and power
make test         # pytest, the core's own layout rules, signoff run on every configuration, the run table and the open items
make layout       # draw the core: build/gds/talrin_core.gds and doc/talrin_core_layout.png
make rules        # the kit's latch-up tie distance and wide-metal spacing on the drawn core
make characterise # dc, mirror, ceiling, ring and spread at every corner, with their run times
make crossings    # the shortest bench of each block at the supply, temperature and passive crossings
make logic        # the counter's self-checking testbench and reset test in Icarus
make flow         # the counter logic through the stock OpenROAD flow, timed at the slow and fast corners
make plots        # the datasheet's plots from the last sign-off run (RUN_NAME=... names the run)
make dac          # type out cells/talrin_dac.spice again from cells/gen_dac.py
```

`make test` is what CI runs (`.ci/run`). The targets that simulate install the Python packages in `requirements.txt` first, and `make signoff` draws the core before it signs off. `python3 -m talrin.mismatch FOLDER` runs the mismatch of one device group at a time (about 15 minutes on four threads).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block, `talrin_rules.spice` with the junction estimates, and the DAC's generator with its output |
| `benches/` | ngspice decks, the shared bench fixture, the counter's Icarus testbench and its top for `d_cosim` |
| `rtl/` | the divide-by-two flop and the frequency counter in SystemVerilog |
| `flow/` | the OpenROAD flow script, its configuration and constraints for the counter logic |
| `layout/` | the core's drawing script and the script that measures the kit's latch-up and wide-metal rules |
| `talrin/` | waveform measurements, the decks' post-processor, the frequency model with its phase-noise estimate, the trim procedure and the model's counter, the command benches (trim, codes, ceiling, count, logic, flow), the mismatch and crossings runs and the run-time table |
| `signoff/` | the locked limits, the configurations, the crossings configuration and the open items |
| `tests/` | pytest tests, their cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design notes, design review, the plot script and its plots, and the layout picture |

## Run table

ngspice analysis seconds on one thread, from the CI run above (`make runtime`). The machine ran eight simulations at a time. The 64 codes run as four ngspice processes of 16 codes each, and the longest single process was the count window at ff_1p08V_100C, 590 s, under the 15 minutes that one process may take. The `logic` and `flow` benches run no ngspice: the flow took about a minute on two threads. The rows of the macro took 2,241 s of wall time in `signoff run` and its three faults another 855 s, most of it the trim bench rerun at four corners on the core drawn with the faulty DAC bit. The whole CI run took 54.1 minutes, over its 30-minute aim (`signoff/pending`).

| Bench | tt_1p20V_27C | ss_1p08V_0C | ss_1p32V_0C | ff_1p08V_100C |
|---|---|---|---|---|
| `osc` | 66 | 64 | 65 | 67 |
| `osc`, 30 mismatch samples | 1936 | | | |
| `tune` | 104 | | | |
| `codes`, four processes | 1415 | 1347 | 1369 | 1421 |
| `carries`, 30 mismatch samples | 4810 | | | |
| `count` | 580 | 555 | 581 | 590 |
| `supply` | 97 | 99 | 96 | 103 |
| `leak` (at 100 C and 1.32 V) | 1 | 1 | 1 | 1 |
| `trim` | 403 | 383 | 382 | 385 |
| `ceiling` | 53 | 54 | 58 | 53 |
| `mirror` | under 1 | under 1 | under 1 | under 1 |

The total is 17,138 s, against 14,861 s in the CI run of commit 4562718, before the count window, the model and the logic were added.
