Crossings
=========

Each row's shortest bench was run once outside CI at the crossings of the specified ranges, by
``make crossings`` (configuration ``benches/crossings.toml``, the sign-off configuration with
these corners added). The run was made on commit 741196b, on the schematic of every block and
without the preamplifier's estimated wire loads, which its drawing replaced, before the
output-stage noise rework. Mismatch rows were left out (``--samples 0``).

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

.. list-table:: Results (schematic, commit 741196b)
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
     - 308.9
     - 254.1
     - 309.4
     - 270.1
     - 279.5
     - 298.2
     - 261.4
   * - ``gain_trimmed``
     - 9.7 to 10.3 mV/fC
     - 9.85
     - 9.928
     - 9.951
     - 10.02
     - 9.905
     - 9.898
     - 9.961
   * - ``peaking_time``
     - 0.8 to 1.2 µs
     - 1.056 to 1.067
     - 0.9699 to 0.9759
     - 1.041 to 1.051
     - 1.029 to 1.041
     - 1.001 to 1.007
     - 1.053 to 1.066
     - 1.023 to 1.028
   * - ``inl``
     - ≤ 1 %
     - 0.111
     - 0.124
     - 0.117
     - 0.106
     - 0.121
     - 0.109
     - 0.143
   * - ``undershoot``
     - ≤ 2 %
     - 0
     - 0.0002323
     - 0.1631
     - 0.1215
     - 0.0001759
     - 0.1272
     - 0.0003129
   * - ``preamp_phase_margin``
     - ≥ 55°
     - 75.37
     - 78.59
     - 76.19
     - 76.02
     - 77.4
     - 75.04
     - 78.33
   * - ``power``
     - ≤ 1.5 mW
     - 0.8444
     - 0.7986
     - 1.105
     - 0.9411
     - 0.9411
     - 0.7996
     - 1.105
   * - ``function_corners``
     - 8 to 12 mV/fC
     - 11.01
     - 11.16
     - 9.231
     - 9.234
     - 11.22
     - 9.186
     - 11.23
   * - ``shaper1_phase_margin``
     - ≥ 45°
     - 51.99
     - 50.24
     - 53.48
     - 53.02
     - 49.63
     - 57.47
     - 45.49
   * - ``shaper2_phase_margin``
     - ≥ 45°
     - 49.77
     - 50.95
     - 52.24
     - 54.52
     - 49.19
     - 58.77
     - 44.47
   * - ``startup``
     - ≤ 1000 µs
     - 692.2
     - 396.3
     - 445.6
     - 298.4
     - 260.9
     - 573.7
     - 116.8
   * - ``reset_drop``
     - ≤ 30 mV
     - 26.63
     - 8.242
     - 7.751
     - 12.45
     - 12.45
     - 11.67
     - 11.33
   * - ``baseline``
     - ≤ 50 mV
     - 28.33
     - 18.91
     - 28.79
     - 22.34
     - 22.34
     - 26.38
     - 19.93
   * - ``stage1_headroom``
     - ≥ 150 mV
     - 204.5
     - 357
     - 206.1
     - 289.5
     - 290
     - 301.5
     - 264.8
   * - ``stage_saturation``
     - ≥ 50 mV
     - 52.71
     - 118.9
     - 53.02
     - 137.2
     - 137.2
     - 69.82
     - 149.3
   * - ``undershoot_small``
     - ≤ 2 %
     - 0
     - 0.009083
     - 0.5646
     - 0.5081
     - 0.008253
     - 0.4558
     - 0.009033
   * - ``shaper1_loop_gain``
     - ≥ 50
     - 61.05
     - 87.45
     - 61.14
     - 70.06
     - 79.23
     - 55.45
     - 100.2
   * - ``shaper2_loop_gain``
     - ≥ 50
     - 46.48
     - 56.61
     - 52.53
     - 52.21
     - 56.69
     - 42.73
     - 70.19
   * - ``cal_width``
     - ≤ 0.5 %
     - 0.673
     - 0.000889
     - 0.00319
     - 0.00302
     - 0.0054
     - 0.0045
     - 6.64e-06

Four cases missed in that run. The ENC read 308.9 e at ff_hot_low and 309.4 e at ff_wcs,
for the output-stage noise that the design review records as RW1. The output stage's phase
margin was 44.47° at ff_cold_bcs, and its loop gain at 325 kHz 46.5 at ff_hot_low and 42.7 at
ss_hot_wcs (RW3). The test pulse after a short CAL differed by 0.673 % from the one after a
long CAL at ff_hot_low, against 0.5 %.

Rerun after the noise rework
----------------------------

The benches of those cases were run again at four crossings on commit 21b3d0a, with the drawn
preamplifier extracted and the other blocks as schematics (``signoff sim benches/crossings.toml
noise sh2_loop cal_width --corner ff_hot_low,ff_wcs,ss_hot_wcs,ff_cold_bcs --samples 0``).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ff_wcs
     - ss_hot_wcs
     - ff_cold_bcs
   * - ``enc``
     - ≤ 300 e
     - 286.9
     - 288.6
     - 281.4
     - 244.5
   * - ``shaper2_phase_margin``
     - ≥ 45°
     - 55.65
     - 56.13
     - 59.03
     - 51.98
   * - ``shaper2_loop_gain``
     - ≥ 50
     - 52.03
     - 49.03
     - 40.2
     - 77.57
   * - ``cal_width``
     - ≤ 0.5 %
     - 0.0147
     - 0.00977
     - 0.0174
     - 0.0078

The output stage's loop gain at 325 kHz still misses at ss_hot_wcs and ff_wcs and stands in
``signoff/pending`` under ``crossings``. The other benches were not run again at the
crossings since the noise rework and the new drawing.
