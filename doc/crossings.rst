Crossings
=========

Each row's shortest bench was run once outside CI at the crossings of the specified ranges, by
``make crossings`` (configuration ``benches/crossings.toml``, the sign-off configuration with
these corners added). The last run was made on commit 530deea, with the drawn preamplifier
extracted and the other blocks as schematics, after the output stage's loop-gain change and
the preamplifier's new load. Mismatch rows were left out (``--samples 0``). The run took
55 minutes on 8 cores.

After this run one fixed unit of the trim array moved from ground to OUTP (commit 17bcda6),
which raises the gain before trim by about 2 % at every corner. Only the trim bench was run
again on it, at the two ends of the crossings' gain: it picks gain code 14 at tt_capwcs and 3
at tt_capbcs, for 10.02 and 10.00 mV/fC. The other rows were not run again at the crossings.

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

.. list-table:: Results (drawn preamplifier extracted, commit 530deea)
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
     - 288.4
     - 241.2
     - 289.7
     - 256.8
     - 262.8
     - 281.8
     - 246.4
   * - ``gain_trimmed``
     - 9.7 to 10.3 mV/fC
     - 9.93
     - 10.03
     - 9.97
     - 10.02
     - 10
     - 9.92
     - 10.05
   * - ``peaking_time``
     - 0.8 to 1.2 µs
     - 1.01 to 1.02
     - 0.985 to 0.994
     - 1.06 to 1.07
     - 1.05 to 1.06
     - 1.02 to 1.03
     - 1.07 to 1.08
     - 0.974 to 1.01
   * - ``inl``
     - ≤ 1 %
     - 0.0898
     - 0.151
     - 0.127
     - 0.133
     - 0.113
     - 0.129
     - 0.144
   * - ``undershoot``
     - ≤ 2 %
     - 0
     - 0
     - 0.198
     - 0.165
     - 0
     - 0.164
     - 0
   * - ``preamp_phase_margin``
     - ≥ 55°
     - 76.60
     - 79.30
     - 77.42
     - 76.33
     - 78.01
     - 75.34
     - 79.04
   * - ``power``
     - ≤ 1.5 mW
     - 0.95
     - 0.896
     - 1.25
     - 1.06
     - 1.06
     - 0.898
     - 1.24
   * - ``function_corners``
     - 8 to 12 mV/fC
     - 10.70
     - 10.79
     - 8.97
     - 8.98
     - 10.84
     - 8.93
     - 10.85
   * - ``shaper1_phase_margin``
     - ≥ 45°
     - 53.29
     - 55.31
     - 60.66
     - 60.36
     - 56.00
     - 59.92
     - 55.95
   * - ``shaper2_phase_margin``
     - ≥ 45°
     - 54.87
     - 55.20
     - 56.45
     - 56.77
     - 54.48
     - 58.61
     - 52.46
   * - ``startup``
     - ≤ 1000 µs
     - 725.3
     - 400.0
     - 538.0
     - 307.8
     - 273.1
     - 579.9
     - 160.4
   * - ``reset_drop``
     - ≤ 30 mV
     - 22.43
     - 7.12
     - 9.21
     - 10.44
     - 10.44
     - 10.04
     - 9.67
   * - ``baseline``
     - ≤ 50 mV
     - 30.04
     - 20.57
     - 30.49
     - 24.05
     - 24.05
     - 28.74
     - 21.08
   * - ``stage1_headroom``
     - ≥ 150 mV
     - 205.6
     - 356.8
     - 207.1
     - 290.6
     - 289.9
     - 302.4
     - 265.4
   * - ``stage_saturation``
     - ≥ 50 mV
     - 52.25
     - 113.2
     - 53.02
     - 136.6
     - 137.3
     - 66.85
     - 149.3
   * - ``undershoot_small``
     - ≤ 2 %
     - 0.0046
     - 0
     - 0.696
     - 0.674
     - 0
     - 0.579
     - 0.0017
   * - ``shaper1_loop_gain``
     - ≥ 50
     - 51.91
     - 78.72
     - 56.70
     - 65.41
     - 71.00
     - 51.91
     - 89.22
   * - ``shaper2_loop_gain``
     - ≥ 50
     - 59.96
     - 73.53
     - 67.10
     - 67.36
     - 73.25
     - 54.58
     - 90.17
   * - ``cal_width``
     - ≤ 0.5 %
     - 0.0226
     - 0.0114
     - 0.0174
     - 0.0185
     - 0.0204
     - 0.0244
     - 0.0104

Every row is met at every crossing. The output stage's loop gain at 325 kHz, which missed at
ss_hot_wcs and ff_wcs before, is 54.6 and 67.1 (design failures note, "Output-stage loop
gain at the hot crossings"). The tightest cases are the ENC at ff_wcs (289.7 e), stage 1's
loop gain at ff_hot_low (51.9) and the stage margin at ff_hot_low (52.3 mV, stage 1's XINM).

The preamplifier's own bench ``csa_swing`` belongs to the csa's configuration and was run at
the crossings by hand on the same circuit, extracted. Its cascode margin is 56.3 mV at
ff_hot_low, 47.5 mV at ss_bcs (xmp3), 51.8 mV at ff_wcs, 55.6 mV at tt_capwcs and tt_capbcs,
49.3 mV at ss_hot_wcs (xmn1) and 56.2 mV at ff_cold_bcs, against the 50 mV of the design
review. The two misses are listed in ``signoff/pending``.

The rows ``tail`` and ``tail_small`` came after that run. The trimmed part of the pulse bench
was run for them at every crossing on commit cdc9f8c, extracted, and both rows are met. A
positive share lies along the pulse. The 2 fC tail follows the trimmed gain code, code 3
giving it along the pulse and code 14 against it (design failures note, "Pole-zero tail over
the gain codes").

.. list-table:: Tails (drawn preamplifier extracted, commit cdc9f8c)
   :header-rows: 1

   * - Crossing
     - Gain code
     - ``tail``, 50 fC
     - ``tail_small``, 2 fC
   * - ff_hot_low
     - 3
     - +0.144 %
     - +0.552 %
   * - ss_bcs
     - 3
     - +0.179 %
     - +0.926 %
   * - ff_wcs
     - 14
     - −0.198 %
     - −0.701 %
   * - tt_capwcs
     - 14
     - −0.165 %
     - −0.673 %
   * - tt_capbcs
     - 3
     - +0.182 %
     - +0.818 %
   * - ss_hot_wcs
     - 14
     - −0.164 %
     - −0.575 %
   * - ff_cold_bcs
     - 3
     - +0.197 %
     - +0.954 %

At the lowest supply the output carries the specified 0.5 V swing at the trimmed code. A
higher gain code with 50 fC asks for more, and in pulse runs at ff_hot_low the output stage's
sink XM7 kept 9.3 mV of Vds − Vdsat at code 9 and left saturation at code 15 (pulse bench,
extracted, run outside this table).

Earlier runs
------------

The first run, on commit 741196b with every block as a schematic, missed four cases: the ENC
at ff_hot_low (308.9 e) and ff_wcs (309.4 e), the output stage's phase margin at ff_cold_bcs
(44.5°), its loop gain at ff_hot_low (46.5) and ss_hot_wcs (42.7), and the test pulse after a
short CAL at ff_hot_low (0.673 %). The output-stage noise rework and the CAL source
resistance closed all but the loop gain, which a rerun on commit 21b3d0a left at 40.2 at
ss_hot_wcs and 49.0 at ff_wcs.
