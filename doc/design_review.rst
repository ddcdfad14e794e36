Design review
=============

The plan was reviewed before any design work, by reading and arithmetic only. The table keeps each failing case that the review showed, what was done about it, and the bench or run that covers it. Its figures are from the schematic, simulated with ``signoff sim signoff/talrin.toml BENCH --corner CORNER`` on 2026-12-25, as in the design notes. Severity is high where a binding limit of the specification fails, medium where a budget or a procedure fails, and low where only a stretch limit is at risk.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Code 0 stays above 360 MHz at the fast corner, because the base segment was sized without the fast corner's input current.
     - High
     - Corners set to tt_1p20V_27C, ss_1p08V_0C, ss_1p32V_0C and ff_1p08V_100C, and the code range argued at the two worst ends. The first cut still misses both ends, see the design notes.
     - ``codes`` at every corner (range_low, range_high)
   * - R2
     - The gain leaves 350 to 1000 MHz/V at the mixed corners with a small input W/L or with ``rhigh``.
     - High
     - ``rppd`` only, input W/L of 40, 40 kOhm of degeneration.
     - ``vi`` and ``trim`` at every corner (kvco_low, kvco_high)
   * - R3
     - Supply pushing near 33 % at fixed current.
     - High
     - Measured first. The short-channel starving devices already make the ring faster at higher supply, so the summed current is held flat and no supply-tracking segment is fitted.
     - ``ring`` (fixed current) and ``supply`` at every corner (pushing)
   * - R4
     - Starving devices sized as bias mirrors dump their channel charge onto the 5 fF stage node.
     - High
     - Starving devices of about 1 um2. The frequency still falls short of proportion at high current, see the design notes.
     - ``ring`` at 5, 10 and 20 uA
   * - R5
     - The model's ring curve came from the schematic while its rows are judged extracted.
     - Medium
     - The ring curve will be fitted from the netlist that the rows judge. The model is not built yet.
     - Pending (model, model_agree)
   * - R6
     - The trim procedure and the counter had no failing outcome.
     - Medium
     - ``done`` from the reference domain, a stopped ring reads zero, and the procedure checks both ends, times out and rejects a count that falls. Not built yet.
     - Pending (logic, trim procedure)
   * - R7
     - The DAC gate line takes about 1.2 us to settle after power-up.
     - Medium
     - The reference is 80 units of 1.2 um2 at 8 uA, so the diode holds a larger share of the gate line. ``osc`` starts from a supply ramp and prints the settling of both bias lines, 39 to 69 ns to within 2 mV after the ramp at the four corners.
     - ``osc`` at every corner (settle_ns, vbn_settle_ns)
   * - R8
     - The transient benches did not fit the CI time.
     - Medium
     - Every bench but ``osc`` starts from the operating point with one ring node kicked, and runs about 20 ring periods.
     - CPU time of every bench in the README's run table
   * - R9
     - Bias-chain thermal noise misses the phase-noise stretch limit.
     - Low
     - No low-pass is fitted on the DAC gate line, so the trim procedure's settling is not put at risk (case S3). The stretch row stays open.
     - Pending (phase_noise)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - DAC unit mismatch across the major carries can break the step and monotonic limits while the nominal ``codes`` bench passes.
     - High
     - The unit is 1.2 um2 at 0.1 uA, about 2.6 % current sigma with the kit's coefficients, so the 31-to-32 step has a sigma of about 0.2 unit (design notes, sizing). A seeded mismatch run over the carries 7/8, 15/16, 31/32 and 47/48 is held to the same 0 and 8 MHz limits.
     - ``carries`` (rows carry_monotonic and carry_step)
   * - S2
     - The trim procedure rejects a good part when adjacent codes read equal counts, because one count is 3.125 MHz.
     - Medium
     - The procedure must report an error between codes only when the higher code reads at least two counts lower, keep the strict check at codes 0 and 63, and be tested over all clock phases. Not built yet.
     - Pending (trim procedure)
   * - S3
     - A gate-line low-pass below 100 kHz settles too slowly for the procedure's 2 us wait.
     - Medium
     - No low-pass is fitted, and the phase-noise stretch row is reported as unmet.
     - ``osc`` (vbn_settle_ns), pending (phase_noise)
   * - S4
     - The start and done handshake between the counter and its user is undefined.
     - Medium
     - A rising edge of ``start``, synchronised to ``ref_clk``, begins one count and clears ``done``. ``done`` and ``count`` hold until the next rising edge. The bench must use a long ``start`` and slow polling. Not built yet.
     - Pending (logic)

Review of the first cut
-----------------------

Findings F1 to F6 came from the first cut's netlists and runs, and G1 to G5 from the plan revised after them. Each row gives what the present design does about the finding. Figures are from the runs named in the design notes and the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - Mirror ratios set by width or length carried 0.8 to 5.2 times ``isum`` against a nominal 10 over the corners.
     - High
     - Every ratio in the bias and the stage is a count of one 2/0.5 um finger. At the operating current the NMOS side is within a few percent of the count. At 2.5 uA the copies still carry up to a third (NMOS) and two thirds (PMOS) more, because their drains sit higher than the master's. The ``mirror`` row stays open.
     - ``mirror`` at every corner
   * - F2
     - The ring's ceiling at ss_1p08V_0C was 520 MHz, so 400 MHz sat in its switch-limited region.
     - High
     - Switches of 1 and 2 um and starving devices of 12 and 24 um reach 716 MHz with 0.7 fF a node, but about 650 MHz with the drawn core's 2.3 to 2.9 fF. Wider switches buy about 40 MHz for about 25 uW at 400 MHz, which the power row cannot spare. The ``ceiling`` row stays open.
     - ``ceiling`` at every corner
   * - F3
     - With a 2.5 times spread of frequency per microamp, 63 codes could not span the corners.
     - High
     - A sink that follows the stage's headroom brings the spread of the summed current for 400 MHz to about 1.2, and the triode-degenerated input stage cuts its own offset spread. The local gain at 400 MHz still differs about 3.5 times between ss_1p08V_0C and ff_1p08V_100C with the drawn wiring, so range_high and the gain rows stay open at ss_1p08V_0C.
     - ``codes``, ``trim`` and ``spread`` at every corner
   * - F4
     - Supply pushing would change sign once the ring followed its current.
     - High
     - Measured: the ring alone still speeds up with supply at fixed ``isum`` at ss and tt, and the sink takes more current at the higher supply. The first sink overcorrected at ff, 100 C (53 %), and the weaker one is used.
     - ``supply`` at every corner, ``ring`` (fixed current)
   * - F5
     - CI exceeded its time before extraction was added.
     - Medium
     - ``codes`` windows of 45 ns, ``carries`` of 32 ns, and fingers of 2 um so that the extracted core has 530 devices rather than 1340. The configuration of the whole macro still simulates the schematic core with the drawn wiring as estimates, because on the extracted core every bench costs about 1.6 times more.
     - CPU table in the README
   * - F6
     - The fastest ring lies outside the four corners (ff at 1.32 V and 0 C).
     - Medium
     - The crossings run covers ff at 1.32 V at 0 and 100 C.
     - ``make crossings``
   * - G1
     - A spread of 1.5 times does not close the code range once the input stage's offset spread is added.
     - High
     - The spread is measured on the ring with its bias and sink (``spread``), and the input stage's offset spread fell from 6.9 to 4.2 uA with the triode degeneration.
     - ``spread``, ``dc`` and ``codes`` at every corner
   * - G2
     - Count ratios, small starving devices and large masters cannot all hold.
     - Medium
     - The master is two 2/0.5 um fingers (2 um2) and each starving NMOS six, so the starving devices are 6 and 12 um2. Charge sharing is read from the proportion at 5, 10 and 20 uA.
     - ``mirror``, ``sigma`` and ``ring``
   * - G3
     - A supply-tracking current into ``isum`` assumed the wrong sign.
     - High
     - The sign was measured first: at fixed ``isum`` the ring speeds up with supply, so the tracking current is taken out of ``isum``, not added.
     - ``ring`` (fixed current), ``supply``
   * - G4
     - The trim procedure rejected neighbours that read equal.
     - Medium
     - The procedure is not built yet; its pending row carries the rule.
     - Pending (trim procedure)
   * - G5
     - One long code sweep would outlast CI.
     - Medium
     - Each code is its own short run in one deck per corner, about 10 s of ngspice a code, and the longest single run is printed by ``make runtime``.
     - Run table in the README
