Channel model
=============

``model/nepshaper.va`` is a continuous-time Verilog-A model of the channel from the charge at
IN to the pulse at OUT. It has three pins (``in``, ``out``, ``gnd``) and five inner nodes, one
for each state of the chain: the drop across Cf, the preamplifier output, the differentiator
node X and the outputs of the two shaper stages. Every figure of a block is a parameter, so one
compiled model serves every corner, and the model bench sets the parameters from runs of the
blocks at the corner in question. OpenVAF gives wrong results with ``cross``, ``timer``,
``transition``, ``idtmod`` and ``absdelay``, so the model uses none of them.

Equations
---------

The inner nodes carry signal voltages about zero, so X rests close to 0 V. The input pin is a
virtual ground of resistance ``rin`` (1 Ω), and its current ``i_in`` is the detector current. The preamplifier integrates it on Cf, and the reset returns it with a current
that saturates at Isat:

.. math::

   C_f \frac{dv_d}{dt} = i_{in} + I_{dc} - I_{sat} \tanh\frac{v_d}{V_{sat}}

where ``v_d`` is the drop from IN to OUTP and ``I_dc`` is the DC current at IN (the leakage and
the input device's gate current). At rest ``v_d`` settles where the reset carries ``I_dc``. The
preamplifier output follows ``-v_d`` behind its closed-loop output impedance:

.. math::

   v_{outp} = -v_d - Z_{out} \, i_{load}

where ``i_load`` is the current that OUTP delivers into Csig and the copies. The copies carry
the reset's law at their own drop, ``v_x - v_outp + V_off``, and because X is their source their
current also falls as X falls below its rest:

.. math::

   i_{pz} = N I_{sat} \, e^{v_x / V_{slope}} \tanh\frac{v_x - v_{outp} + V_{off}}{V_{sat}}

The differentiator node X holds Csig to OUTP, Cvss to ground and Rd to the first stage's
virtual ground:

.. math::

   C_{sig} \frac{d(v_{outp} - v_x)}{dt} = i_{pz} + C_{vss} \frac{dv_x}{dt} + \frac{v_x}{R_d}

Each shaper stage is an inverting pole with a zero. The zero comes out negative, and then stands
for the amplifier's excess phase:

.. math::

   \tau_1 \frac{dv_1}{dt} + v_1 = -G_1 \left(v_x + \tau_{z1} \frac{dv_x}{dt}\right), \qquad
   \tau_2 \frac{dv_2}{dt} + v_2 = -G_2 \left(v_1 + \tau_{z2} \frac{dv_1}{dt}\right)

OUT is ``VBASE + v_2`` passed through a soft limit, a softplus of width ``soft`` (20 mV) at
``out_min`` and at ``out_max``. The limit leaves the gain unchanged until OUT comes within a few
widths of either end.

Parameters
----------

The model bench runs each block alone at the corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, with the bias block supplying its references and the fixture's 10 µA at
IBIAS. The codes are fixed at TAU 3 and gain code 8, and the charge is 20 fC into 5 pF with
100 pA of leakage. The preamplifier is the drawn one, extracted, unless ``--schematic`` is given.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run that sets it
   * - ``cf``
     - charge gain of the preamplifier, as a capacitance
     - csa with X held at VREF1, 20 fC, step of OUTP from its return line taken back to the charge
   * - ``idc``, ``isat``, ``vsat``
     - DC current at IN and the reset's law
     - same run, current at FB before the charge, drop at rest and slope of the return
   * - ``npz``, ``voff``
     - saturated current of the copies over Isat, and their extra drop at rest (VREF1 against IN)
     - same run, current into X during the return
   * - ``csig`` (csa part)
     - capacitance from OUTP to X inside the csa
     - same run, charge into X during the step
   * - ``zout``, ``vslope``
     - output impedance of the preamplifier, and the voltage for an e-fold of the copies' current
     - csa with X on a copy of the differentiator's network (trim share of Csig, Cvss, Rd), the
       offset of OUTP from its return line and the copies' current while X recovers
   * - ``csig`` (trim part), ``cvss``
     - switched units on OUTP, and the remainder of Ctot to ground
     - trimcap at gain code 8, AC at 100 kHz from OUTP and from X
   * - ``rd``, ``gain1``, ``tau1``, ``zero1``
     - differentiator resistance and the first stage
     - stage1 driven at X, output loaded by R2 to the second stage's virtual ground, AC fit from
       10 kHz to 1 MHz
   * - ``gain2``, ``tau2``, ``zero2``, ``vbase``
     - second stage and the output's rest level
     - stage2 driven at V1 from VREF1, 2 pF and the wire load on OUT, AC fit from 10 kHz to 1 MHz
   * - ``out_min``, ``out_max``
     - ends of the output swing
     - same stage2 run, DC sweep of V1 over ±0.6 V around VREF1

The model's Ctot is ``csig + cvss``, and its differentiator time constant is ``rd`` times that.
The extracted csa reads a larger ``zout`` and ``vslope`` than its schematic (9.4 kΩ and 99 mV
against 7.3 kΩ and 43 mV at tt), because the drawn parasitics add to the coupling from X into
OUTP and into the copies' gate. Both are fitted values that stand for those couplings, not
figures of one device.

Compiling and use
-----------------

``make model`` compiles the source with OpenVAF into ``build/model/nepshaper.osdi``, and the
``signoff`` target depends on it. The model bench uses that file while it is newer than the
source, and otherwise compiles its own copy into its run folder. In a deck the compiled model is
loaded before the netlist is read, and the parameters go on a model card:

.. code-block:: spice

   * channel model
   iq 0 in pwl(0 0 3u 0 3.002u 2.5u 3.008u 2.5u 3.01u 0)
   nmodel in out 0 nepmodel
   .model nepmodel nepshaper cf=2.597e-13 zout=9442 isat=5.167e-10 ...
   .control
   pre_osdi build/model/nepshaper.osdi
   tran 5n 15u 0 20n
   .endc
   .end

Every run of the model bench writes the card that it used to ``nepshaper_model.spice`` in its
run folder.

Model bench
-----------

``python3 -m nepshaper.model`` is the command bench ``model`` of ``signoff/nepshaper.toml``.
At its corner it checks that each block of the netlist holds transistors of the kit, runs the
five block decks above, simulates the model, and then runs the transistor channel with the same
codes and charge. It prints the extracted parameters and ``gain_error_pct``, the difference of
the two peak gains as a share of the transistor gain. Row ``model_gain`` requires at most 2 %
at every corner. One corner takes under two minutes on one core with the extracted csa.

The planted fault ``tests/faults/trim_bits_reversed.patch`` reverses the order of the TRIM lines
at the trim array in ``spice/chan.spice``. The blocks alone still measure right, but the wired
channel at gain code 8 switches one unit onto OUTP in place of eight, and row ``model_gain``
fails.

Results
-------

The figures below come from ``signoff sim signoff/nepshaper.toml model`` at each corner, with
the drawn csa extracted and the other blocks as schematics, and from the same bench with
``--schematic`` at tt, on the circuit before one fixed unit of the trim array moved from ground
to OUTP. Gains are in mV/fC at 20 fC. With that unit on OUTP the CI run of commit 217d0cd reads
a gain error of 0.78 %, 0.51 % and 0.87 % at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Run
     - Transistor gain
     - Model gain
     - gain_error_pct
     - ``cf``
     - ``zout``
     - ``rd``·Ctot
     - ``tau1``
     - ``tau2``
   * - tt, extracted
     - 9.773
     - 9.848
     - 0.77
     - 259.7 fF
     - 9.44 kΩ
     - 0.491 µs
     - 0.472 µs
     - 0.478 µs
   * - ss_cold, extracted
     - 8.956
     - 9.000
     - 0.49
     - 284.7 fF
     - 8.36 kΩ
     - 0.588 µs
     - 0.571 µs
     - 0.576 µs
   * - ff_hot, extracted
     - 10.676
     - 10.768
     - 0.87
     - 234.8 fF
     - 11.0 kΩ
     - 0.406 µs
     - 0.386 µs
     - 0.391 µs
   * - tt, schematic
     - 10.071
     - 10.089
     - 0.19
     - 252.2 fF
     - 7.33 kΩ
     - 0.485 µs
     - 0.472 µs
     - 0.478 µs

With the fault planted in a copy of the project, the same bench on the extracted csa gave these
figures. The model gains equal those of the clean runs, because the blocks alone are unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor gain
     - Model gain
     - gain_error_pct
   * - tt
     - 8.511
     - 9.848
     - 15.7
   * - ss_cold
     - 7.783
     - 9.000
     - 15.6
   * - ff_hot
     - 9.325
     - 10.768
     - 15.5

The bench extracts the parameters at TAU 3 and gain code 8 only. The long records below take
the model to the other codes by two laws, which were checked against the blocks.

Long records
------------

The long records are runs of the model that would take hours at transistor level: the transfer
over 0 to 50 fC in 0.5 fC steps at each corner, and the production trim of ``nepshaper/trim.py``
on 200 dies drawn from the mismatch spread. They are command benches of
``benches/datasheet.toml`` (code in ``nepshaper/model_records.py``) and run outside CI.
``make model-spread`` runs the parameter extraction under 8 mismatch samples at tt, and
``make model-records`` runs the code laws, the linearity and the trim at tt, ss_cold and ff_hot,
each into ``build/records/BENCH.CORNER`` with its log in ``build/records/BENCH.CORNER.log``.
One run takes 50 to 100 s on one core. Every figure in this section comes from
``make -j 3 model-records`` on commit 825fac0, with the drawn csa extracted and the other
blocks as schematics, except the first trim record below. The run folder is ``build/records/BENCH.CORNER/spec/BENCH/CORNER``.

Many dies or charges go into one ngspice transient, as separate model instances with a model
card each, so a round of the trim for 201 dies is one deck. The trim's own code runs unchanged
on an adapter for each die. Its ``ramp_cmon`` returns a straight ramp of the die's CMON
capacitance, and its ``pulse`` returns the model's output at the codes after the die's injector
capacitance times the 0.2 V calibration step. A pulse that is not yet simulated stops that die's
trim, the missing pulses of every die are run together, and the trim starts again from its
cache. The CMON capacitances of the nominal die come from two transistor ramps at the trim
condition.

Codes
~~~~~

The gain code switches units of the trim array between OUTP and ground, so ``csig`` gains one
unit and ``cvss`` loses one for each unit switched to OUTP, and Ctot stays constant. The unit is
the trim array's signal share at gain code 8 over the units on OUTP at that code. Those units,
the switched ones and any fixed ones, are counted by area from the trimcap subcircuit in the
netlist. A fixed unit moved to OUTP is therefore taken into account without a change of code.
The TAU code switches segments of Rd, R1, R2 and R3 together, so ``rd``, ``tau1`` and ``tau2``
scale by the factor 1 + 0.085 (code − 3) and the stage gains stay.

The bench ``model_laws`` runs the trim array at gain codes 0 and 15 and both stages at TAU
codes 0 and 7, and compares each law with the block. The unit came out at 160.8 fF at tt,
176.7 fF at ss_cold and 144.9 fF at ff_hot, with Ctot of the array constant to four digits over
the codes. Errors are the law's value against the block's, in percent.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Signal share at gain codes 0 and 15, error in fF
     - < 0.001
     - 0.003
     - 0.002
   * - ``rd`` at TAU 0 / 7
     - −0.48 / 0.36
     - −1.12 / 0.85
     - −0.51 / 0.41
   * - ``tau1`` at TAU 0 / 7
     - −0.92 / 0.06
     - −1.63 / 0.66
     - −0.93 / −0.01
   * - ``tau2`` at TAU 0 / 7
     - −0.80 / 0.25
     - −2.12 / 0.50
     - −0.65 / 0.15
   * - ``gain1`` at TAU 0 / 7
     - 0.43 / −0.32
     - 0.21 / −0.22
     - 0.60 / −0.46
   * - ``gain2`` at TAU 0 / 7
     - 0.06 / −0.09
     - −0.38 / −0.81
     - 0.07 / −0.07

The switches' resistance adds to the shortest setting most, so the law reads the time
constants short at TAU 0, most at ss_cold. The same bench runs the model through the laws and
the transistor channel at 20 fC, one capture for each pair of codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - TAU, gain code
     - Transistor gain (mV/fC)
     - Model gain (mV/fC)
     - Error
     - Transistor peaking (µs)
     - Model peaking (µs)
   * - tt
     - 3, 0
     - 8.511
     - 8.588
     - 0.91 %
     - 1.031
     - 1.027
   * - tt
     - 3, 15
     - 11.177
     - 11.246
     - 0.62 %
     - 1.038
     - 1.032
   * - tt
     - 0, 8
     - 9.810
     - 9.893
     - 0.84 %
     - 0.792
     - 0.786
   * - tt
     - 7, 8
     - 10.008
     - 10.122
     - 1.13 %
     - 1.357
     - 1.355
   * - ss_cold
     - 3, 0
     - 7.783
     - 7.833
     - 0.65 %
     - 1.226
     - 1.221
   * - ss_cold
     - 3, 15
     - 10.266
     - 10.301
     - 0.34 %
     - 1.233
     - 1.226
   * - ss_cold
     - 0, 8
     - 9.036
     - 9.072
     - 0.41 %
     - 0.945
     - 0.930
   * - ss_cold
     - 7, 8
     - 9.183
     - 9.228
     - 0.49 %
     - 1.608
     - 1.614
   * - ff_hot
     - 3, 0
     - 9.325
     - 9.421
     - 1.03 %
     - 0.864
     - 0.859
   * - ff_hot
     - 3, 15
     - 12.166
     - 12.251
     - 0.70 %
     - 0.871
     - 0.864
   * - ff_hot
     - 0, 8
     - 10.657
     - 10.761
     - 0.97 %
     - 0.667
     - 0.661
   * - ff_hot
     - 7, 8
     - 10.973
     - 11.105
     - 1.20 %
     - 1.134
     - 1.130

At the ends of both ranges the model's error stays within 0.4 % of its error at TAU 3 and gain
code 8 (0.78 %, 0.51 % and 0.87 %), so the laws add little to the model's own offset. Note
that the model reads the gain 0.3 % to 1.2 % high everywhere. A trim on the model therefore
settles up to one gain code below the transistor trim where the transistor gain falls near the
middle between two codes. The nominal model picks gain codes 8, 13 and 2 at tt, ss_cold and
ff_hot (Linearity, below), where the transistor trim picks 8, 14 and 3 (trim bench, extracted
csa, on commit 59cc05b with the fixed trim unit on OUTP).

Spread
~~~~~~

The bench ``model_spread`` extracts the parameters alone, and its stretch row ``model_spread``
in ``benches/datasheet.toml`` makes ``--samples 8`` run it under 8 mismatch samples of the kit
at tt (``make model-spread``, run folders ``build/records/model_spread.tt/spec/model_spread/
tt_sample_N``). ``python3 -m nepshaper.model_records spread FOLDER`` gives the mean and sigma
of every card below the folder. The sigmas below are those of the dies, and they are held in
``RELATIVE`` and ``ABSOLUTE`` of the module. They come from a run on the circuit of commit
59cc05b, before one fixed unit of the trim array moved from ground to OUTP, and were not made
again after it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Mean
     - Sigma
     - Drawn as
   * - ``cf``
     - 259.7 fF
     - 0.071 %
     - relative
   * - ``zout``
     - 9.47 kΩ
     - 0.38 %
     - relative
   * - ``isat``
     - 522 pA
     - 9.1 %
     - relative
   * - ``vsat``
     - 29.8 mV
     - 1.2 %
     - relative
   * - ``idc``
     - 174.3 pA
     - 0.28 %
     - relative
   * - ``npz``
     - 36.9
     - 7.1 %
     - relative
   * - ``voff``
     - 3.94 mV
     - 0.62 mV
     - absolute
   * - ``vslope``
     - 103 mV
     - 8.9 %
     - relative
   * - ``csig``
     - 8.126 pF
     - 0.015 %
     - relative
   * - ``cvss``
     - 2.018 pF
     - 0.048 %
     - relative
   * - ``rd``
     - 48.39 kΩ
     - 0.36 %
     - relative
   * - ``gain1``
     - 2.718
     - 0.37 %
     - relative
   * - ``tau1``
     - 0.4726 µs
     - 0.14 %
     - relative
   * - ``zero1``
     - −6.21 ns
     - 0.070 ns
     - absolute
   * - ``gain2``
     - 4.454
     - 0.18 %
     - relative
   * - ``tau2``
     - 0.4785 µs
     - 0.080 %
     - relative
   * - ``zero2``
     - −8.10 ns
     - 0.099 ns
     - absolute
   * - ``vbase``
     - 0.8402 V
     - 2.19 mV
     - absolute
   * - ``out_min``, ``out_max``
     - 7.6 mV, 1.191 V
     - 0.12 mV, 0.17 mV
     - absolute

The reset and its copies (``isat``, ``npz``, ``vslope``, ``voff``) move most, and they set the
pole-zero cancellation rather than the gain. The gain follows ``cf``, ``gain1``, ``gain2`` and
the ratio of ``csig`` to Ctot, and the drawn dies' gain before trim has a sigma of 0.53 % at
tt. The blocks run in separate decks, each with its own mismatch draw, so the samples give each
parameter its spread but not the correlations between parameters of different blocks. The dies are therefore drawn with independent normal deviations (seed 17), the same
deviations at every corner, and the relative sigmas of tt are applied at ss_cold and ff_hot as
well. The injector and the 16 switched monitor units are cap_cmim of 8.1 µm, whose mismatch in
the kit is 1 % over the square root of the area in µm², 0.123 % for one unit. The injector of
a die is drawn with that sigma and the mean of its switched monitor units with a quarter of it.

Linearity
~~~~~~~~~

The bench ``model_linearity`` trims the nominal model as the trim bench trims the transistors,
with the codes chosen on the parameters at the trim condition (the corner's process at 1.2 V
and 27 °C) and held at the corner. It then runs 101 charges from 0 to 50 fC in one transient
and fits the peaks with ``nepshaper.measure.linearity``. The zero-charge point is OUT at the
peak time of the 0.5 fC pulse. The table of charge and peak is ``linearity.txt`` in the run
folder, and the model card at the held codes is ``linearity_model.spice``.

.. list-table::
   :header-rows: 1

   * - Corner
     - TAU, gain code
     - Gain (mV/fC)
     - Offset (mV)
     - INL
     - Peaking at 20 fC
     - Transistor INL
   * - tt
     - 3, 8
     - 10.059
     − −0.55
     - 0.110 %
     - 1.030 µs
     - 0.12 %
   * - ss_cold
     - 1, 13
     - 9.948
     − −0.69
     - 0.140 %
     - 1.030 µs
     - 0.20 %
   * - ff_hot
     - 5, 2
     - 9.891
     − −0.36
     - 0.073 %
     - 0.994 µs
     - 0.10 %

The transistor INL is that of the ``linearity`` bench in the CI run of commit 217d0cd, which
fits 7 charges. It includes the preamplifier's own nonlinearity at full scale, which the model
holds only through the reset's law and the output limit.

Trim of drawn dies
~~~~~~~~~~~~~~~~~~

The bench ``model_trim`` trims the nominal die and 200 drawn dies at the trim condition,
holds each die's codes at the corner, and reads the gain and peaking time there at 20 fC.
``dies.txt`` in the run folder lists every die with its gain before trim (TAU 3, gain code 8,
test charge), both codes, the test gain and peaking time of the trim, the held gain and
peaking time, its injector against nominal and its captures. A trim took 7 to 9 pulses besides
the two CMON ramps, in 8 rounds of at most 201 model instances (9 at ff_hot).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Nominal die, TAU and gain code
     - 3, 8
     - 1, 13
     - 5, 2
   * - Nominal die, gain and peaking time
     - 10.028 mV/fC, 1.030 µs
     - 9.909 mV/fC, 1.030 µs
     - 9.874 mV/fC, 0.994 µs
   * - TAU codes of the 200 dies
     - 3: 200
     - 1: 200
     - 5: 200
   * - Gain codes of the 200 dies
     - 7: 28, 8: 172
     - 12: 1, 13: 101, 14: 98
     - 2: 112, 3: 88
   * - Gain before trim, mean and sigma (mV/fC)
     - 10.027, 0.053
     - 9.190, 0.049
     - 11.022, 0.059
   * - Trimmed gain, mean and sigma (mV/fC)
     - 10.001, 0.048
     - 9.983, 0.052
     - 9.959, 0.067
   * - Trimmed gain, lowest and highest (mV/fC)
     - 9.900, 10.116
     - 9.888, 10.084
     - 9.843, 10.082
   * - Peaking time, mean and sigma (µs)
     - 1.0302, 0.0013
     - 1.0302, 0.0013
     - 0.9940, 0.0013
   * - Peaking time, lowest and highest (µs)
     - 1.027, 1.034
     - 1.027, 1.034
     - 0.991, 0.998
   * - Dies outside 9.7 to 10.3 mV/fC or 0.8 to 1.2 µs
     - 0
     - 0
     - 0
   * - Dies at the end of a code range
     - 0
     - 0
     - 0
   * - Trim errors
     - 0
     - 0
     - 0

Every die meets the gain and peaking-time limits at the three corners, and none ends at a
code end. The mismatch spread of the gain before trim (0.5 % to 0.6 %) is small against one
gain step of about 1.8 %, so the trimmed spread is set by the step, and one TAU code serves
every die at each corner.

The first trim record, made on the circuit before one fixed unit of the trim array moved from
ground to OUTP (commit 59cc05b, benches of commit f2c7d6b on the records branch), failed at
ss_cold: 103 of the 200 dies ended at gain code 15, the end of the range. Their trimmed gain
still lay between 9.96 and 10.08 mV/fC, but a die one step lower would have had no code left.
Codes 8 and 9 took 26 and 173 dies at tt, and codes 3 and 4 took 109 and 91 at ff_hot. The
fixed unit on OUTP (design failures note, "Gain code at the end of its range at ss_cold") moved
every corner down by about one code.
