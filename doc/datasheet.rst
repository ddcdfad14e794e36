Talrin datasheet
================

Talrin is a trimmed 400 MHz current-starved ring VCO hard macro on IHP SG13G2. It is the oscillator of each accelerator tile's clock multiplier. A reference current that you sink from the ``iref`` pin sets the centre frequency through a 6-bit PMOS trim DAC, and a thick-oxide input stage adds the tuning current from the loop filter's control voltage. A proportional divider passes a share of the summed current, set by the process and the supply, to the bias of 13 current-starved inverter stages, and an inverter-chain buffer restores full swing at ``clk_out``. Only the control-voltage input device is ``sg13_hv_nmos``, so the loop filter sees no gate tunnelling current. Every other device is thin oxide.

The trim code is set once per part. A production procedure counts the divided VCO clock against a 25 MHz reference through the frequency counter logic and binary-searches the code whose count lies nearest 128, which is 400 MHz.

Pins
----

The analog macro ``talrin`` has these pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``vctrl``
     - input
     - control voltage from the loop filter, 0.80 to 0.90 V, centre 0.85 V
   * - ``iref``
     - input
     - gate and drain of the reference diode. You sink 8 uA from it.
   * - ``trim5`` .. ``trim0``
     - input
     - trim code, ``trim5`` most significant. A 1 (at ``vdd``) turns the bit's current on.
   * - ``clk_out``
     - output
     - oscillator clock, full swing, for the clock pin of the divide-by-two flop

The counter logic ``talrin_freqcount`` (``rtl/``) is synthesisable SystemVerilog. It contains the divide-by-two flop ``talrin_div2``, timed at 1 GHz, and the counter ``talrin_counter``, timed at 500 MHz, in the stock OpenROAD flow (see Results).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk_vco``
     - input
     - VCO clock from ``clk_out``
   * - ``ref_clk``
     - input
     - 25 MHz reference clock
   * - ``rst_n``
     - input
     - asynchronous reset, active low. Clears ``count``, ``done`` and the divider.
   * - ``start``
     - input
     - a rising edge starts one count
   * - ``count[8:0]``
     - output
     - divided-clock cycles in the last window, in the ``ref_clk`` domain
   * - ``done``
     - output
     - high once ``count`` holds the result of the last start

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply ``vdd``
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 100 C
   * - Control voltage ``vctrl``
     - 0.80 to 0.90 V, centre 0.85 V
   * - Reference current
     - 8 uA sunk from ``iref``
   * - Reference clock ``ref_clk``
     - 25 MHz
   * - Trim inputs
     - ``vss`` or ``vdd``, static during operation
   * - Load on ``clk_out``
     - the clock pin of one ``sg13g2_dfrbp_1``

The testbenches drive ``vctrl`` through 10 kOhm, the trim pins through 1 kOhm each, and the reference sink through 1 kOhm with 10 MOhm and 0.5 pF at the sink's output. The divide-by-two flop has its own supply in the testbenches, so the macro's power contains the buffer's charge into the flop's clock pin but not the flop's internal power.

Trim procedure
--------------

Trim each part once, with ``vctrl`` held at 0.85 V by the tester, at the supply and temperature at which the part will run. The procedure is ``talrin.trim.trim`` in the ``talrin`` Python package. It reads the part through an object that you write for your tester, and returns the picked code, its count and every reading. The target count is 128, which is 400 MHz (one count is 3.125 MHz).

#. Wait 2 us. Call the procedure once the supply, the reference current and ``ref_clk`` are applied.
#. Read codes 0 and 63. Each reading sets the code, waits 2 us for the ring to settle, starts a count, waits for ``done`` to fall and then for it to rise, polling once every reference period.
#. Stop unless the count of code 0 is at most 128 and the count of code 63 at least 128.
#. Search the six bits from ``trim5`` down, keeping each bit whose code reads at most 128.
#. Compare the code found with the next code up and keep the one whose count lies nearer 128, the lower one on a tie.
#. Stop unless the kept count is within 2 of 128.

A trim takes at most nine readings, each 2 us of settling and about 1 us of counting, plus your tester's own overhead. Every error is a subclass of ``talrin.trim.TrimError``, and its message gives the codes and counts involved.

.. list-table::
   :header-rows: 1

   * - Error
     - Raised when
   * - ``OutOfRange``
     - codes 0 and 63 do not bracket a count of 128
   * - ``DoneTimeout``
     - ``done`` does not fall, or does not rise again, within 64 polls one reference period apart
   * - ``FallingCount``
     - a higher code reads two or more counts below any lower code read so far. One count lower is accepted, because the window's phase moves a reading by one.
   * - ``OffTarget``
     - the nearest code reads more than 2 counts from 128

Your tester implements the ``talrin.trim.Counter`` interface.

.. list-table::
   :header-rows: 1

   * - Method
     - What the tester must do
   * - ``set_code(code)``
     - drive ``trim5`` .. ``trim0`` with the code
   * - ``wait(seconds)``
     - wait at least that long
   * - ``start()``
     - raise ``start``, hold it for four reference periods, lower it and return
   * - ``done()``
     - return the level of ``done``
   * - ``count()``
     - return ``count[8:0]`` as an integer

Note that ``done`` stays high from the previous count until the third reference edge after ``start`` rises. The procedure waits for it to fall before it waits for the new count, so a ``start()`` that returns at once is safe. A sketch of a tester's counter follows, where ``pins`` stands for your tester's own pin access.

.. code-block:: python

   from talrin import trim

   class TesterCounter:
       def __init__(self, pins):
           self.pins = pins

       def set_code(self, code):
           for bit in range(trim.BITS):
               self.pins.drive(f"trim{bit}", code >> bit & 1)

       def wait(self, seconds):
           self.pins.delay(seconds)

       def start(self):
           self.pins.drive("start", 1)
           self.pins.delay(4 * trim.REFERENCE_PERIOD)
           self.pins.drive("start", 0)

       def done(self):
           return bool(self.pins.read("done"))

       def count(self):
           return self.pins.read_bus("count", 9)

   result = trim.trim(TesterCounter(pins))
   print(result.code, result.count)

You can try the procedure without a part on ``talrin.counter.ModelCounter``, which counts a frequency that you give for each code. A part that runs at 352 MHz at code 0 and rises 3.1 MHz a code picks code 15, with a count of 128.

.. code-block:: python

   from talrin import counter, trim

   part = counter.ModelCounter(lambda code: 352e6 + 3.1e6 * code, phase=0.5)
   result = trim.trim(part)

Frequency counter
-----------------

The divider toggles ``clk_div`` on every rising edge of ``clk_vco``. The counter opens a window of 16 reference periods (640 ns) and counts ``clk_div`` inside it, so the count is about the VCO frequency times 320 ns. At 400 MHz the count is 128. The window is carried into the ``clk_div`` domain through two flops, so a reading can move by one count with the phase between the clocks. The count saturates at 511 (about 1.6 GHz), and a stopped ring reads 0, never the previous count.

The sequence below counts the rising edges of ``ref_clk`` from the first one after ``start`` rises, as the RTL is written. ``start`` must stay high for at least one full reference period, and must fall before the next count can start. A new rising edge of ``start`` during a count restarts it.

.. list-table::
   :header-rows: 1

   * - Reference edge
     - Event
   * - 1
     - ``start`` sampled by the synchroniser
   * - 3
     - ``done`` falls, divided-clock counter cleared
   * - 4
     - clear released, on the next ``clk_div`` edges
   * - 5
     - window opens
   * - 21
     - window closes
   * - 25
     - ``count`` captured and ``done`` rises

``count`` and ``done`` change on the same edge of ``ref_clk``. ``count`` keeps its value until the next capture, also while ``done`` is low, so read it only when ``done`` is high.

Results
-------

Every figure in this section is from one run of ``signoff run signoff/talrin.toml`` on 2026-12-27 on the committed cells, which simulated the drawn core after extraction (its parallel fingers merged into one instance a device) with the schematic buffer and flop at the five corners of the locked limits, and the schematics of the input stage, DAC, divider and bias at DC for the model. The ``osc`` deck then ran 75 ns, too short for a settled pair of windows in 13 of its 30 mismatch samples; it now runs 100 ns, and the swing and sigma rows are from ``signoff sim signoff/talrin.toml osc`` with that deck on the same cells (2026-12-27). Each cell holds the value and, in parentheses, its margin to the nearer limit (negative where the limit is missed). The table was printed by ``python3 doc/results.py --rst build/signoff/talrin`` from that run, with the swing row added.

.. list-table:: Results, run of 2026-12-27
   :header-rows: 1

   * - Row
     - Limit
     - tt_1p20V_27C
     - ss_1p08V_0C
     - ss_1p08V_100C
     - ff_1p08V_100C
     - ff_1p32V_0C
   * - Tuning over 0.80 to 0.90 V at code 32 (MHz)
     - 35 to 100
     - 58.7 (23.7)
     -
     -
     -
     -
   * - Swing at the flop's clock pin, code 32 (%)
     - at least 90
     - 103.6 (13.6)
     - 109.7 (19.7)
     - 106.4 (16.4)
     - 103.2 (13.2)
     - 102.4 (12.4)
   * - Model at the picked code off 400 MHz (%)
     - at most 2
     - 0.196 (1.804)
     - 0.069 (1.931)
     - 0.006 (1.994)
     - 0.305 (1.695)
     - 0.283 (1.717)
   * - Transistors at the picked code off 400 MHz (%)
     - at most 4
     - 0.122 (3.878)
     - 0.242 (3.758)
     - 0.133 (3.867)
     - 0.411 (3.589)
     - 0.378 (3.622)
   * - Model against the transistors at the picked code (%)
     - at most 2
     - 0.073 (1.927)
     - 0.173 (1.827)
     - 0.139 (1.861)
     - 0.106 (1.894)
     - 0.095 (1.905)
   * - Code 0 (MHz)
     - at most 360
     - 250.1 (109.9)
     - 257.1 (102.9)
     - 250.1 (109.9)
     - 341.9 (18.1)
     - 271.6 (88.4)
   * - Code 63 (MHz)
     - at least 440
     - 496.3 (56.3)
     - 452.9 (12.9)
     - 449.1 (9.1)
     - 578.6 (138.6)
     - 599.2 (159.2)
   * - Least step between codes (MHz)
     - at least 0
     - 3.062 (3.062)
     - 1.873 (1.873)
     - 1.957 (1.957)
     - 2.84 (2.84)
     - 3.747 (3.747)
   * - Largest step between codes (MHz)
     - at most 8
     - 4.94 (3.06)
     - 4.813 (3.187)
     - 4.497 (3.503)
     - 4.853 (3.147)
     - 6.081 (1.919)
   * - Gain, 0.80 to 0.85 V, picked code (MHz/V)
     - 350 to 1000
     - 581.6 (231.6)
     - 377.1 (27.1)
     - 356.9 (6.9)
     - 701.1 (298.9)
     - 988.3 (11.7)
   * - Gain, 0.85 to 0.90 V, picked code (MHz/V)
     - 350 to 1000
     - 571.8 (221.8)
     - 364.8 (14.8)
     - 337.8 (-12.2), missed
     - 653.6 (303.6)
     - 963.4 (36.6)
   * - Least rise over a 10 mV control step (MHz)
     - at least 0
     - 5.629 (5.629)
     - 3.553 (3.553)
     - 3.271 (3.271)
     - 6.314 (6.314)
     - 9.42 (9.42)
   * - Control-pin current at 0.90 V, 100 C and 1.32 V (pA)
     - at most 100
     - 9.91e-06 (100.0)
     - 9.91e-06 (100.0)
     - 9.91e-06 (100.0)
     - 9.91e-06 (100.0)
     - 9.91e-06 (100.0)
   * - Supply pushing, codes 0, picked and 63, 1.08 to 1.32 V (%)
     - at most 25
     - 14.8 (10.2)
     - 37.1 (-12.1), missed
     - 16.4 (8.6)
     - 22.6 (2.4)
     - 15.0 (10.0)
   * - Power at the picked code (uW)
     - at most 180
     - 170.3 (9.7)
     -
     -
     -
     -
   * - Power at the picked code, stretch (uW)
     - at most 120
     - 170.3 (-50.3), missed
     -
     -
     -
     -
   * - Frequency sigma over mean from mismatch, code 32, 30 seeds
     - at most 0.03
     - 0.02314 (0.00686)
     -
     -
     -
     -
   * - Phase noise at 1 MHz, estimate, stretch (dBc/Hz)
     - -110 to -85
     - -76.1 (-8.9), missed
     -
     -
     -
     -
   * - Counter against the transistors in one window, code 32 (count)
     - at most 1
     - 0.477 (0.523)
     - 0.003 (0.997)
     - 0.2 (0.8)
     - 0.222 (0.778)
     - 0.219 (0.781)
   * - logic_bench
     - at most 0
     - 0 (0)
     -
     -
     -
     -
   * - logic_reset
     - at most 0
     - 0 (0)
     -
     -
     -
     -
   * - flow_vco_period (ns)
     - at most 1
     - 1 (0)
     -
     -
     -
     -
   * - flow_div_period (ns)
     - at most 2
     - 2 (0)
     -
     -
     -
     -
   * - flow_derate (%)
     - at least 5
     - 5 (0)
     -
     -
     -
     -
   * - flow_setup_slow (ns)
     - at least 0
     - 0.1819 (0.1819)
     -
     -
     -
     -
   * - flow_setup_fast (ns)
     - at least 0
     - 0.6589 (0.6589)
     -
     -
     -
     -
   * - flow_hold_slow (ns)
     - at least 0
     - 0.2745 (0.2745)
     -
     -
     -
     -
   * - flow_hold_fast (ns)
     - at least 0
     - 0.1157 (0.1157)
     -
     -
     -
     -
   * - flow_routed
     - at most 0
     - 0 (0)
     -
     -
     -
     -
   * - Starving current against three times isum, 2.5 to 20 uA, schematic (%)
     - at most 10
     - 58.7 (-48.7), missed
     - 28.1 (-18.1), missed
     - 43.6 (-33.6), missed
     - 68.9 (-58.9), missed
     - 81.5 (-71.5), missed
   * - Ring with both bias lines at the rails (MHz)
     - at least 700
     - 1135.2 (435.2)
     - 711.5 (11.5)
     - 699.7 (-0.32), missed
     - 1116.8 (416.8)
     - 1695.4 (995.4)
   * - Least step across the carries, 30 seeds (MHz)
     - at least 0
     - 2.407 (2.407), worst of 30 seeds
     -
     -
     -
     -
   * - Largest step across the carries, 30 seeds (MHz)
     - at most 8
     - 5.365 (2.635), worst of 30 seeds
     -
     -
     -
     -
   * - Frequency sigma over mean from mismatch, code 32, 30 seeds, schematic
     - at most 0.03
     - 0.02272 (0.00728)
     - 0.02417 (0.00583)
     - 0.02088 (0.00912)
     - 0.0169 (0.0131)
     - 0.03337 (-0.00337), missed
   * - Lock point at 0 and 100 C after a trim at 27 C, inside the window by (mV)
     - at least 0
     - 12.7 (12.7)
     - 28.5 (28.5)
     - 28.5 (28.5)
     - 21.9 (21.9)
     - 44.8 (44.8)
   * - Bandwidth from vctrl to the NMOS line, schematic, ring stages held at the rails (MHz)
     - at least 20
     - 28.2 (8.2)
     - 44.0 (24.0)
     - 30.8 (10.8)
     - 27.9 (7.9)
     - 30.1 (10.1)
   * - Least Vds - Vdsat in the input stage, 0.80 to 0.90 V, schematic (mV)
     - at least 0
     - 53.8 (53.8)
     - 23.6 (23.6)
     - 50.6 (50.6)
     - 38.2 (38.2)
     - 74.1 (74.1)

Over the five corners the code range runs from 250.1 to 341.9 MHz at code 0 and from 449.1 to 599.2 MHz at code 63, and the largest step between codes is 4.5 to 6.1 MHz. The gain at the picked code runs from 337.8 MHz/V (ss_1p08V_100C, upper half) to 988.3 MHz/V (ff_1p32V_0C, lower half), so at ss_1p08V_100C your loop sees an upper-half gain 3.5 % under 350 MHz/V. Pushing is the worst of code 0, the picked code and code 63. It reaches 37.1 % at code 0 at ss_1p08V_0C, while the picked code there moves 12.3 % and every other corner 14.8 to 22.6 %. These misses stand in ``signoff/pending``.

The control-pin rows run at every process corner at 100 C and 1.32 V. The HV model carries no gate current, so the figure is the simulator's floor. The sigma row was simulated on the extracted core. The specification states it on the schematic, where 30 seeds of every device's mismatch read 2.41 % at code 32 at tt_1p20V_27C (``python3 -m talrin.mismatch`` on the cells of commit 89190d7, 2026-12-26). At ff_1p32V_0C the spread misses 3 %: on the committed cells the ``sigma_corners`` row, 30 seeds at each corner on the schematics, reads 2.27, 2.42, 2.09, 1.69 and 3.34 % at tt_1p20V_27C, ss_1p08V_0C, ss_1p08V_100C, ff_1p08V_100C and ff_1p32V_0C, and the miss stands in ``signoff/pending``. The carry rows are the project's own and hold the step limits under mismatch at codes 7 to 8, 15 to 16, 31 to 32 and 47 to 48, with each sample's ring curve fitted on the schematics. The tuning bandwidth is read at the NMOS bias line of the schematics, with the ring's stages held at the rails. The PMOS line's own -3 dB point lies at 11.9 to 17.4 MHz, which a loop of about 2 MHz bandwidth sees as a small extra phase lag. The phase noise is an estimate from ``.noise`` of the bias blocks and the ring's thermal bound.

The counter logic passed its self-checking testbench and its reset test in Icarus, with no failure and no unknown output. The stock OpenROAD flow routed it with no violation, timed with the divider's clock at 1.0 ns, the counter's at 2.0 ns and a 5 % derate. Setup slack was 0.182 ns at the slow corner and 0.659 ns at the fast one, and hold slack 0.275 and 0.116 ns.

Plots
-----

.. figure:: frequency_vs_control.png

   Frequency against control voltage at the picked code of each corner, with 400 MHz and the specification's 4 % window at 0.85 V. Extracted core, settled windows, sign-off run of 2026-12-27 on the committed cells.

.. figure:: frequency_vs_code.png

   Frequency against trim code at 0.85 V, with the specification's limits on codes 0 and 63. The lines are the model built at each corner, and the dots the extracted core at codes 0 to 3, the four major carries and 60 to 63. Sign-off run of 2026-12-27 on the committed cells.

You can draw both plots from any sign-off run folder with ``python3 doc/plots.py build/signoff/talrin``, which needs matplotlib. The script stops with an error on a missing corner or record rather than drawing part of a curve.

Drift of a trimmed part over temperature
----------------------------------------

The ``trim`` bench trims at 27 C at each corner's process and supply, with ``vctrl`` at 0.85 V, and then finds the control voltage that gives 400 MHz at 0 C and at 100 C at the code it picked (run of 2026-12-27 above, extracted core, settled windows). The ``trim_hold`` row holds that voltage inside 0.80 to 0.90 V.

.. list-table::
   :header-rows: 1

   * - Process and supply
     - Code picked at 27 C
     - Control voltage for 400 MHz at 0 C (V)
     - At 100 C (V)
     - Nearest distance inside the window (mV)
   * - tt, 1.20 V
     - 35
     - 0.860
     - 0.813
     - 12.7
   * - ss, 1.08 V
     - 39
     - 0.855
     - 0.872
     - 28.5
   * - ff, 1.08 V
     - 17
     - 0.860
     - 0.822
     - 21.9
   * - ff, 1.32 V
     - 22
     - 0.852
     - 0.855
     - 44.8

At tt the lock point falls 48 mV from 0 to 100 C, because the thick-oxide input's gate-source voltage falls a little faster than its thin-oxide twin's. At ss and 1.08 V it rises 17 mV, because the ring slows with temperature there. A part trimmed at 27 C keeps its lock point between 0.81 and 0.88 V from 0 to 100 C at these four process and supply points, and between 0.81 and 0.87 V at the crossings with wcs resistors and at ss and 1.32 V on the cells of commit ba2b428, which were not run again on these cells (design notes, crossings).
