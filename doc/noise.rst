Noise floor
===========

The ENC at 5 pF is set at ff_hot, where the input device's gate tunnelling current and the
reset that returns it are largest. The figures below are the shares that the noise bench
printed at ff_hot on the schematic (commit 0835e87 of the preamplifier), in electrons, added
in quadrature.

.. list-table::
   :header-rows: 1

   * - Source
     - ENC at ff_hot
   * - input device, 1/f
     - 137 e
   * - reset Mf, as the kit reads it
     - 121 e
   * - input device, gate shot noise
     - 101 e
   * - input device, white
     - 95 e
   * - detector leakage, 100 pA
     - 27 e
   * - front end together
     - 231 e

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
300 e, and under about 135 e for 250 e. Stage 1's Rd and R1 alone set about 98 e, because Rd
is fixed by Ctot and the time constant, and the preamplifier's folding sink, bias filters,
load and gain-boost add about 134 e, so 250 e is out of reach with this architecture and the
ENC at ff_hot lies close to its 300 e limit.
