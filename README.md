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

Every figure in this section is from one CI run: `.ci/run` in a fresh clone of commit 50d77d8 with an empty HOME, on 2026-12-26 (88.2 minutes, exit 0). `signoff run signoff/talrin.toml` ended `SIGNOFF OPEN` (26 of 33 rows met, every miss listed in `signoff/pending`, the three planted faults caught) and `signoff run signoff/talrin_core.toml` ended `SIGNOFF PASS`. The macro's benches simulated the drawn core after extraction (Magic, C only) with the schematic buffer and flop, at the five corners of the locked limits. The `trim`, `codes` and `supply` benches also ran the schematics of the input stage, DAC, sink and bias at DC for the model, and the `mirror` and `tuning` benches run schematics only. `spec/values.csv` of that run labels every value "schematic", which is the tool's label for this configuration. Each cell gives the value and, in parentheses, its margin to the nearer limit (negative where the limit is missed). The table was printed by `python3 doc/results.py build/signoff/talrin` from that run, except the `trim_hold` row: signoff records no value of a row that one corner leaves without a figure, so its cells are the `trim` bench's own lines in the same run.

| Row | Limit | Unit | tt_1p20V_27C | ss_1p08V_0C | ss_1p08V_100C | ff_1p08V_100C | ff_1p32V_0C |
|---|---|---|---|---|---|---|---|
| function_tt | 35 to 100 | MHz | 70.6 (29.4) |  |  |  |  |
| function | at least 90 | % | 104.4 (14.4) | 109.7 (19.7) | 106.5 (16.5) | 103.5 (13.5) | 102.9 (12.9) |
| trim_model | at most 2 | % | 0.527 (1.473) | 0.03 (1.97) | 0.356 (1.644) | 0.478 (1.522) | 0.884 (1.116) |
| trim_freq | at most 4 | % | 0.357 (3.643) | 0.068 (3.932) | 0.456 (3.544) | 0.707 (3.293) | 0.806 (3.194) |
| model_agree | at most 2 | % | 0.171 (1.829) | 0.098 (1.902) | 0.1 (1.9) | 0.228 (1.772) | 0.077 (1.923) |
| range_low | at most 360 | MHz | 355.9 (4.1) | 289.1 (70.9) | 276.7 (83.3) | 330.4 (29.6) | 338.9 (21.1) |
| range_high | at least 440 | MHz | 606.5 (166.5) | 441.7 (1.7) | 444.7 (4.7) | 641.0 (201.0) | 753.3 (313.3) |
| monotonic | at least 0 | MHz | 2.842 (2.842) | 1.644 (1.644) | 1.673 (1.673) | 3.018 (3.018) | 3.883 (3.883) |
| step | at most 8 | MHz | 5.702 (2.298) | 3.421 (4.579) | 4.062 (3.938) | 7.899 (0.101) | 9.609 (-1.609), missed |
| kvco_low | 350 to 1000 | MHz/V | 1003.1 (-3.1), missed | 396.9 (46.9) | 260.0 (-90.0), missed | 921.6 (78.4) | 2278.4 (-1278.4), missed |
| kvco_high | 350 to 1000 | MHz/V | 883.5 (116.5) | 359.9 (9.9) | 238.3 (-111.7), missed | 799.6 (200.4) | 1973.8 (-973.8), missed |
| kvco_monotonic | at least 0 | MHz | 8.443 (8.443) | 3.449 (3.449) | 2.29 (2.29) | 7.551 (7.551) | 18.4 (18.4) |
| ctrl_leak | at most 100 | pA | 8.9e-06 (100.0) | 8.85e-06 (100.0) | 8.85e-06 (100.0) | 8.9e-06 (100.0) | 8.9e-06 (100.0) |
| pushing | at most 25 | % | 17.8 (7.2) | 23.6 (1.4) | 21.2 (3.8) | 83.3 (-58.3), missed | 23.0 (2.0) |
| power | at most 180 | uW | 154.0 (26.0) |  |  |  |  |
| power_stretch | at most 120 | uW | 154.0 (-34.0), missed |  |  |  |  |
| sigma | at most 0.03 |  | 0.02664 (0.00336) |  |  |  |  |
| phase_noise | -110 to -85 | dBc/Hz | -77.9 (-7.1), missed |  |  |  |  |
| count_window | at most 1 | count | 0.222 (0.778) | 0.434 (0.566) | 0.404 (0.596) | 0.665 (0.335) | 0.221 (0.779) |
| logic_bench | at most 0 |  | 0 (0) |  |  |  |  |
| logic_reset | at most 0 |  | 0 (0) |  |  |  |  |
| flow_vco_period | at most 1 | ns | 1 (0) |  |  |  |  |
| flow_div_period | at most 2 | ns | 2 (0) |  |  |  |  |
| flow_derate | at least 5 | % | 5 (0) |  |  |  |  |
| flow_setup_slow | at least 0 | ns | 0.1819 (0.1819) |  |  |  |  |
| flow_setup_fast | at least 0 | ns | 0.6589 (0.6589) |  |  |  |  |
| flow_hold_slow | at least 0 | ns | 0.2745 (0.2745) |  |  |  |  |
| flow_hold_fast | at least 0 | ns | 0.1157 (0.1157) |  |  |  |  |
| flow_routed | at most 0 |  | 0 (0) |  |  |  |  |
| mirror | at most 10 | % | 58.7 (-48.7), missed | 28.1 (-18.1), missed | 43.6 (-33.6), missed | 68.9 (-58.9), missed | 81.5 (-71.5), missed |
| ceiling | at least 700 | MHz | 1135.2 (435.2) | 711.4 (11.4) | 699.6 (-0.36), missed | 1116.8 (416.8) | 1695.3 (995.3) |
| carry_monotonic | at least 0 | MHz | 2.488 (2.488), worst of 30 seeds |  |  |  |  |
| carry_step | at most 8 | MHz | 6.115 (1.885), worst of 30 seeds |  |  |  |  |
| tuning_bw | at least 20 | MHz | 43.9 (23.9) | 51.6 (31.6) | 44.9 (24.9) | 39.5 (19.5) | 41.8 (21.8) |
| trim_hold | at least 0 | mV | -12.5 (-12.5), missed | 42.7 (42.7) | 42.7 (42.7) | no figure, missed | -58.9 (-58.9), missed |

Every transistor frequency of the `trim`, `codes` and `supply` benches comes from a settled window, the last two windows of eight periods of a run that agree within 0.2 %. The `codes` rows take the worse of the model's 64-code record and the transistors at codes 0 to 3, the four major carries and 60 to 63. The `supply` row takes the worst of code 0, the code that the procedure picks on the model, and code 63.

The present bias still subtracts a headroom-tracking current from `isum`, and at the two new corners that shows. At ss_1p08V_100C the ring's ceiling is 0.36 MHz short and the gain at the picked code falls to 260 and 238 MHz/V. At ff_1p32V_0C the gain rises to 2278 and 1974 MHz/V and the step from code 0 to 1 to 9.61 MHz. At ff_1p08V_100C code 0 pushes 83.3 % and the picked code 54.7 %, and a part trimmed at 27 C cannot be trimmed there at all, while at tt and ff at 1.32 V it needs 0.913 and 0.959 V for 400 MHz at 100 C. With settled windows the lower-half gain at tt reads 1003.1 MHz/V, over its 1000. The design notes give the ring alone at the five corners, the gain product (6.29 against the 2.34 of the plan), the drift terms of each block, and a first cut on the schematic of the proportional divider that replaces the sink, which holds the frequency per summed microamp within 1.13 times and the pushing at fixed current within -14.3 to +5.5 % over the five corners. That redesign is not yet built into the core.

The logic rows ran once. The Icarus testbench found no failure and no unknown output after reset. The counter logic went through the stock OpenROAD flow to a routed design with no routing violation, timed with the divider's clock at 1.0 ns, the counter's at 2.0 ns and a 5 % derate early and late. The three planted faults were caught: the thin-oxide input (`tests/faults/lv_input.patch`) failed ctrl_leak, the window of 17 reference periods (`tests/faults/window_17.patch`) failed logic_bench, and bit 3 of the DAC drawn with 4 of its 8 units (`tests/faults/dac_bit3_4.patch`) failed monotonic at the carry from code 7 to 8.

The ctrl_leak bench runs every process corner at 100 C and 1.32 V. The HV model carries no gate current, so the control-pin figure is the simulator's floor. The specification states the mismatch spread on the schematic, where 30 fixed seeds read 2.89 to 2.91 %, under its 3 %, with a margin inside the estimate's own spread (mismatch table below), and the row stays open in `signoff/pending`. The phase-noise figure is an estimate from `.noise` of the bias blocks and the ring's thermal bound. `doc/datasheet.rst` is the user guide, `doc/design_notes.rst` gives the sizing runs, the attempts at each open row and every design failure, and `doc/design_review.rst` the review cases and what covers them.

The `osc` bench starts from the DC operating point with one ring node kicked. The start-up from a supply ramp is the `core` deck's (below).

![Frequency against control voltage at the picked code](doc/frequency_vs_control.png)

![Frequency against code](doc/frequency_vs_code.png)

### The drawn core

`layout/talrin_core.py` draws the input stage with its DAC, the bias, the headroom sink and the ring from the schematic netlists, in 23 rows, 77.35 by 189.10 um (14,627 um2). In the CI run above `signoff/talrin_core.toml` found no DRC error and matched it by LVS. Its row `function_core` (the extracted core from a supply ramp, driving the schematic buffer and the flop) reads a swing of 105.6 to 109.8 % over the five corners, against at least 90 %, and its planted fault (the thin-oxide input) was caught by LVS. The extraction held 586 devices and resistors with 1,174 fF of wiring in the CI run of commit 4ba25a5, and the drawing has not changed since. `make rules` found every N+ area within 16.97 um of a substrate tie (LU.b, 20 um) and no wide-metal spacing violation, in the same run. The DAC units lie in a grid about a common centroid with the reference diode interleaved and dummies at the ends, the mirror masters sit beside their starving devices, and the ring is folded into two rows.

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

ss at 1.08 V and 100 C and ff at 1.32 V and 0 C, where the earlier crossings found the ceiling 0.4 MHz short and the gain over 1000 MHz/V, are now corners, and the CI run above judges every row there. `make crossings` now runs ff at 1.32 V and 100 C, ss at 1.32 V and 0 C, and the passive corners crossed with the five corners, with the `codes` and `trim` benches added to the shortest bench of each block. Its run of 2026-12-26 finished six of its eight crossings: ss at 1.32 V and 0 C holds, while the passive corners crossed with the process move code 0 past 360 MHz (wcs at tt and ff), code 63 under 440 MHz (bcs at both ss corners), the gain past its limits (bcs at tt and at ss, 100 C) and the lock point after a 27 C trim out of the window (both tt passive corners). The design notes give its table and the earlier crossings', and `signoff/pending` lists what misses.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, KLayout's Python module in `$PYTHON_EXE`, Magic and Netgen, Icarus Verilog 13 built with its `libvvp` (for `d_cosim`), Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 and the `signoff` command, the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

```
make sim          # whole circuit at tt_1p20V_27C: frequency, swing, gain and power
make test         # pytest, the core's own layout rules, signoff run on every configuration, the run table and the open items
make layout       # draw the core: build/gds/talrin_core.gds and doc/talrin_core_layout.png
make rules        # the kit's latch-up tie distance and wide-metal spacing on the drawn core
make characterise # dc, mirror, ceiling, ring and spread at every corner, with their run times
make budget       # gain at 400 MHz and drift after trim at every corner, from the dc and spread benches
make crossings    # the shortest bench of each block, the code ends and the trim search at the supply, temperature and passive crossings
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
| `talrin/` | waveform measurements, the decks' post-processor, the frequency model with its phase-noise estimate, the trim procedure and the model's counter, the command benches (trim, codes, supply, ceiling, count, logic, flow), the mismatch, budget and crossings runs and the run-time table |
| `signoff/` | the locked limits, the configurations, the crossings configuration and the open items |
| `tests/` | pytest tests, their cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design notes, design review, the plot script and its plots, and the layout picture |

## Run table

ngspice analysis seconds on one thread, from the CI run above (`make runtime`). The machine ran eight simulations at a time. Each code of the `codes` and `supply` benches and each point of the `trim` bench is its own ngspice process, and the longest single process was the count window at ff_1p32V_0C, 701 s, under the 15 minutes that one process may take. The `logic` and `flow` benches run no ngspice. The rows of the macro took 3,149 s of wall time in `signoff run` and its three faults another 1,994 s, most of it the `codes` bench rerun at five corners on the core drawn with the faulty DAC bit. The whole CI run took 88.2 minutes, over its 30-minute aim (`signoff/pending`).

| Bench | tt_1p20V_27C | ss_1p08V_0C | ss_1p08V_100C | ff_1p08V_100C | ff_1p32V_0C |
|---|---|---|---|---|---|
| `osc` | 72 | 68 | 68 | 71 | 74 |
| `osc`, 30 mismatch samples | 2168 |  |  |  |  |
| `tune` | 116 |  |  |  |  |
| `codes` | 587 | 675 | 647 | 724 | 739 |
| `carries`, 30 mismatch samples | 4887 |  |  |  |  |
| `count` | 635 | 616 | 596 | 641 | 701 |
| `supply` | 560 | 491 | 618 | 826 | 578 |
| `leak` (at 100 C and 1.32 V) | 1 | 1 | 1 | 1 | 1 |
| `trim` | 924 | 1029 | 960 | 1194 | 2019 |
| `ceiling` | 67 | 53 | 51 | 53 | 59 |
| `mirror` | under 1 | under 1 | under 1 | under 1 | under 1 |
| `tuning` | under 1 | under 1 | under 1 | under 1 | under 1 |

The total is 23,570 s, against 17,138 s at four corners in the CI run of commit 4ba25a5. The code record from the model cut the `codes` bench from about 1,390 to about 670 s a corner, and the `supply` bench at three codes and the `trim` bench with settled points and the drift after trim added about 2,600 and 4,200 s over the five corners, counting the earlier benches at five corners. The mismatch samples of `carries` (4,887 s) and `osc` (2,168 s) and the count windows (3,189 s) are the largest items left.
