Noise floor
===========

The ENC at 5 pF is set at ff_hot, where the input device's gate tunnelling current and the
reset that returns it are largest. The table gives the shares that the noise bench printed at
ff_hot, in electrons, added in quadrature over each group of devices, before and after the
folding branch was set to half its current (commits d975c54 and 932d1b3, design failures
note, "Noise margin at ff_hot"). The schematic columns simulate the csa as a schematic
(``--schematic``), the extracted columns the drawn csa, and the other blocks are schematics in
both. The shares are grouped from the bench's log by device, the fingers of the extracted csa by
their nets, and each sum is within 0.5 % of the bench's ENC.

.. list-table::
   :header-rows: 1

   * - Source
     - before, schematic
     - before, extracted
     - after, schematic
     - after, extracted
   * - input device, 1/f
     - 135.7 e
     - 136.2 e
     - 135.6 e
     - 135.9 e
   * - input device, white
     - 92.2 e
     - 94.9 e
     - 92.6 e
     - 95.2 e
   * - input device, gate current and induced gate noise
     - 102.9 e
     - 89.5 e
     - 103.1 e
     - 89.5 e
   * - reset Mf
     - 121.3 e
     - 117.3 e
     - 122.5 e
     - 118.1 e
   * - detector leakage, 100 pA
     - 28.3 e
     - 27.5 e
     - 28.3 e
     - 27.5 e
   * - front end together
     - 230.3 e
     - 223.8 e
     - 231.1 e
     - 224.2 e
   * - folding sink xmn1
     - 93.2 e
     - 95.5 e
     - 91.1 e
     - 93.1 e
   * - sink filter and bypass xfn1, xfn2, xst
     - 50.6 e
     - 49.3 e
     - 48.0 e
     - 46.6 e
   * - load xmp3 (with xmp4 and xmc1)
     - 46.0 e
     - 47.4 e
     - 34.7 e
     - 35.6 e
   * - gain boost xmb1 to xmb4, xmbt
     - 45.3 e
     - 47.1 e
     - 43.6 e
     - 45.0 e
   * - load filter xfp1 to xfp3, xsp
     - 35.5 e
     - 35.2 e
     - 20.7 e
     - 20.4 e
   * - preamplifier bias mirrors and diodes
     - 13.9 e
     - 16.9 e
     - 12.8 e
     - 14.9 e
   * - fold reference
     - 8.7 e
     - 8.6 e
     - 8.4 e
     - 8.2 e
   * - folded cascode together
     - 130.2 e
     - 132.7 e
     - 119.9 e
     - 121.8 e
   * - pole-zero copies
     - 25.9 e
     - 24.4 e
     - 25.9 e
     - 24.3 e
   * - reset replica, follower and clamp
     - 19.3 e
     - 19.3 e
     - 19.2 e
     - 19.2 e
   * - stage 1, Rd and R1 with their switches
     - 99.6 e
     - 99.0 e
     - 99.6 e
     - 98.6 e
   * - stage 1, amplifier
     - 47.8 e
     - 48.5 e
     - 47.8 e
     - 48.2 e
   * - stage 2
     - 74.1 e
     - 75.1 e
     - 72.8 e
     - 72.4 e
   * - bias block
     - 44.5 e
     - 45.1 e
     - 44.4 e
     - 44.7 e
   * - injector
     - 2.3 e
     - 2.4 e
     - 2.3 e
     - 2.4 e
   * - trim array
     - 1.3 e
     - 1.3 e
     - 1.3 e
     - 1.4 e
   * - ENC, noise bench
     - 300.7 e
     - 296.5 e
     - 297.0 e
     - 291.7 e

With the buffer in the preamplifier's loop and the start-up bypass xst at 10 µm, the CI run of
commit 564eb71 reads 258.0, 235.2 and 295.9 e at tt, ss_cold and ff_hot (extracted), and the
noise bench on the schematic at ff_hot reads 299.7 e (run outside CI on commit 3646c5a's
circuit). The bypass costs 2.8 e at ff_hot (design failures note, "Start-up with the buffered
loop"). The shares below were not grouped again on the buffered preamplifier.

The ENC at the three CI corners, from the runs before the buffer:

.. list-table::
   :header-rows: 1

   * - Corner
     - before, schematic
     - before, extracted
     - after, schematic
     - after, extracted
   * - tt
     - 257.4 e
     - 259.3 e
     - 255.0 e
     - 256.4 e
   * - ss_cold
     - 234.0 e
     - 235.9 e
     - 232.4 e
     - 233.5 e
   * - ff_hot
     - 300.7 e
     - 296.5 e
     - 297.0 e
     - 291.7 e

After the change the extracted csa reads 285.1 e at ff, 85 °C and 1.08 V, 286.5 e at ff_wcs and
278.8 e at ss_hot_wcs (noise bench at the crossings of benches/crossings.toml).

The front end barely moves with the input device's gate area. The device must run at the
VREF1 replica's current density, so its current, gm, capacitance and gate current all scale
with its width. The series terms go as (Cdet + Cin)/√Cin, flat near capacitive match and some
13 % higher at the 180 µm² used here. The parallel terms scale with the gate area: the gate
shot noise as the square root of the sum of the opposing tunnelling components, not of the
net current, and the reset as √(2·Isat − I_DC), with Isat 1.8 to 2 times the sum of the
leakage and the gate current. An estimate from these scalings gives about 254 e for 500 µm²
of gate with Isat at twice the DC current, 231 e for 180 µm² and 237 e for 125 µm².

The kit's PMOS card reads a device at Vds near zero 1.88 times as noisy as 4kT·gds (fnto =
1.85), so the reset reads about 1.85 times its physical noise power. The figure stands for
sign-off. Without it the reset would give about 89 e and the front end about 218 e.

With a 231 e front end, the rest of the chain must stay under about 190 e in quadrature for
300 e, and under about 165 e for the project's aim of 285 e. Stage 1's Rd and R1 alone set
about 99 e, because Rd is fixed by Ctot and the time constant and their current noise reaches
the input divided by the 32 copies. The preamplifier's folding sink, bias filters, load and
gain boost add about 120 e after the change, of which the sink's own thermal noise, set by the
density that its cascode margin allows, is about 70 e. The ENC at ff_hot therefore stays above
285 e with 32 copies, and 250 e is out of reach with this architecture.
