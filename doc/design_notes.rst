Design notes
============

These notes keep the first runs that sized the blocks, and every design failure met on the way, with its cause and its fix. Unless a note says otherwise, a figure comes from the schematic, simulated with ``signoff sim signoff/talrin.toml BENCH --corner CORNER`` on 2026-12-25 on the netlists as committed with this file. The ``vi`` and ``ring`` benches have no row of their own, so ``signoff run`` leaves them out and ``make characterise`` runs them.

First runs
----------

Input stage
~~~~~~~~~~~

The ``vi`` bench holds ``isum`` at 0.45 V, near the NMOS master's gate, and sweeps the control voltage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current at 0.80 V (uA)
     - Current at 0.85 V (uA)
     - Current at 0.90 V (uA)
     - Gain, lower half (uA/V)
     - Gain, upper half (uA/V)
   * - tt_1p20V_27C
     - 3.91
     - 4.73
     - 5.56
     - 16.4
     - 16.8
   * - ss_1p08V_0C
     - 2.57
     - 3.29
     - 4.04
     - 14.4
     - 14.9
   * - ss_1p32V_0C
     - 2.62
     - 3.35
     - 4.10
     - 14.6
     - 15.1
   * - ff_1p08V_100C
     - 6.22
     - 7.12
     - 8.03
     - 17.9
     - 18.2

The degenerated HV input keeps its gain within 25 % over the corners. Its current at 0.85 V spreads by a factor of 2.2, because the HV threshold falls with the fast process and with temperature.

Ring at fixed current
~~~~~~~~~~~~~~~~~~~~~

The ``ring`` bench feeds ``talrin_bias`` from an ideal bench current and loads the ring with the buffer and the divide-by-two flop.

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 uA (MHz)
     - 10 uA (MHz)
     - 20 uA (MHz)
     - 5 uA against proportion
     - 20 uA against proportion
   * - tt_1p20V_27C
     - 227.4
     - 414.8
     - 618.1
     - +9.6 %
     - -25.5 %
   * - ss_1p08V_0C
     - 137.9
     - 275.6
     - 410.9
     - +0.0 %
     - -25.5 %
   * - ss_1p32V_0C
     - 173.1
     - 343.5
     - 578.7
     - +0.8 %
     - -15.8 %
   * - ff_1p08V_100C
     - 324.8
     - 518.1
     - 665.6
     - +25.4 %
     - -35.8 %

At 10 uA and the corner's own process and temperature, the supply was stepped from 1.08 V to 1.32 V. The two ss corners share their process and temperature, so only one is listed.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.08 V (MHz)
     - 1.20 V (MHz)
     - 1.32 V (MHz)
     - Peak to peak, of 1.20 V
   * - tt_1p20V_27C
     - 373.0
     - 414.8
     - 446.6
     - 17.7 %
   * - ss_1p32V_0C
     - 275.6
     - 311.9
     - 343.5
     - 21.8 %
   * - ff_1p08V_100C
     - 518.1
     - 565.1
     - 594.4
     - 13.5 %

Sizing from the first runs
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring needs about 9.5 uA of summed current for 400 MHz at tt_1p20V_27C, and the input stage gives 4.7 uA of it at 0.85 V. The DAC unit is 0.1 uA (one 80th of the 8 uA reference), which is 3 to 4 MHz a step at tt_1p20V_27C and under 5 MHz at ff_1p08V_100C, where the ring gains most per microamp. The base segment is 16 units (1.6 uA), which puts 400 MHz near code 32 at tt_1p20V_27C.

The unit's mismatch is budgeted from the carry from code 31 to 32, where 31 units turn off and 32 turn on, so the step's sigma is the unit's current sigma times the square root of 63. The kit's mismatch coefficients for ``sg13_lv_pmos`` are 2.2 mV um of threshold and 4 nm of width. A unit of 0.3/4 um (1.2 um2) at the reference's operating point, 0.1 uA and 0.15 V of overdrive with a gm/id of 11.2 per volt at tt_1p20V_27C (a DC operating point of ``talrin_dac`` alone, ngspice, 2026-12-25), has 2.0 mV of threshold sigma, or 2.3 % of current, and 1.3 % more from its width: about 2.6 % in all. The carry's step sigma is then about 0.2 of a unit, or 0.7 MHz on a step of about 3.5 MHz, so three sigma stays between 1.3 and 5.7 MHz, inside the limits of 0 and 8 MHz. The ``carries`` bench checks this with 30 seeded mismatch samples over the carries 7/8, 15/16, 31/32 and 47/48.

At fixed current the frequency rises with the supply, by 13 to 22 %. The short-channel starving devices and the supply-dependent switching delay already outweigh the period equation's growth with supply. A summed current that rose with supply would add to this, so the base segment is a set of DAC units, not a supply-tracking ``rppd``, and no supply tracking is fitted.

Design failures
---------------

Ring saturates at the slow corners
   The first stage (starving NMOS 2/0.5 um, PMOS 3/0.35 um, switches 0.5 and 1 um) gave 430 MHz at 20 uA at tt_1p20V_27C and only 331 MHz at 24 uA at ss_1p08V_0C. At the slow corner the stage was limited by its switching pair, not starved. Even with the stronger starving devices below, the internal node of the starving NMOS stayed under 70 mV at 24 uA at ss_1p08V_0C. Larger switching pairs ran slower per microamp because their gates load the previous stage. The fix was short, wide starving devices (NMOS 3/0.3 um, PMOS 4/0.25 um, each about 1 um2) and smaller switches (0.4 and 0.8 um), which reach about 480 MHz at 60 uA at ss_1p08V_0C. These variants were run with an ideal summed current on a scratch copy of the stage, and the scratch netlists are not kept. The ring still saturates above about 450 MHz at ss_1p08V_0C, which stays open below.

Code range misses at both worst ends
   With the sizing above, code 0 gives 479 MHz at ff_1p08V_100C (range_low needs under 360 MHz) and code 63 gives 302 MHz at ss_1p08V_0C and 383 MHz at ss_1p32V_0C (range_high needs over 440 MHz). The summed current for 400 MHz runs from about 7 uA at ff_1p08V_100C to about 19 uA at ss_1p08V_0C, because the ring is starved at the fast corner and switch-limited at the slow one. The input stage moves the other way (7.1 uA against 3.3 uA at 0.85 V). A 6-bit DAC whose step stays under 8 MHz at the fast corner spans only about 6 uA, so no base and unit size closes both ends. Closing the range needs a ring whose frequency per microamp varies far less over the corners, or an input current that follows the ring. The rows stay open in ``signoff/pending``.

Ring frequency does not follow the current
   Design review R4 asks for the ring to follow the summed current within 10 % of proportion from 5 to 20 uA. It falls 25.5 % short at 20 uA at tt_1p20V_27C and 35.8 % at ff_1p08V_100C, for the same reason as the saturation above. This is open with the code range.

DAC gate line settled too slowly
   With 40 reference units of 0.5/4 um (4 uA), the ``osc`` bench at ss_1p08V_0C and ss_1p32V_0C still drifted by 1 % and 0.4 % between its last windows at 200 ns, so no frequency was measured there. About 3 pF of unit gates hung on the reference diode's 1/gm. The units are now 0.3/4 um and the reference is 80 units at 8 uA, so the diode carries a larger share of the line. Averaged over each ring period, ``vbn`` and ``vbp`` now settle to within 2 mV of their final values 39 to 69 ns after the ramp at the four corners.

Bench windows too short at the slow corners
   The ``codes`` deck stopped at 45 ns, which holds only six rising edges at code 0 at ss_1p08V_0C (135 MHz). The post-processor refused the run. The decks now run 60 to 70 ns, long enough for their periods at the slowest code that each one sets.

Results lost between ngspice runs
   In a control block, a vector made with ``let`` after a ``tran`` belongs to that run's plot, and the next ``tran`` hides it. The ``ring`` deck lost its first frequencies this way. Its results are now created before the first run, in the constant plot, and only updated afterwards.

Saved vectors and the supply value
   Saving only the measured nodes dropped ``v(vdd)``, which the ``tune`` deck read to record its supply. The decks now take the supply from ``.csparam``.

Bias settling read the switching ripple
   The ``osc`` post-processor first compared the raw bias lines with a 2 mV band, but both lines carry 3 to 4 mV of switching ripple, so every settling time came out as the end of the record. The lines are now averaged over each ring period before the band is applied.

Time step at the end of a long run
   The ``ring`` deck stopped with "timestep too small" exactly at its final time point, after all its data rows: at ss_1p08V_0C at 96 and 100 ns, and at tt_1p20V_27C at 95 ns with 10 uA. The 10 uA run alone stopped the same way at 95 ns and ran cleanly to final times of 91 to 94 and 96 to 99 ns, so the failure comes from ngspice's step control at the end point, not from the circuit; its mechanism inside ngspice was not traced. Moving the final time only moved the failure. Each ``ring`` run now caps the step at 10 ps, and all six runs complete at the four corners, at about 1.7 times the run time.

Repeated final time point
   ngspice writes the last time point twice at the final breakpoint, and the waveform reader refused the file as not increasing in time. The reader now drops a repeated time point and still refuses time that runs backwards.
