Talrin datasheet
================

Talrin is a trimmed 400 MHz current-starved ring VCO hard macro on IHP SG13G2. It is the oscillator of each accelerator tile's clock multiplier. A reference current that you sink from the ``iref`` pin sets the centre frequency through a 6-bit PMOS trim DAC, and a thick-oxide input stage adds the tuning current from the loop filter's control voltage. The summed current biases 13 current-starved inverter stages, and an inverter-chain buffer restores full swing at ``clk_out``. Only the control-voltage input device is ``sg13_hv_nmos``, so the loop filter sees no gate tunnelling current. Every other device is thin oxide.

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

Every figure in this section is from the CI run of commit 50d77d8, which simulated the drawn core after extraction with the schematic buffer and flop at the five corners of the locked limits, and the schematics of the input stage, DAC, sink and bias at DC for the model. Each cell holds the value and, in parentheses, its margin to the nearer limit (negative where the limit is missed). The table was printed by ``python3 doc/results.py --rst build/signoff/talrin`` from that run, except the last row, which is the ``trim`` bench's own lines in the same run, because signoff records no value of a row that one corner leaves without a figure.

.. list-table:: Results, CI run of commit 50d77d8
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
     - 70.6 (29.4)
     -
     -
     -
     -
   * - Swing at the flop's clock pin, code 32 (%)
     - at least 90
     - 104.4 (14.4)
     - 109.7 (19.7)
     - 106.5 (16.5)
     - 103.5 (13.5)
     - 102.9 (12.9)
   * - Model at the picked code off 400 MHz (%)
     - at most 2
     - 0.527 (1.473)
     - 0.03 (1.97)
     - 0.356 (1.644)
     - 0.478 (1.522)
     - 0.884 (1.116)
   * - Transistors at the picked code off 400 MHz (%)
     - at most 4
     - 0.357 (3.643)
     - 0.068 (3.932)
     - 0.456 (3.544)
     - 0.707 (3.293)
     - 0.806 (3.194)
   * - Model against the transistors at the picked code (%)
     - at most 2
     - 0.171 (1.829)
     - 0.098 (1.902)
     - 0.1 (1.9)
     - 0.228 (1.772)
     - 0.077 (1.923)
   * - Code 0 (MHz)
     - at most 360
     - 355.9 (4.1)
     - 289.1 (70.9)
     - 276.7 (83.3)
     - 330.4 (29.6)
     - 338.9 (21.1)
   * - Code 63 (MHz)
     - at least 440
     - 606.5 (166.5)
     - 441.7 (1.7)
     - 444.7 (4.7)
     - 641.0 (201.0)
     - 753.3 (313.3)
   * - Least step between codes (MHz)
     - at least 0
     - 2.842 (2.842)
     - 1.644 (1.644)
     - 1.673 (1.673)
     - 3.018 (3.018)
     - 3.883 (3.883)
   * - Largest step between codes (MHz)
     - at most 8
     - 5.702 (2.298)
     - 3.421 (4.579)
     - 4.062 (3.938)
     - 7.899 (0.101)
     - 9.609 (-1.609), missed
   * - Gain, 0.80 to 0.85 V, picked code (MHz/V)
     - 350 to 1000
     - 1003.1 (-3.1), missed
     - 396.9 (46.9)
     - 260.0 (-90.0), missed
     - 921.6 (78.4)
     - 2278.4 (-1278.4), missed
   * - Gain, 0.85 to 0.90 V, picked code (MHz/V)
     - 350 to 1000
     - 883.5 (116.5)
     - 359.9 (9.9)
     - 238.3 (-111.7), missed
     - 799.6 (200.4)
     - 1973.8 (-973.8), missed
   * - Least rise over a 10 mV control step (MHz)
     - at least 0
     - 8.443 (8.443)
     - 3.449 (3.449)
     - 2.29 (2.29)
     - 7.551 (7.551)
     - 18.4 (18.4)
   * - Control-pin current at 0.90 V, 100 C and 1.32 V (pA)
     - at most 100
     - 8.9e-06 (100.0)
     - 8.85e-06 (100.0)
     - 8.85e-06 (100.0)
     - 8.9e-06 (100.0)
     - 8.9e-06 (100.0)
   * - Supply pushing, codes 0, picked and 63, 1.08 to 1.32 V (%)
     - at most 25
     - 17.8 (7.2)
     - 23.6 (1.4)
     - 21.2 (3.8)
     - 83.3 (-58.3), missed
     - 23.0 (2.0)
   * - Power at the picked code (uW)
     - at most 180
     - 154.0 (26.0)
     -
     -
     -
     -
   * - Power at the picked code, stretch (uW)
     - at most 120
     - 154.0 (-34.0), missed
     -
     -
     -
     -
   * - Frequency sigma over mean from mismatch, code 32, 30 seeds
     - at most 0.03
     - 0.02664 (0.00336)
     -
     -
     -
     -
   * - Phase noise at 1 MHz, estimate, stretch (dBc/Hz)
     - -110 to -85
     - -77.9 (-7.1), missed
     -
     -
     -
     -
   * - Counter against the transistors in one window, code 32 (count)
     - at most 1
     - 0.222 (0.778)
     - 0.434 (0.566)
     - 0.404 (0.596)
     - 0.665 (0.335)
     - 0.221 (0.779)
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
   * - Starving current against three times isum, 2.5 to 20 uA (%)
     - at most 10
     - 58.7 (-48.7), missed
     - 28.1 (-18.1), missed
     - 43.6 (-33.6), missed
     - 68.9 (-58.9), missed
     - 81.5 (-71.5), missed
   * - Ring with both bias lines at the rails (MHz)
     - at least 700
     - 1135.2 (435.2)
     - 711.4 (11.4)
     - 699.6 (-0.36), missed
     - 1116.8 (416.8)
     - 1695.3 (995.3)
   * - Least step across the carries, 30 seeds (MHz)
     - at least 0
     - 2.488 (2.488), worst of 30 seeds
     -
     -
     -
     -
   * - Largest step across the carries, 30 seeds (MHz)
     - at most 8
     - 6.115 (1.885), worst of 30 seeds
     -
     -
     -
     -
   * - Bandwidth from vctrl to the NMOS line (MHz)
     - at least 20
     - 43.9 (23.9)
     - 51.6 (31.6)
     - 44.9 (24.9)
     - 39.5 (19.5)
     - 41.8 (21.8)
   * - Lock point at 0 and 100 C after a trim at 27 C, inside the window by (mV)
     - at least 0
     - -12.5 (-12.5), missed
     - 42.7 (42.7)
     - 42.7 (42.7)
     - no trim at 27 C, missed
     - -58.9 (-58.9), missed

The gain, the step and the range above hold over the five corners only in part. Over the five corners the code range runs from 276.7 to 355.9 MHz at code 0 and from 441.7 to 753.3 MHz at code 63, and the largest step between codes is 3.4 to 9.6 MHz, over its 8 MHz at ff_1p32V_0C. The gain at the picked code runs from 238 MHz/V at ss_1p08V_100C to 2278 MHz/V at ff_1p32V_0C, so at those two corners, and at tt in the lower half of the window, your loop sees a gain outside 350 to 1000 MHz/V. Pushing is the worst of code 0, the picked code and code 63, and at ff_1p08V_100C it reaches 83 % at code 0. These misses come from the present bias, which subtracts a current that follows the supply and the temperature, and they stand in ``signoff/pending``.

The control-pin rows run at every process corner at 100 C and 1.32 V. The HV model carries no gate current, so the figure is the simulator's floor. The sigma row was simulated on the extracted core, while the specification states it on the schematic, where 30 fixed seeds read 2.89 to 2.91 %, under its 3 % by less than the estimate's own spread (see the README). The carry rows are the project's own and hold the step limits under mismatch at codes 7 to 8, 15 to 16, 31 to 32 and 47 to 48. The tuning bandwidth is read at the NMOS bias line. The PMOS line's own -3 dB point lies at 13 to 18 MHz, which a loop of about 2 MHz bandwidth sees as a small extra phase lag. The phase noise is an estimate from ``.noise`` of the bias blocks and the ring's thermal bound, and the headroom sink's diode carries the largest share of it.

The counter logic passed its self-checking testbench and its reset test in Icarus, with no failure and no unknown output. The stock OpenROAD flow routed it with no violation, timed with the divider's clock at 1.0 ns, the counter's at 2.0 ns and a 5 % derate. Setup slack was 0.182 ns at the slow corner and 0.659 ns at the fast one, and hold slack 0.275 and 0.116 ns.

Plots
-----

.. figure:: frequency_vs_control.png

   Frequency against control voltage at the picked code of each corner, with 400 MHz and the specification's 4 % window at 0.85 V. Extracted core, settled windows, CI run of commit 50d77d8.

.. figure:: frequency_vs_code.png

   Frequency against trim code at 0.85 V, with the specification's limits on codes 0 and 63. The lines are the model built at each corner, and the dots the extracted core at codes 0 to 3, the four major carries and 60 to 63. CI run of commit 50d77d8.

You can draw both plots from any sign-off run folder with ``python3 doc/plots.py build/signoff/talrin``, which needs matplotlib. The script stops with an error on a missing corner or record rather than drawing part of a curve.

Drift of a trimmed part over temperature
----------------------------------------

The trim holds only near the temperature where it was made. The ``trim`` bench trims at 27 C at each corner's process and supply, with ``vctrl`` at 0.85 V, and then finds the control voltage that gives 400 MHz at 0 C and at 100 C at the code it picked (CI run of commit 50d77d8, extracted core, settled windows). The ``trim_hold`` row holds that voltage inside 0.80 to 0.90 V.

.. list-table::
   :header-rows: 1

   * - Process and supply
     - Code picked at 27 C
     - Control voltage for 400 MHz at 0 C (V)
     - At 100 C (V)
     - Nearest distance inside the window (mV)
   * - tt, 1.20 V
     - 8
     - 0.840
     - 0.913
     - -12.5
   * - ss, 1.08 V
     - 41
     - 0.849
     - 0.843
     - 42.7
   * - ff, 1.08 V
     - none
     -
     -
     - no trim: codes 0 and 63 read 133 and 210 counts at 27 C
   * - ff, 1.32 V
     - 12
     - 0.828
     - 0.959
     - -58.9

A part trimmed at 27 C at tt therefore needs about 0.91 V at 100 C, outside the window, and at ff and 1.32 V about 0.96 V. At ff and 1.08 V the range does not reach down to 400 MHz at 27 C, so such a part cannot be trimmed at room temperature at all. The lock point rises with temperature because the present bias subtracts a current that grows with temperature (design notes, gain product and drift after trim). Until the bias is redesigned, you must trim at the temperature of use, or leave the loop room to move the control voltage by up to 0.13 V over 0 to 100 C. The row stands in ``signoff/pending``.
