Design failures
===============

Each failure met while building the channel is kept here with its cause and its fix.

Fold node losing the signal current
-----------------------------------

The first preamplifier gave too little gain. The output conductance of
the input device and of the folding sink at the fold node F took part of the signal current,
because the plain cascode gave F too high an impedance. A gain-boost amplifier now drives the
cascode gate and holds F at a filtered reference, vfref.

Reference noise carried by the mirror ratios
--------------------------------------------

The folding sink, the PMOS load and the fold reference are mirrored from 5 to 10 µA branches
at ratios of up to 60, so the noise of the small diodes reached F multiplied by the ratio.
Three triode MOS in series with a cap_cmim now filter each of the three gate lines. A later
run showed that the filters' own thermal noise still reached 100 e in band with 20 pF and
4 pF, because the noise left above the corner falls only with the capacitance. The caps were
raised to 40, 8 and 12 pF and the boost amplifier to 40 µA, which took the ENC at tt from
316 e to 291 e (noise bench, schematic).

VREF1 offset against IN
-----------------------

VREF1 is a replica of the input device's gate level, and its first sizing left it some tens of
mV away from IN, which stage 1 amplified onto V1. The replica's current density was set by
simulation so that VREF1 sits within 10 mV of IN at tt and ss_cold. At ff_hot the offset is
22 mV after the preamplifier's fold node was moved (dc bench, figure in_vref1_mv).

Trim switches at ss_cold
------------------------

With their wells on VDD, the PMOS switches of the TAU segments had about twice their expected
on-resistance at ss_cold, where the switched nodes rest near 0.6 V, which moved R1/Rd and
R3/R2 with the code. Each PMOS switch now sits in its own well tied to its source.

First operating point at ss_cold
--------------------------------

The operating point of a trim capture at ss_cold failed in every stepping method and was found
only by the transient start, after a singular matrix on inner nodes of the stage 1 resistors.
Every deck now puts 1 TΩ from each node to ground (``.option rshunt``), and the operating
point converges by gmin stepping.

Time points of long records
---------------------------

A charge at 1.2 ms was written to its PWL source with six digits, so its edges fell on equal
times and ngspice rejected the source. Times are now written with twelve digits.

Device totals of the noise analysis
-----------------------------------

The unsuffixed per-device totals that ngspice prints for the PSP devices did not match the sum
of their generators in a lone-device check, so the noise bench sums each device's generators
itself. The sum over devices agrees with onoise_total within 0.5 %.

Measurements that accepted bad captures
---------------------------------------

The pytest cases found four faults in the measurement code. A flat capture was reported as a
wrong polarity, a pulse clipped at a rail gave its rail level as the amplitude, the phase
margin looked only at the first fall of the loop gain through 1, and a non-numeric loop gain
raised a plain ValueError. Each is fixed, and its case stays in the tests.

Preamplifier saturated after the supply ramp
--------------------------------------------

At ss_cold and ff_hot with 10 pF the startup bench reads 1104 and 1159 µs, over the 1000 µs
row. OUT settles within 300 µs, but OUTP sits at its 0.26 V floor until the reset has
discharged IN, and the reset returns only Isat less the DC current at IN, about 0.2 nA at
ff_hot, where the input device draws 0.52 nA of gate current. The same margin gives 38 mV
across the reset at ff_hot (dc bench). The fix, a reset current that follows the gate
current over temperature, is not built yet, and both rows stand in ``signoff/pending``.
