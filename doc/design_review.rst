Design review
=============

The plan of the channel was reviewed before design work by reading and hand calculation, and
a second review of the plan added three cases (R1 to R3). Each finding is kept here with its
fix and with the bench or run that covers it. Rows of the project's own sign-off configuration
(``reset_drop``, ``baseline``, ``stage1_headroom``, ``cal_width``, ``stage_saturation``,
``undershoot_small``, ``undershoot_small_mismatch``, ``tail``, ``tail_small``,
``shaper1_loop_gain``, ``shaper2_loop_gain``, ``csa_loop_gain``, ``csa_loop_phase``,
``gain_trimmed_1p``, ``gain_trimmed_10p``, ``recovery``, ``enc_margin``, and ``buffer_margin``
of the preamplifier's own configuration) carry the findings that have no row of the specification. Where no test exists yet the entry says so, and the item is listed in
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
       ``noise`` bench. The first cut's 38 mV at ff_hot was closed by referring the reset
       to IN (C4).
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
     - Reset clears both registers, and chcfg passes a new cal_en to the CAL gate only
       while CAL is low.
     - ``logic`` bench: the reset test counts unknown outputs with SDO among them (row
       ``logic_reset``), and the testbench loads cal_en with CAL high (row ``logic_bench``).
   * - DR13
     - minor
     - The CI budget counted too few runs.
     - About 470 runs in the budget.
     - ``.ci/run`` prints its own time: 1582 s on a clean clone of commit 217d0cd, on 8 cores, with the drawn preamplifier's checks, the model, logic and flow benches and the four planted faults, within the 30-minute aim. It took 2014 s on commit bb1e2df, before each bench's captures shared a seed of the operating point and shortened their records (design failures note, "CI time over 30 minutes").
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
     - ``startup`` bench at every corner. The first cut read 1114 and 1159 µs at ss_cold
       and ff_hot with 10 pF, because OUTP stayed at its floor long after OUT had settled.
       Referring the reset to IN closed it (C4, RV3).
   * - R3
     - serious
     - Stage 1 starts from VREF1, which sits lowest in Vsg at ff_hot, so a full-scale pulse
       at code 15 runs into VDD.
     - Gain moved to stage 2 (R3/R2 = 4, R1/Rd = 3.27).
     - ``pulse`` bench at every corner, row ``stage1_headroom`` (VDD minus the highest V1
       at 50 fC with the trimmed codes, at least 150 mV): 180 mV at ff_hot. At ff_hot the
       untrimmed gain code 15, which the trim does not choose there, leaves 135 mV without
       clipping.

Review of the first transistor cut
----------------------------------

The first transistor cut was reviewed by reading its netlists and running operating points
and short transients on copies. Its findings (C1 to C7) changed four budgets of the plan:
the preamplifier's open-loop gain, the speed of the shaper amplifiers, the centring of the
time-constant trim and the reset's reference. The change of the reset's reference was itself
reviewed by a fresh reviewer who had only the specification and the changed plan (RV1 to
RV4).

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - serious
     - The preamplifier's gain-boost pair sits out of saturation and its load has 2 mV of
       Vds − Vdsat at tt, for an open-loop gain of 1,800 to 4,100. The charge lost to the
       input moves the trimmed gain 4 % low at ff, 85 °C, 1.08 V with 5 pF and 2.7 % from
       1 to 10 pF.
     - The folded cascode was resized around a smaller input device (two halves of 180 µm at 100 µA each): sink 360/2 µm, cascode 200/0.5 µm, load 90/1 µm at 24 µA, boost pair 48/2 µm on a 60 µA tail, and the fold node set at 6/17 of VREF1.
     - Bench ``csa_swing`` of the csa's own sign-off configuration, which opens the loop at IN and reads the gain at 1 Hz, and row ``cascode_margin`` (the smallest Vds − Vdsat of the folded cascode's devices at rest and through 50 fC, at least 50 mV). With the drawn csa extracted the gain is 4,538 to 5,391 at tt, ss_cold and ff_hot, because the reset and its 32 copies load OUTP in their linear region and bound it near gm1/(33 g). After three recorded attempts (design failures note) the margin is 47.5 mV at ss_cold (xmp3) and 51.6 mV at ff_hot. Both stay open and are listed in ``signoff/pending``.
   * - C2
     - serious
     - The output stage's loop crosses unity near 4.6 MHz, a loop gain near 14 at the
       shaping frequency of 325 kHz, so the amplifiers add some 10 % to the peaking time
       and gain, which the trim at 27 °C cannot follow over temperature.
     - Stage 1 has a 1 pF Miller capacitance with a 2 kΩ zero resistor, and the output stage no COUT, a 1.2 pF Miller capacitance with a 2.2 kΩ nulling resistor and about 210 µA in its output device.
     - Rows ``shaper1_loop_gain`` and ``shaper2_loop_gain`` (loop gain at 325 kHz at least
       50, worst of gain codes 0, 8 and 15) at every corner. On the schematic before the noise rework: 64.7 and 51.9 at ff_hot, phase margins 48 to 53°. The faster output stage raised its ENC share, see the design failures note.
   * - C3
     - serious
     - TAU code 3 peaks at 1.11 µs at tt, and the trim takes the end of the code range at
       ss, so the range does not cover the RC crossings.
     - Time constants rescaled so that code 3 is nominal, with 8.5 % steps (0.745 to 1.34 of nominal).
     - Pulse bench, schematic: code 3 peaks at 1.009 µs at tt. A deck at 20 fC, gain code 8, run once outside CI: at ss, 85 °C, 1.08 V with wcs passives codes 1 and 0 give 1.033 and 0.935 µs, at ff, −20 °C, 1.32 V with bcs passives codes 6 and 7 give 0.986 and 1.045 µs, so one code is left at each end.
   * - C4
     - serious
     - The reset's Isat is set by a replica whose source is VREF1, while the reset's source
       is IN. At ff_hot they are 22 mV apart, Isat is 1.45 times the DC current at IN, and
       the ENC, the start-up and the reset drop miss their limits.
     - A follower of IN carries the replica's source (see RV1 to RV4).
     - Rows ``reset_drop``, ``startup`` and ``enc`` at every corner. Schematic, dc and startup benches and an operating-point deck: Isat is 2.8, 3.6 and 4.5 times the DC current at IN at tt, ss_cold and ff_hot and 1.8 times at ff, 85 °C, 1.08 V, where the drop is 25.8 mV.
   * - C5
     - serious
     - At ff_hot and 50 fC the first stage's drive device runs 20 mV out of saturation, and
       at ff, 85 °C, 1.08 V both stages' input devices leave saturation at rest, while
       ``stage1_headroom`` passes.
     - The gain moved further to the output stage (R1/Rd 2.76, R3/R2 4.5), wider stage 1 loads and a degenerated output-stage mirror.
     - Row ``stage_saturation``: the smallest Vds − Vdsat of every signal-path device of
       both stages, over rest and a 50 fC pulse with the trimmed codes, at least 50 mV
       (pulse bench, figure ``vds_margin_mv``, the device in ``saturation.txt``). Schematic, before the noise rework: at least 52.7 mV at tt, ss_cold, ff_hot and ff, 85 °C, 1.08 V.
   * - C6
     - serious
     - With all 32 copies removed the 50 fC undershoot still passes, because the reset
       saturates at 50 fC. At 2 fC, where it stays linear, tt reads 12.2 % without the
       copies and 0.07 % with them, so no row covered the pole-zero network.
     - Rows ``undershoot_small`` and ``undershoot_small_mismatch`` (2 fC with the trimmed
       codes, at most 2 %, every corner and 16 samples).
     - Pulse bench, schematic: 0.012 % at tt, 0.62 % at ss_cold, 3e-5 % at ff_hot; the worst of 16 mismatch samples 0.92 % at tt (1.94 % in a run at ss_cold). The planted fault ``pz_copies_on_fb`` moves the copies' strap from X to FB
       in the netlist and the drawing, and the row catches it.
   * - C7
     - minor
     - Gate leakage lifts the filtered sink bias at ff_hot, the 2 µm bias mirrors copy
       10 % high, the fold node is set by a resistor that does not follow the sink's
       Vdsat, xmnr leaves saturation at ss_cold, the VREF2 divider loads VREF1, stage 1
       carries wrong drain perimeters, and several decks drive CAL with no source
       resistance.
     - The triode bias filters take their gates from a low bias in place of VDD (sink-gate shift at ff_hot −0.3 mV against +58 mV). PMOS mirrors of 10 µm and self-cascoded NMOS mirrors copy within 1.4 %. The fold node is a share of VREF1. xmnr runs from a long weak-inversion chain and keeps saturation at ss_cold. One 40 µA VREF1 replica feeds the divider, which moves VREF1 by 1 to 4 mV, because a separate replica leg for the divider doubled the bias noise (design failures note). Every MOS of the shaper and bias carries the junction areas and perimeters of its finger count. CAL passes through 1 kΩ in every deck.
     - dc bench at every corner (``in_vref1_mv`` −3.1, −4.5 and +1.5 mV at tt, ss_cold and ff_hot), an operating point of the bias block (IBC 10.08 µA at tt), and the crossing runs.
   * - RV1
     - serious
     - ENC at ff_hot with the reset referred to IN: an Isat of twice the DC current makes
       the reset read about 194 e and the parallel noise alone about 250 e, so the total
       passes 300 e.
     - Isat at 1.8 times the largest DC current at IN (0.52 nA against 0.29 nA at ff,
       85 °C, 1.08 V), the most that the ENC allows, held against the 30 mV drop limit.
       The input device was cut to 180 µm² of gate, which lowers the gate current that
       sets the Isat floor.
     - ``enc`` and ``reset_drop`` rows at every corner; dc bench at ff, 85 °C, 1.08 V in
       the crossing runs (25.8 mV on the schematic).
   * - RV2
     - serious
     - At 2 fC the reset stays linear, so the code's residue of the pole-zero ratio gives
       an ordinary tail, up to 1.8 % at code 15 and past 2 % with the copies 6 % weaker
       than Mf.
     - VREF1 held within a few mV of IN. The copies were not made to follow the trim
       code, because the rows hold at the trimmed codes.
     - Rows ``undershoot_small`` and ``undershoot_small_mismatch``, which see only the
       excursion against the pulse, and rows ``tail`` and ``tail_small`` (at most 2 % at 50
       and 2 fC), which take the largest excursion either way from six peaking times after
       the charge to the end of the 300 µs record. Pulse bench, extracted csa, commit
       5b7fd6d: at 2 fC 0.04 % at tt, −0.74 % at ss_cold and +0.84 % at ff_hot (positive
       along the pulse), at 50 fC 0.04 %, −0.16 % and +0.20 %.
   * - RV3
     - serious
     - With the replica's source following IN, a high IN after the supply ramp gets no
       extra reset current, and its return takes 2.2 to 2.8 ms at 10 pF.
     - A soft clamp sinks the follower's surplus once VRS passes VREF1 by about 40 mV
       (VRS reaches VREF1 + 61 to 64 mV with IN 150 mV high), and two bypasses charge the
       slow bias-filter nodes at power-up.
     - Row ``startup`` at every corner (274, 446 and 247 µs at tt, ss_cold and ff_hot on
       the schematic) and 632 µs at ff, 85 °C, 1.08 V in the crossing runs.
   * - RV4
     - minor
     - The follower sources the replica current, so VRS sits 4 to 6.5 mV below IN, which
       raises Isat.
     - A matched PMOS source feeds the replica current into VRS, so the follower carries
       only the error (VRS − IN −1.5 to +3.0 mV).
     - Operating-point deck of the csa at every corner, run once outside CI.
   * - RW1
     - serious
     - ENC at ff_hot with the faster output stage: 317 e at gain code 3, TAU code 6, of
       which about 110 e lies between 2 and 100 MHz, all from the output stage, whose noise
       reaches OUT unfiltered up to its loop crossover of 40 to 60 MHz.
     - The output stage's compensation is a 0.6 pF direct Miller capacitance with a tee of two 6.9 pF capacitors and 10 kΩ to VDD, which adds 3.5 pF above about 1 MHz, so the crossover falls to about 18 MHz and no nulling resistor is needed. R2 and R3 were halved. The band-limiting resistor in series with OUT was not built.
     - Row ``enc`` at every corner. Noise bench: 299.7 e at ff_hot on the schematic (was 318.8 e); 294.3 e with the drawn preamplifier extracted in the CI run of commit 0472822, and 281 to 289 e at the hot crossings (Crossings note).
   * - RW2
     - serious
     - Reset drop at ff, 85 °C, 1.08 V: 27.4 mV matched with Isat 1.70 times the DC
       current, and past 30 mV at about one sigma of the reset's and the follower's
       combined offset (3.3 mV).
     - Isat stays at 1.8 times the DC current, because 2.0 times gave 300.8 e at ff_hot before the noise rework, and the follower's pair stays 1/4 µm. The shortfall against twice the DC current is listed in ``signoff/pending``.
     - Row ``reset_drop_mismatch``: the dc bench under 16 mismatch samples at ff, 85 °C, 1.08 V, at most 30 mV in every sample. With the drawn preamplifier extracted, 18.6 to 26.9 mV over the samples in the CI run of commit bb1e2df, and 22.4 mV matched with 21.3 to 28.95 mV over 16 samples (sigma 2.4 mV) in a run outside CI on the preamplifier of commit 91b3b68, before its load was changed (``signoff sim benches/crossings.toml dc --corner ff_hot_low --samples 16``).
   * - RW3
     - minor
     - The output stage's loop gain at 325 kHz with the TAU code that the trim picks at
       27 °C falls to 38.4 at ss, 85 °C, 1.08 V and 44.2 at tt, 85 °C, 1.08 V.
     - The tee's resistor cut to 4.2 kΩ, the direct Miller part to 0.5 pF, and the output sink widened to 260 µA at tt for the phase margin (design failures note, "Output-stage loop gain at the hot crossings").
     - Row ``shaper2_loop_gain`` at every corner, and the sh2_loop bench in the crossing run of commit 530deea with the drawn preamplifier extracted: 54.6 at ss, 85 °C, 1.08 V with wcs passives and 67.1 at ff, 85 °C, 1.32 V with wcs passives, phase margin at least 52.5° (Crossings note).
   * - RW4
     - minor
     - At ss, 85 °C, 1.08 V with bcs capacitors, 50 fC leaves the preamplifier cascode xmc1
       39 mV of Vds − Vdsat, a second case of the folded cascode's shortfall (C1).
     - The longer cascoded load (xmp4 450/1.5 µm) and its retuned bias, as in C1.
     - Row ``cascode_margin`` at tt, ss_cold and ff_hot, and ``csa_swing`` at the crossings (extracted) and at this case: at ss, 85 °C, 1.08 V with bcs passives xmc1 keeps 49.9 mV (was 39 mV) and xmn1 48.9 mV, and at ss_hot_wcs xmn1 49.3 mV. Listed in ``signoff/pending`` with C1.

Review of the buffered preamplifier
-----------------------------------

The second revision of the plan puts a unity-gain buffer inside the preamplifier's loop, so
that the trimmed gain holds from 1 to 10 pF. It was read by one more reviewer who had no part
in it, with the specification, the plan and the built netlists, and its findings DR14 and DR15
were fixed in the plan before the buffer was built. The buffer was built as the plan describes,
with a PMOS input pair of low current density in place of a complementary pair (design
failures note, "Buffer inside the preamplifier's loop"), so no further review was needed.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR14
     - serious
     - The buffer's input window had been given as 0.55 to 0.8 V, while OUTP rests at 0.56 V
       at ss_cold and 0.95 V at ff_hot, falls to 0.36 V with 50 fC and rises to about 1.15 V
       with 50 fC of the opposite sign. A single pair at a normal current density does not
       fit.
     - Window stated as 0.36 to 0.95 V and 1.15 V with opposite charge. The buffer is a PMOS
       pair of 1800/0.5 µm at about 0.025 µA/µm on a 90 µA tail with an NMOS mirror, sized
       against the window first, and its recovery from opposite charge is shown.
     - ``csa_swing`` of ``signoff/csa.toml`` prints the buffer's smallest Vds − Vdsat at rest
       and through 50 fC (row ``buffer_margin``, at least 50 mV) and through 50 fC of the
       opposite sign (``buffer_margin_opposite_mv``, printed). ``recovery`` bench, row
       ``recovery``: 20 fC 20 µs after −50 fC within 2 % of a lone 20 fC. CI run of commit
       564eb71, extracted: buffer margin 64.2, 61.9 and 55.2 mV at tt, ss_cold and ff_hot, and
       −89.8, −78.1 and −103.3 mV with opposite charge, which is listed in ``signoff/pending``;
       recovery within 0.07 %.
   * - DR15
     - serious
     - A loop-gain budget of 20 at 325 kHz with 10 pF puts the crossover with 1 pF at 26 to
       36 MHz, where the folding node and a buffer pole at three times the crossover leave
       about 51°, under the locked 55°.
     - The in-band budget follows from the 1 % aim: at least 10 at 325 kHz with 10 pF and a
       phase within 20° of −90°. Cc is 1.8 pF with the buffer's input, in series with 2 kΩ,
       whose zero near 40 MHz takes back the phase that the buffer costs at the 1 pF
       crossover.
     - ``csa_loop`` deck, one for both configurations, prints the loop's magnitude and phase
       at 325 and 650 kHz at gain codes 0, 8 and 15, rows ``csa_loop_gain`` (at least 10 with
       10 pF) and ``csa_loop_phase`` (at most 20° from −90° with 1 and 10 pF), and the
       phase-margin rows. ``trim`` bench, rows ``gain_trimmed_1p`` and ``gain_trimmed_10p``
       (9.7 to 10.3 mV/fC with the codes trimmed at 5 pF), and the stretch row
       ``gain_cdet_spread`` for the 1 % aim. CI run of commit 564eb71, extracted: loop gain
       13.4, 14.7 and 12.0 at tt, ss_cold and ff_hot with 10 pF, phase at most 9.3° from −90°,
       phase margin at least 60.3°, trimmed gain 9.88 to 10.07 mV/fC at 1 and 10 pF, spread at
       most 0.5 %.
