Design review
=============

The plan of the channel was reviewed before design work by reading and hand calculation, and
a second review of the plan added three cases (R1 to R3). Each finding is kept here with its
fix and with the bench or run that covers it. Rows of the project's own sign-off configuration
(``reset_drop``, ``baseline``, ``stage1_headroom``, ``cal_width``) carry the findings that have no row of the
specification. Where no test exists yet the entry says so, and the item is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - With only 4 PZ copies and large Rd and R1, the differentiator's kT/C noise and R1's
       current noise alone exceed the ENC limit at 5 pF.
     - 32 PZ copies, Csig 8 pF, Ctot 10 pF, Rd 49 kΩ, R1 near 160 kΩ.
     - ``noise`` bench at every corner. It prints the share of each block
       (``enc_csa_e``, ``enc_stage1_e``, ``enc_stage2_e``, ``enc_bias_e``) and writes the
       share of every device to ``noise_parts.txt`` in its run folder.
   * - DR2
     - serious
     - The input device's flicker noise alone takes 120 to 160 e whatever its area.
     - Gate area near capacitive match, flicker share of 140 e in the budget.
     - ``noise`` bench, figure ``enc_input_flicker_e`` (102 e at tt).
   * - DR3
     - serious
     - A DC-coupled second stage puts OUT at a rail when VREF1 moves over the corners.
     - VREF2 from a divider of VREF1 and VBASE in the ratio R3:R2, so OUT rests at 0.7 VDD.
     - ``channel`` and ``startup`` benches at every corner, and the ``dc`` bench, which
       sweeps VDD over 1.08, 1.2 and 1.32 V and holds OUT within 50 mV of 0.7 VDD (row
       ``baseline``).
   * - DR4
     - serious
     - With the cap corner moving the test charge and 1/Cf together, a trim from the nominal
       test charge leaves the gain 9 to 11 % off.
     - The injector's MIM monitor CMON, measured by the trim with a known current and time.
     - ``trim`` bench through the top-level pins at every corner. Run once outside CI at
       typical MOS with cap wcs and with cap bcs (the sign-off configuration with those two
       corners added, schematic): codes 11 and 2, trimmed gain 9.92 and 10.02 mV/fC.
   * - DR5
     - serious
     - The RC spread over process and temperature is wider than the peaking-time window.
     - 3-bit TAU trim of Rd, R1, R2 and R3, set by the trim before the gain code.
     - ``pulse`` bench at every code and corner. Run once outside CI at the two crossings
       (ss, 85 °C, wcs, 1.08 V and ff, −20 °C, bcs, 1.32 V, schematic) at gain codes 0 and
       15: peaking time 1.106 to 1.109 µs and 0.980 to 0.982 µs.
   * - DR6
     - serious
     - A light OUTP load at 1 pF puts the preamplifier crossover near its folding pole.
     - The Csig network loads OUTP with 0.8 to 2.2 pF.
     - ``csa_loop`` at 1, 2.2, 4.7 and 10 pF, worst of codes 0, 8 and 15, every corner.
   * - DR7
     - serious
     - Closely spaced full-scale charges pile up at OUTP, because the reset returns only a
       few hundred pA.
     - Each charge gets its own run, or charges are at least 300 µs apart.
     - ``linearity`` runs one transient per charge and prints the lowest OUTP
       (``outp_min_v``). The ``channel`` bench keeps its two charges 300 µs apart.
   * - DR8
     - serious
     - The input device's gate current, more than the reset margin, would drive OUTP to its
       floor, and its shot noise is large.
     - Isat twice the sum of leakage and gate current, at least 300 pA; gate-current noise
       in the budget.
     - ``dc`` bench at every corner, row ``reset_drop`` (IN − OUTP at most 30 mV), and the
       ``noise`` bench. At ff_hot the drop is 38 mV, so the row stands in
       ``signoff/pending``.
   * - DR9
     - minor
     - A current-limited return path in the injector adds noise and a slow tail after a
       falling edge.
     - The switch pair holds the injector node at VCALL or VCALH. The trim keeps CAL high
       through each capture.
     - ``noise`` bench with the injector attached and CAL low (3 e), and the ``cal_width``
       bench at every corner, row ``cal_width``: a test pulse 20 µs after one whose CAL was
       high for 2 µs differs by at most 0.5 % from one after 100 µs (0.005 % at tt).
   * - DR10
     - minor
     - The ideal chain at code 8 sits too low, so the slow corner needs the end of the trim
       range.
     - Ideal chain at code 8 about 4 % above 10 mV/fC.
     - ``trim`` bench at ss_cold prints the code and ``gain_pretrim_mv_fc``. Run once at
       10 pF outside CI (``signoff sim signoff/nepshaper.toml trim --corner ss_cold --at
       cdet=10p``, schematic): code 12, 9.30 mV/fC before and 10.09 mV/fC after the trim.
   * - DR11
     - minor
     - A long rppd shows its body capacitance only at its ends in the model.
     - Lower resistor values, and every rppd over 100 kΩ in at least 8 pieces.
     - The pieces are in the netlists. Run once outside CI at ff_hot, gain code 8, TAU code
       6 (``pulse`` bench on a copy with R1's ten base pieces drawn as one rppd, schematic):
       peaking time 1.0195 µs against 1.0215 µs in pieces, peak 559.7 mV against 562.4 mV.
   * - DR12
     - minor
     - A reset of the held register alone leaves SDO unknown, and a LOAD that sets cal_en
       while CAL is high injects charge.
     - Reset clears both registers, and CAL is low whenever cal_en changes.
     - Not built yet: the configuration logic is not in this release.
   * - DR13
     - minor
     - The CI budget counted too few runs.
     - About 470 runs in the budget.
     - ``.ci/run`` prints its own time: 618 s on a clean clone of this release, on 8 cores.
   * - R1
     - serious
     - Stray capacitance on the CMON pin enters an absolute measurement of the monitor, so
       0.1 pF of stray already moves the trimmed gain out of its 3 % limit.
     - The monitor switches 16 more units onto CMON while CAL is high. The trim uses the
       difference of the two ramps, in which the stray cancels.
     - ``trim`` bench with 4 pF of stray on CMON at every corner, and the pytest case
       that a 4 pF stray leaves the chosen codes unchanged.
   * - R2
     - serious
     - After a supply ramp OUT can settle while the preamplifier is still saturated, because
       OUT does not follow VREF1 or IN.
     - Settling is the time at which OUT, OUTP and VREF1 are all within 10 mV of their
       operating-point values, at 1 and 10 pF, and a charge afterwards must give a gain of
       8 to 12 mV/fC.
     - ``startup`` bench at every corner: 561 µs at tt. At ss_cold and ff_hot with 10 pF it
       reads 1114 and 1159 µs, because OUTP stays at its floor long after OUT has settled,
       which is this case, so the row stands in ``signoff/pending``.
   * - R3
     - serious
     - Stage 1 starts from VREF1, which sits lowest in Vsg at ff_hot, so a full-scale pulse
       at code 15 runs into VDD.
     - Gain moved to stage 2 (R3/R2 = 4, R1/Rd = 3.27).
     - ``pulse`` bench at every corner, row ``stage1_headroom`` (VDD minus the highest V1
       at 50 fC with the trimmed codes, at least 150 mV): 180 mV at ff_hot. At ff_hot the
       untrimmed gain code 15, which the trim does not choose there, leaves 135 mV without
       clipping.
