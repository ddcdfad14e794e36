# Talrin

Talrin is a trimmed 400 MHz current-starved ring VCO hard macro on IHP SG13G2. It is the oscillator of each accelerator tile's clock multiplier. A bench reference current sets the centre frequency through a 6-bit PMOS trim DAC, and a thick-oxide input stage adds the tuning current from the loop filter's control voltage. Only that input device is `sg13_hv_nmos`, so the loop filter sees no gate tunnelling current, and every other device is `sg13_lv_nmos` or `sg13_lv_pmos`.

```
                 vdd
                  |
  iref (sink) <- [reference diode, 36 units] ==> [DAC: base 44 units + bits 1..32 units] ---+
                                                                                           |
  vctrl -> [HV NMOS + rsil + triode NMOS] -> [PMOS mirror 1:2] ----------------------------+--> isum
                                                                                           |
                                       [headroom sink: vdd - Vtn - |Vtp| over rppd] <------+
                                                                                           |
                           [NMOS master] -> vbn --+--> [13 starved stages] -> [buffer] -> clk_out -> sg13g2_dfrbp_1
                           [PMOS branch] -> vbp --+
  trim5..trim0 -> DAC switches
```

The summed current `isum` sets `vbn` through the NMOS master diode, and a copy of it sets `vbp` through a PMOS diode. Both bias lines gate the two starving devices of every ring stage, and every ratio between a master and its starving devices is a count of one 2/0.5 um finger, three to one. A sink takes a current out of `isum` that follows the stage's own headroom (vdd less one NMOS and one PMOS threshold), so it takes the least at ss_1p08V_0C, where the ring is slowest per microamp. The input stage is degenerated mostly by a triode LV NMOS, whose resistance falls at the slow, cold corner, so the tuning gain rises where the ring gains least. The buffer restores full swing and drives the clock pin of the kit's `sg13g2_dfrbp_1`, wired as a divide-by-two flop.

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

Every figure in this section is from one CI run: `.ci/run` in a fresh clone of commit 94f0f9d with an empty HOME, on 2026-12-25 (45.5 minutes). The macro's benches simulated the drawn core after extraction (Magic, C only) with the schematic buffer and flop; the run's decks hold the netlist headed "talrin_core, extracted by Magic". `spec/values.csv` of that run labels these values "schematic", which is the tool's label for this configuration. The `mirror` bench runs the bias and stage schematics. Each cell gives the value and, in parentheses, its margin to the nearer limit (negative where the limit is missed). A missed row stands in `signoff/pending`.

| Row | Limit | tt_1p20V_27C | ss_1p08V_0C | ss_1p32V_0C | ff_1p08V_100C |
|---|---|---|---|---|---|
| function_tt: tuning over 0.80 to 0.90 V at code 32 (MHz) | 35 to 100 | 73.9 (26.1) | | | |
| function: swing at the flop's clock pin after a supply ramp (%) | at least 90 | 104.2 (14.2) | 109.8 (19.8) | 104.0 (14.0) | 103.5 (13.5) |
| range_low: code 0 (MHz) | at most 360 | 306.4 (53.6) | 306.1 (53.9) | 218.0 (142.0) | 346.0 (14.0) |
| range_high: code 63 (MHz) | at least 440 | 588.6 (148.6) | 451.6 (11.6) | 525.6 (85.6) | 650.3 (210.3) |
| monotonic: least step (MHz) | at least 0 | 3.08 (3.08) | 1.51 (1.51) | 3.37 (3.37) | 2.95 (2.95) |
| step: largest step (MHz) | at most 8 | 6.78 (1.22) | 3.28 (4.72) | 7.79 (0.21) | 7.84 (0.16) |
| code picked on the transistors | | 16 | 35 | 31 | 7 |
| trim_freq: picked code off 400 MHz (%) | at most 4 | 0.61 (3.39) | 0.19 (3.81) | 0.09 (3.91) | 0.37 (3.63) |
| kvco_low (MHz/V) | 350 to 1000 | 969.6 (30.4) | 380.0 (30.0) | 926.3 (73.7) | 909.9 (90.1) |
| kvco_high (MHz/V) | 350 to 1000 | 855.6 (144.4) | 344.6 (-5.4), missed | 839.6 (160.4) | 793.6 (206.4) |
| kvco_monotonic: least 10 mV step (MHz) | at least 0 | 8.20 (8.20) | 3.30 (3.30) | 8.07 (8.07) | 7.37 (7.37) |
| ctrl_leak at 0.90 V, 100 C, 1.32 V (pA) | at most 100 | 8.9e-6 (100) | 8.9e-6 (100) | 8.9e-6 (100) | 8.9e-6 (100) |
| pushing: code 32, 1.08 to 1.32 V (%) | at most 25 | 14.6 (10.4) | 6.3 (18.7) | 6.3 (18.7) | 56.2 (-31.2), missed |
| power at the picked code (uW) | at most 180 | 158.4 (21.6) | | | |
| power_stretch (uW) | at most 120, stretch | 158.4 (-38.4), not met | | | |
| sigma: frequency sigma over mean, code 32, 30 seeds | at most 0.03 | 0.0328 (-0.0028), missed | | | |
| carry_monotonic: least carry step, 30 seeds (MHz) | at least 0 | 2.95 (2.95) | | | |
| carry_step: largest carry step, 30 seeds (MHz) | at most 8 | 7.51 (0.49) | | | |
| ceiling: extracted ring, bias lines at the rails (MHz) | at least 700 | 1131.2 (431.2) | 710.5 (10.5) | 1155.1 (455.1) | 1112.7 (412.7) |
| mirror: starving current against 3 isum, 2.5 to 20 uA (%) | at most 10 | 58.7 (-48.7), missed | 28.1 (-18.1), missed | 55.1 (-45.1), missed | 68.9 (-58.9), missed |

The ctrl_leak bench runs every process corner at 100 C and 1.32 V. The HV model carries no gate current, so the control-pin figure is the simulator's floor. The planted fault `tests/faults/lv_input.patch` redraws the input device as thin oxide, and the same run's fault check saw ctrl_leak fail. The phase-noise stretch row prints no figure until the model exists. The code range and the lower-half gain hold at ss_1p08V_0C, and the upper-half gain misses there by 5.4 MHz/V. The pushing row misses at ff_1p08V_100C, where the headroom sink takes most of the summed current at 1.32 V. `doc/design_notes.rst` gives the sizing runs, the attempts at each open row and every design failure, and `doc/design_review.rst` the review cases and what covers them.

After the supply ramp of `osc`, the frequency settles to within 0.2 % 169 to 189 ns after the start, and the bias lines to within 2 mV 108 to 135 ns after the ramp ends, over the four corners.

### The drawn core

`layout/talrin_core.py` draws the input stage with its DAC, the bias, the headroom sink and the ring from the schematic netlists, in 23 rows, 72.87 by 177.61 um (12,942 um2). The CI run's `signoff/talrin_core.toml` found no DRC error, matched it by LVS, and extracted 1,106 fF of wiring. Its row `function_core` (the extracted core from a supply ramp, driving the schematic buffer and the flop) reads a swing of 102.9 % at its lowest corner, against at least 90 %. `make rules` found every N+ area within 16.97 um of a substrate tie (LU.b, 20 um) and no wide-metal spacing violation, in the same run. The DAC units lie in a grid about a common centroid with the reference diode interleaved and dummies at the ends, the mirror masters sit beside their starving devices, and the ring is folded into two rows.

![Drawn core](doc/talrin_core_layout.png)

### Mismatch by device group

`python3 -m talrin.mismatch` ran 30 seeds of the kit's mismatch on one device group at a time, on the committed schematics at tt_1p20V_27C, code 32 and 0.85 V, on 2026-12-25 (4 threads, 791 s of wall time). Budget is the design's allocation, and estimate the script's figure from the kit's coefficients; the `nmos` estimate uses the master's measured gm/Id of 14.78 /V.

| Group | Devices | Samples | Mean (MHz) | sigma/mean (%) | 90 % interval (%) | Share of variance (%) | Budget (%) | Estimate (%) |
|---|---|---|---|---|---|---|---|---|
| dac | reference diode, DAC units and switches | 30 | 470.73 | 0.31 | 0.25 to 0.39 | 0.6 | 0.8 |  |
| input | HV input, rsil, triode NMOS, PMOS mirror | 30 | 470.66 | 0.81 | 0.67 to 1.04 | 4.5 | 0.8 |  |
| nmos | NMOS master against starving NMOS | 30 | 471.86 | 2.73 | 2.26 to 3.50 | 51.1 | 1.5 | 2.41 |
| pmos | NMOS copy and PMOS diode against starving PMOS | 30 | 470.71 | 0.61 | 0.50 to 0.78 | 2.5 | 1.0 | 0.55 |
| ring | ring switching pairs and buffer | 30 | 470.57 | 0.53 | 0.44 to 0.68 | 1.9 | 0.8 |  |
| track | tracking sink | 30 | 469.98 | 2.40 | 1.98 to 3.07 | 39.3 |  |  |
| flop | divide-by-two flop | 30 | 470.75 | 0.00 | 0.00 to 0.00 | 0.0 |  |  |
| all | every device | 30 | 467.30 | 3.70 | 3.06 to 4.74 |  | 2.2 |  |
| root sum of squares | groups above | | | 3.82 | | | | |

With every device's mismatch on, the schematics spread 3.70 % and the extracted core 3.28 % (`sigma` row above), against the 3 % limit and the design's budget of 2.2 %. The NMOS master and the headroom sink carry most of it (design notes, mismatch).

### Crossings

`make crossings` ran the `dc`, `mirror`, `ceiling` and `tune` benches at ff, 1.32 V (0 and 100 C), at ss, 1.08 V and 100 C, and at the resistor and capacitor corners crossed with the transistor corners, on 2026-12-25 on the netlists of commit def4b1a, which differ from the committed ones only in the bias copy. Its table is in the design notes. At ss, 1.08 V and 100 C the extracted ring's ceiling is 698.9 MHz, under 700. At ff and 1.32 V the headroom sink takes most of the summed current, as in the pushing row. Both stand in `signoff/pending`.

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
| `talrin/` | waveform measurements, the decks' post-processor, the transistor code search, the extracted ceiling bench, the mismatch and crossings runs and the run-time table |
| `signoff/` | the locked limits, the configurations, the crossings configuration and the open items |
| `tests/` | pytest tests, their cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | design notes, design review and the layout picture |

## Run table

ngspice analysis seconds on one thread, from the CI run above (`make runtime`). The machine ran eight simulations at a time. The longest single ngspice process was the 64-code sweep at ff_1p08V_100C, 1,899 s, under the 40-minute limit of that bench. The rows of the macro took 2,591 s of wall time in `signoff run`, and the whole CI run 45.5 minutes, over its 30-minute aim.

| Bench | tt_1p20V_27C | ss_1p08V_0C | ss_1p32V_0C | ff_1p08V_100C |
|---|---|---|---|---|
| `osc` | 147 | 140 | 141 | 146 |
| `osc`, 30 mismatch samples | 4763 | | | |
| `tune` | 107 | | | |
| `codes` | 1854 | 1836 | 1803 | 1899 |
| `carries`, 30 mismatch samples | 4677 | | | |
| `supply` | 117 | 103 | 111 | 105 |
| `leak` (at 100 C and 1.32 V) | 1 | 1 | 1 | under 1 |
| `trim` | 401 | 429 | 399 | 428 |
| `ceiling` | 64 | 50 | 49 | 46 |
| `mirror` | under 1 | under 1 | under 1 | under 1 |

The total is 19,816 s.
