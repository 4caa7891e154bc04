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
``--schematic`` at tt. Gains are in mV/fC at 20 fC.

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

The model is built for the codes that the bench uses. At another gain code the trim array's
split of Ctot changes, and at another TAU code the resistances and time constants change, so
the bench must be run again with those codes before the model is used there.
