# Talrin

Talrin is a trimmed 400 MHz current-starved ring VCO hard macro on IHP SG13G2. It is the oscillator of each accelerator tile's clock multiplier. A bench reference current sets the centre frequency through a 6-bit PMOS trim DAC, and a thick-oxide input stage adds the tuning current from the loop filter's control voltage. Only that input device is `sg13_hv_nmos`, so the loop filter sees no gate tunnelling current, and every other device is `sg13_lv_nmos` or `sg13_lv_pmos`.

```
                 vdd
                  |
  iref (sink) <- [reference diode, 37 units] ==> [DAC: base 45 units + bits 1..32 units] ---+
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

Every figure in this section is from one CI run: `.ci/run` in a fresh clone of commit 2964b0f with an empty HOME, on 2026-12-25 (35.0 minutes). The macro's benches simulated the drawn core after extraction (Magic, C only) with the schematic buffer and flop; the run's decks hold the netlist headed "talrin_core, extracted by Magic". `spec/values.csv` of that run labels these values "schematic", which is the tool's label for this configuration. The `mirror` bench runs the bias and stage schematics. Each cell gives the value and, in parentheses, its margin to the nearer limit (negative where the limit is missed). A missed row stands in `signoff/pending`.

| Row | Limit | tt_1p20V_27C | ss_1p08V_0C | ss_1p32V_0C | ff_1p08V_100C |
|---|---|---|---|---|---|
| function_tt: tuning over 0.80 to 0.90 V at code 32 (MHz) | 35 to 100 | 68.3 (31.7) |  |  |  |
| function: swing at the flop's clock pin, code 32 (%) | at least 90 | 104.4 (14.4) | 109.7 (19.7) | 104.4 (14.4) | 103.6 (13.6) |
| range_low: code 0 (MHz) | at most 360 | 358.5 (1.5) | 291.7 (68.3) | 311.2 (48.8) | 338.3 (21.7) |
| range_high: code 63 (MHz) | at least 440 | 607.6 (167.6) | 442.8 (2.8) | 563.3 (123.3) | 643.5 (203.5) |
| monotonic: least step (MHz) | at least 0 | 2.90 (2.90) | 1.63 (1.63) | 3.00 (3.00) | 3.04 (3.04) |
| step: largest step (MHz) | at most 8 | 5.56 (2.44) | 3.31 (4.69) | 5.59 (2.41) | 7.78 (0.22) |
| code picked on the transistors | | 8 | 40 | 18 | 9 |
| trim_freq: picked code off 400 MHz (%) | at most 4 | 0.16 (3.84) | 0.09 (3.91) | 0.09 (3.91) | 0.53 (3.47) |
| kvco_low (MHz/V) | 350 to 1000 | 955.5 (44.5) | 385.6 (35.6) | 913.1 (86.9) | 887.5 (112.5) |
| kvco_high (MHz/V) | 350 to 1000 | 850.3 (149.7) | 351.4 (1.4) | 833.2 (166.8) | 779.2 (220.8) |
| kvco_monotonic: least 10 mV step (MHz) | at least 0 | 8.16 (8.16) | 3.37 (3.37) | 8.06 (8.06) | 7.45 (7.45) |
| ctrl_leak at 0.90 V, 100 C, 1.32 V (pA) | at most 100 | 8.9e-6 (100) | 8.8e-6 (100) | 8.8e-6 (100) | 8.9e-6 (100) |
| pushing: code 32, 1.08 to 1.32 V (%) | at most 25 | 10.4 (14.6) | 18.0 (7.0) | 18.0 (7.0) | 18.5 (6.5) |
| power at the picked code (uW) | at most 180 | 154.3 (25.7) |  |  |  |
| power_stretch (uW) | at most 120, stretch | 154.3 (-34.3), not met |  |  |  |
| sigma: frequency sigma over mean, code 32, 30 seeds | at most 0.03 | 0.0255 (0.0045) | | | |
| carry_monotonic: least carry step, 30 seeds (MHz) | at least 0 | 2.15 (2.15) | | | |
| carry_step: largest carry step, 30 seeds (MHz) | at most 8 | 5.87 (2.13) | | | |
| ceiling: extracted ring, bias lines at the rails (MHz) | at least 700 | 1135.2 (435.2) | 711.4 (11.4) | 1159.4 (459.4) | 1116.8 (416.8) |
| mirror: starving current against 3 isum, 2.5 to 20 uA (%) | at most 10 | 58.7 (-48.7), missed | 28.1 (-18.1), missed | 55.1 (-45.1), missed | 68.9 (-58.9), missed |

The ctrl_leak bench runs every process corner at 100 C and 1.32 V. The HV model carries no gate current, so the control-pin figure is the simulator's floor. The planted fault `tests/faults/lv_input.patch` redraws the input device as thin oxide, and the same run's fault check saw ctrl_leak fail. The phase-noise stretch row prints no figure until the model exists. The margins are small at four binding ends: code 0 at tt_1p20V_27C (1.5 MHz), code 63 at ss_1p08V_0C (2.8 MHz), the step at ff_1p08V_100C (0.22 MHz) and the upper-half gain at ss_1p08V_0C (1.4 MHz/V). The step at ff_1p08V_100C also moves by about 1 MHz with the length of the code window, because the lowest codes there are still settling at its end (design notes, design failures). The specification states the mismatch spread on the schematic, and there it is 3.21 % (mismatch table below), over its 3 %; that figure stands in `signoff/pending`. `doc/design_notes.rst` gives the sizing runs, the attempts at each open row and every design failure, and `doc/design_review.rst` the review cases and what covers them.

The `osc` bench starts from the DC operating point with one ring node kicked; its frequency settles to within 0.2 % 16.1 to 22.4 ns after the start, and the bias lines to within 2 mV 2.1 to 12.0 ns after it, over the four corners. The start-up from a supply ramp is the `core` deck's (below): there the bias lines settle to within 2 mV 103 to 137 ns after the ramp, and the frequency to within 0.2 % 130 to 193 ns after the start.

### The drawn core

`layout/talrin_core.py` draws the input stage with its DAC, the bias, the headroom sink and the ring from the schematic netlists, in 23 rows, 77.35 by 192.34 um (14,878 um2). The CI run's `signoff/talrin_core.toml` found no DRC error, matched it by LVS, and extracted 1,199 fF of wiring. Its row `function_core` (the extracted core from a supply ramp, driving the schematic buffer and the flop) reads a swing of 106.1 % at its lowest corner, against at least 90 %. `make rules` found every N+ area within 16.97 um of a substrate tie (LU.b, 20 um) and no wide-metal spacing violation, in the same run. The DAC units lie in a grid about a common centroid with the reference diode interleaved and dummies at the ends, the mirror masters sit beside their starving devices, and the ring is folded into two rows.

![Drawn core](doc/talrin_core_layout.png)

### Mismatch by device group

`python3 -m talrin.mismatch` ran 30 seeds of the kit's mismatch on one device group at a time, on the committed schematics at tt_1p20V_27C, code 32 and 0.85 V, on 2026-12-25 (4 threads, 739 s of wall time, beside other runs). Budget is the design's allocation, and estimate the script's figure from the kit's coefficients; the `nmos` estimate uses the master's measured gm/Id of 14.33 /V.

| Group | Devices | Samples | Mean (MHz) | sigma/mean (%) | 90 % interval (%) | Share of variance (%) | Budget (%) | Estimate (%) |
|---|---|---|---|---|---|---|---|---|
| dac | reference diode, DAC units and switches | 30 | 500.21 | 0.26 | 0.22 to 0.34 | 0.7 | 0.8 |  |
| input | HV input, rsil, triode NMOS, PMOS mirror | 30 | 500.07 | 0.71 | 0.59 to 0.91 | 5.1 | 0.8 |  |
| nmos | NMOS master against starving NMOS | 30 | 501.30 | 2.55 | 2.11 to 3.27 | 65.6 | 1.5 | 2.26 |
| pmos | NMOS copy and PMOS diode against starving PMOS | 30 | 500.12 | 0.54 | 0.45 to 0.69 | 2.9 | 1.0 | 0.48 |
| ring | ring switching pairs and buffer | 30 | 499.97 | 0.55 | 0.45 to 0.70 | 3.0 | 0.8 |  |
| track | tracking sink | 30 | 499.50 | 1.50 | 1.24 to 1.92 | 22.7 |  |  |
| flop | divide-by-two flop | 30 | 500.17 | 0.00 | 0.00 to 0.00 | 0.0 |  |  |
| all | every device | 30 | 498.34 | 3.21 | 2.65 to 4.11 |  | 2.2 |  |
| root sum of squares | groups above | | | 3.15 | | | | |

With every device's mismatch on, the schematics spread 3.21 %, over the specification's 3 % for the schematic, and the extracted core 2.55 % (`sigma` row above), against the design's budget of 2.2 %. The NMOS master carries two thirds of the variance and the headroom sink a fifth (design notes, mismatch).

### Crossings

`make crossings` ran the `dc`, `mirror`, `ceiling` and `tune` benches at ff, 1.32 V (0 and 100 C), at ss, 1.08 V and 100 C, and at the resistor and capacitor corners crossed with the transistor corners, on 2026-12-25 on the committed cells. Its table is in the design notes. At ss, 1.08 V and 100 C the extracted ring's ceiling is 699.6 MHz, under 700, and the input stage's gain falls to 23 uA/V. At ff and 1.32 V code 32 runs at 587.6 MHz (0 C) and 431.8 MHz (100 C) with over 1000 MHz/V of gain there. Both stand in `signoff/pending`.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, KLayout's Python module in `$PYTHON_EXE`, Magic and Netgen, Python 3 and the `signoff` command, the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

```
make sim          # whole circuit at tt_1p20V_27C: frequency, swing, gain and power
make test         # pytest, the core's own layout rules, signoff run on every configuration, the run table and the open items
make layout       # draw the core: build/gds/talrin_core.gds and doc/talrin_core_layout.png
make rules        # the kit's latch-up tie distance and wide-metal spacing on the drawn core
make characterise # dc, mirror, ceiling, ring and spread at every corner, with their run times
make crossings    # the shortest bench of each block at the supply, temperature and passive crossings
make dac          # type out cells/talrin_dac.spice again from cells/gen_dac.py
```

`make test` is what CI runs (`.ci/run`). The targets that simulate install the Python packages in `requirements.txt` first, and `make signoff` draws the core before it signs off. `python3 -m talrin.mismatch FOLDER` runs the mismatch of one device group at a time (about 15 minutes on four threads).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block, `talrin_rules.spice` with the junction estimates, and the DAC's generator with its output |
| `benches/` | ngspice decks and the shared bench fixture |
| `layout/` | the core's drawing script and the script that measures the kit's latch-up and wide-metal rules |
| `talrin/` | waveform measurements, the decks' post-processor, the transistor code search, the code sweep in four processes, the extracted ceiling bench, the mismatch and crossings runs and the run-time table |
| `signoff/` | the locked limits, the configurations, the crossings configuration and the open items |
| `tests/` | pytest tests, their cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | design notes, design review and the layout picture |

## Run table

ngspice analysis seconds on one thread, from the CI run above (`make runtime`). The machine ran eight simulations at a time. The 64 codes run as four ngspice processes of 16 codes each, and the longest single process was codes 16 to 31 at ff_1p08V_100C, 375 s, under the 15 minutes that one process may take. The rows of the macro took 1,968 s of wall time in `signoff run`, and the whole CI run 35.0 minutes, over its 30-minute aim (`signoff/pending`).

| Bench | tt_1p20V_27C | ss_1p08V_0C | ss_1p32V_0C | ff_1p08V_100C |
|---|---|---|---|---|
| `osc` | 66 | 62 | 67 | 67 |
| `osc`, 30 mismatch samples | 2058 | | | |
| `tune` | 107 | | | |
| `codes`, four processes | 1450 | 1399 | 1424 | 1455 |
| `carries`, 30 mismatch samples | 4567 | | | |
| `supply` | 103 | 98 | 98 | 106 |
| `leak` (at 100 C and 1.32 V) | 1 | 1 | 1 | 1 |
| `trim` | 400 | 399 | 389 | 390 |
| `ceiling` | 52 | 52 | 56 | 57 |
| `mirror` | under 1 | under 1 | under 1 | under 1 |

The total is 14,923 s, against 19,816 s in the previous CI run on the extracted core (commit 94f0f9d), which integrated with gear, ran `osc` for 300 ns from a supply ramp and every code for 50 ns.
