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

Every figure in this section is from the CI run of commit 4ba25a5, which simulated the drawn core after extraction with the schematic buffer and flop, and the schematics of the input stage, DAC, sink and bias at DC for the model. The view column gives the specification's view of each row. Each cell holds the value and, in parentheses, its margin to the nearer limit (negative where the limit is missed).

.. list-table:: Results, CI run of commit 4ba25a5
   :header-rows: 1

   * - Row
     - Limit
     - View
     - tt_1p20V_27C
     - ss_1p08V_0C
     - ss_1p32V_0C
     - ff_1p08V_100C
   * - Tuning over 0.80 to 0.90 V at code 32 (MHz)
     - 35 to 100
     - not stated
     - 70.6 (29.4)
     -
     -
     -
   * - Swing at the flop's clock pin, code 32 (% of vdd)
     - at least 90
     - not stated
     - 104.4 (14.4)
     - 109.7 (19.7)
     - 104.4 (14.4)
     - 103.5 (13.5)
   * - Code picked by the procedure on the model
     - 
     - 
     - 8
     - 41
     - 18
     - 9
   * - Model at the picked code off 400 MHz (%)
     - at most 2
     - model
     - 0.35 (1.65)
     - 0.04 (1.96)
     - 0.41 (1.59)
     - 0.72 (1.28)
   * - Transistors at the picked code off 400 MHz (%)
     - at most 4
     - extracted
     - 0.21 (3.79)
     - 0.07 (3.93)
     - 0.30 (3.70)
     - 0.57 (3.43)
   * - Model against the transistors at the picked code (%)
     - at most 2
     - extracted
     - 0.14 (1.86)
     - 0.11 (1.90)
     - 0.11 (1.89)
     - 0.15 (1.85)
   * - Code 0 (MHz)
     - at most 360
     - extracted
     - 356.8 (3.2)
     - 289.4 (70.6)
     - 309.2 (50.8)
     - 333.8 (26.2)
   * - Code 63 (MHz)
     - at least 440
     - extracted
     - 606.7 (166.7)
     - 441.7 (1.7)
     - 562.3 (122.3)
     - 641.3 (201.3)
   * - Least step between codes (MHz)
     - at least 0
     - schematic
     - 2.83 (2.83)
     - 1.65 (1.65)
     - 3.03 (3.03)
     - 2.98 (2.98)
   * - Largest step between codes (MHz)
     - at most 8
     - schematic
     - 5.59 (2.41)
     - 3.33 (4.67)
     - 5.62 (2.38)
     - 7.86 (0.14)
   * - Gain, 0.80 to 0.85 V, picked code (MHz/V)
     - 350 to 1000
     - schematic
     - 990.5 (9.5)
     - 396.6 (46.6)
     - 952.5 (47.5)
     - 917.9 (82.1)
   * - Gain, 0.85 to 0.90 V, picked code (MHz/V)
     - 350 to 1000
     - schematic
     - 876.7 (123.3)
     - 360.0 (10.0)
     - 864.8 (135.2)
     - 801.9 (198.1)
   * - Least rise over a 10 mV control step (MHz)
     - at least 0
     - schematic
     - 8.38 (8.38)
     - 3.45 (3.45)
     - 8.34 (8.34)
     - 7.45 (7.45)
   * - Control-pin current at 0.90 V, 100 C and 1.32 V (pA)
     - at most 100
     - schematic
     - 8.90e-6 (100)
     - 8.85e-6 (100)
     - 8.85e-6 (100)
     - 8.90e-6 (100)
   * - Supply pushing, code 32, 1.08 to 1.32 V (%)
     - at most 25
     - extracted
     - 10.6 (14.4)
     - 18.1 (6.9)
     - 18.1 (6.9)
     - 18.3 (6.7)
   * - Counter against the transistors in one window, code 32 (counts)
     - at most 1
     - extracted
     - 0.22 (0.78)
     - 0.43 (0.57)
     - 0.21 (0.79)
     - 0.67 (0.33)
   * - Power at the picked code (uW)
     - at most 180
     - extracted
     - 154.1 (25.9)
     -
     -
     -
   * - Power at the picked code, stretch (uW)
     - at most 120
     - extracted
     - 154.1 (-34.1), not met
     -
     -
     -
   * - Phase noise at 1 MHz, estimate, stretch (dBc/Hz)
     - -110 to -85
     - model
     - -77.9 (-7.1), not met
     -
     -
     -
   * - Frequency sigma over mean from mismatch, code 32, 30 seeds (%)
     - at most 3
     - schematic
     - 2.66 (0.34)
     -
     -
     -
   * - Least step across the carries, 30 seeds (MHz)
     - at least 0
     - extracted
     - 2.49 (2.49)
     -
     -
     -
   * - Largest step across the carries, 30 seeds (MHz)
     - at most 8
     - extracted
     - 6.12 (1.88)
     -
     -
     -
   * - Drift of the trimmed part from 0 to 100 C (MHz/K)
     - 
     - extracted
     - -0.598
     - 0.016
     - -0.295
     - -0.807

The control-pin rows run at every process corner at 100 C and 1.32 V. The HV model carries no gate current, so the figure is the simulator's floor. The sigma row was simulated on the extracted core, while the specification states it on the schematic, where it is over 3 % (see the README). The carry rows are the project's own and hold the step limits under mismatch at codes 7 to 8, 15 to 16, 31 to 32 and 47 to 48. The margins are smallest at code 0 at tt_1p20V_27C, code 63 at ss_1p08V_0C, the largest step at ff_1p08V_100C and the lower-half gain at tt_1p20V_27C. The phase noise is an estimate from ``.noise`` of the bias blocks and the ring's thermal bound, and the headroom sink's diode carries the largest share of it.

The counter logic passed its self-checking testbench and its reset test in Icarus, with no failure and no unknown output. The stock OpenROAD flow routed it with no violation, timed with the divider's clock at 1.0 ns, the counter's at 2.0 ns and a 5 % derate. Setup slack was 0.182 ns at the slow corner and 0.659 ns at the fast one, and hold slack 0.275 and 0.116 ns.

Plots
-----

.. figure:: frequency_vs_control.png

   Frequency against control voltage at the picked code of each corner, with 400 MHz and the specification's 4 % window at 0.85 V. Extracted core, CI run of commit 4ba25a5.

.. figure:: frequency_vs_code.png

   Frequency against trim code at 0.85 V, with the specification's limits on codes 0 and 63. Extracted core, CI run of commit 4ba25a5.

You can draw both plots from any sign-off run folder with ``python3 doc/plots.py build/signoff/talrin``, which needs matplotlib. The script stops with an error on a missing corner or record rather than drawing part of a curve.

Drift of a trimmed part over temperature
----------------------------------------

The trim holds only at the temperature where it was made. The trim bench runs the picked code at 0 and 100 C at each corner's process and supply (CI run of commit 4ba25a5, extracted). A part trimmed at tt_1p20V_27C runs at 410.9 MHz at 0 C and 351.1 MHz at 100 C, -0.60 MHz/K on average and steeper above 27 C. At ff and 1.08 V the code picked at 100 C runs at 478.4 MHz at 0 C (-0.81 MHz/K), at ss and 1.32 V the code picked at 0 C runs at 369.3 MHz at 100 C (-0.29 MHz/K), and at ss and 1.08 V the drift is 0.016 MHz/K. The difference between the corners was not traced to its devices. At the typical corner's gain of about 930 MHz/V, 60 MHz is about 65 mV of control voltage, more than half the 0.80 to 0.90 V window. You must therefore trim at the temperature of use, or leave the loop room to move the control voltage by that much over the temperature range.
