Crossings
=========

Each row's shortest bench was run once outside CI at the crossings of the specified ranges, by
``make crossings`` (configuration ``benches/crossings.toml``, the sign-off configuration with
these corners added). The last run was made on commit 3646c5a, the buffered preamplifier with
its folding branch at half current and the shorter start-up bypass, drawn and extracted, with
the other blocks as schematics. Mismatch rows were left out (``--samples 0``). The run took
56 minutes on 7 of the 8 cores.

.. list-table:: Corners
   :header-rows: 1

   * - Name
     - Process
     - VDD
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 °C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - −20 °C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 °C
     - wcs
   * - tt_capwcs
     - tt
     - 1.2 V
     - 27 °C
     - cap wcs
   * - tt_capbcs
     - tt
     - 1.2 V
     - 27 °C
     - cap bcs
   * - ss_hot_wcs
     - ss
     - 1.08 V
     - 85 °C
     - wcs
   * - ff_cold_bcs
     - ff
     - 1.32 V
     - −20 °C
     - bcs

.. list-table:: Results (drawn preamplifier extracted, commit 3646c5a)
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - tt_capwcs
     - tt_capbcs
     - ss_hot_wcs
     - ff_cold_bcs
   * - ``enc``
     - ≤ 300 e
     - 286.5
     - 239.6
     - 289.3
     - 256
     - 260.6
     - 281.3
     - 245.2
   * - ``gain_trimmed``
     - 9.7 to 10.3 mV/fC
     - 10.03
     - 10.08
     - 9.898
     - 9.908
     - 10.07
     - 9.878
     - 10.07
   * - ``gain_trimmed_1p``
     - 9.7 to 10.3 mV/fC
     - 10.06
     - 10.1
     - 9.917
     - 9.929
     - 10.09
     - 9.9
     - 10.09
   * - ``gain_trimmed_10p``
     - 9.7 to 10.3 mV/fC
     - 10
     - 10.05
     - 9.88
     - 9.888
     - 10.04
     - 9.854
     - 10.05
   * - ``peaking_time``
     - 0.8 to 1.2 µs
     - 1.04 to 1.05
     - 1.02 to 1.02
     - 1.02 to 1.03
     - 1.01 to 1.02
     - 0.985 to 0.988
     - 1.03 to 1.04
     - 1.01 to 1.01
   * - ``inl``
     - ≤ 1 %
     - 0.0945
     - 0.153
     - 0.12
     - 0.139
     - 0.123
     - 0.112
     - 0.163
   * - ``undershoot``
     - ≤ 2 %
     - 0
     - 0
     - 0.1158
     - 0.09669
     - 0
     - 0.0955
     - 0.0001497
   * - ``preamp_phase_margin``
     - ≥ 55°
     - 58.69
     - 61.18
     - 60.32
     - 59.94
     - 60.83
     - 57.7
     - 62.92
   * - ``csa_loop_gain``
     - ≥ 10
     - 11.45
     - 13.71
     - 12.85
     - 13.84
     - 13
     - 11.63
     - 15.24
   * - ``csa_loop_phase``
     - ≤ 20°
     - 9.111
     - 10.39
     - 7.355
     - 8.133
     - 9.461
     - 7.633
     - 9.953
   * - ``shaper1_phase_margin``
     - ≥ 45°
     - 53.25
     - 55.29
     - 60.65
     - 60.34
     - 55.98
     - 59.9
     - 55.93
   * - ``shaper2_phase_margin``
     - ≥ 45°
     - 54.87
     - 55.2
     - 56.45
     - 56.77
     - 54.48
     - 58.61
     - 52.46
   * - ``shaper1_loop_gain``
     - ≥ 50
     - 50.69
     - 77.23
     - 55.39
     - 63.99
     - 69.47
     - 50.63
     - 87.59
   * - ``shaper2_loop_gain``
     - ≥ 50
     - 59.98
     - 73.54
     - 67.12
     - 67.37
     - 73.26
     - 54.59
     - 90.17
   * - ``startup``
     - ≤ 1000 µs
     - 515.7
     - 264.9
     - 345.8
     - 186.8
     - 175.8
     - 282.7
     - 140.4
   * - ``function_corners``
     - 8 to 12 mV/fC
     - 10.72
     - 10.74
     - 8.847
     - 8.861
     - 10.77
     - 8.833
     - 10.79
   * - ``reset_drop``
     - ≤ 30 mV
     - 21.19
     - 6.931
     - 8.844
     - 10.09
     - 10.09
     - 9.739
     - 9.279
   * - ``baseline``
     - ≤ 50 mV
     - 29.53
     - 20.16
     - 29.87
     - 23.5
     - 23.5
     - 28.21
     - 20.48
   * - ``stage1_headroom``
     - ≥ 150 mV
     - 201
     - 353.9
     - 205.1
     - 289.3
     - 286.7
     - 300
     - 262.6
   * - ``stage_saturation``
     - ≥ 50 mV
     - 52.25
     - 109.9
     - 53.02
     - 136.5
     - 137.1
     - 69.25
     - 149.3
   * - ``undershoot_small``
     - ≤ 2 %
     - 0
     - 0.004784
     - 0.3634
     - 0.3475
     - 0.006343
     - 0.3073
     - 0.005746
   * - ``tail``
     - ≤ 2 %
     - 0.1791
     - 0.2216
     - 0.1158
     - 0.09669
     - 0.2164
     - 0.0955
     - 0.2359
   * - ``tail_small``
     - ≤ 2 %
     - 0.7478
     - 1.131
     - 0.3634
     - 0.3475
     - 1.004
     - 0.3073
     - 1.231
   * - ``cal_width``
     - ≤ 0.5 %
     - 0.081
     - 0.0491
     - 0.0958
     - 0.081
     - 0.0689
     - 0.105
     - 0.0433
   * - ``recovery``
     - ≤ 2 %
     - 0.0849
     - 0.0406
     - 0.108
     - 0.0867
     - 0.0601
     - 0.128
     - 0.0352
   * - ``power``
     - ≤ 1.5 mW
     - 1.038
     - 0.973
     - 1.362
     - 1.154
     - 1.154
     - 0.9789
     - 1.358

Every row of the specification is met at every crossing. The project's own ENC aim of 285 e is
missed at ff_hot_low (286.5 e) and ff_wcs (289.3 e), as at ff_hot, and stays listed in
``signoff/pending``. The trimmed gain moves by at most 0.54 % from 1 to 10 pF (ff_hot_low), and
the preamplifier's phase margin is smallest at ff_hot_low with 1 pF at gain code 0 (58.7°),
where its loop gain at 325 kHz with 10 pF is 11.5. The tails at 2 fC are 0.31 to 1.23 %, largest
at ff_cold_bcs, where the trim picks gain code 5. The preamplifier's own bench ``csa_swing``
belongs to the csa's configuration and was not run at the crossings on this commit.

Earlier runs
------------

The run before the buffer, on commit 530deea, met every row at every crossing, with the ENC
at 289.7 e at ff_wcs, and ``csa_swing`` run by hand there found the cascode margin at 47.5 mV
at ss_bcs and 49.3 mV at ss_hot_wcs. The tails at the crossings were run on commit cdc9f8c,
before the buffer, and were at most 0.95 % at 2 fC.

At the lowest supply the output carries the specified 0.5 V swing at the trimmed code. A
higher gain code with 50 fC asks for more, and in pulse runs at ff_hot_low the output stage's
sink XM7 kept 9.3 mV of Vds − Vdsat at code 9 and left saturation at code 15 (pulse bench,
extracted, run outside this table).

The first run, on commit 741196b with every block as a schematic, missed four cases: the ENC
at ff_hot_low (308.9 e) and ff_wcs (309.4 e), the output stage's phase margin at ff_cold_bcs
(44.5°), its loop gain at ff_hot_low (46.5) and ss_hot_wcs (42.7), and the test pulse after a
short CAL at ff_hot_low (0.673 %). The output-stage noise rework and the CAL source
resistance closed all but the loop gain, which a rerun on commit 21b3d0a left at 40.2 at
ss_hot_wcs and 49.0 at ff_wcs.
