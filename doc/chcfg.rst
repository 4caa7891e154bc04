Configuration logic
===================

chcfg holds the channel's static codes and gates its test strobe. It is written in
SystemVerilog (``logic/chcfg.sv``) and sits beside the analog core. An 8-bit shift register
clocked by SCLK takes SDI and gives SDO, so that the channels of a chip form one daisy chain.
A rising SCLK edge with LOAD high copies the shift register into the held register, which
drives TRIM[3:0], TAU[2:0] and cal_en. CAL reaches the injector as CAL_INJ only while cal_en is
set.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - SCLK
     - input
     - serial clock, 20 MHz at most, stopped between loads
   * - SDI
     - input
     - serial data, sampled on the rising SCLK edge
   * - LOAD
     - input
     - copies the shift register into the held register on the rising SCLK edge
   * - RST_N
     - input
     - asynchronous reset of both registers, active low
   * - CAL
     - input
     - test strobe from the tester
   * - SDO
     - output
     - last bit of the shift register, to the next channel's SDI
   * - TRIM[3:0]
     - output
     - gain code, to trimcap
   * - TAU[2:0]
     - output
     - time-constant code, to stage1 and stage2
   * - CAL_INJ
     - output
     - strobe to the injector, CAL gated by cal_en

Register map
------------

The word is shifted in with bit 7 first. In a chain, the word of the channel farthest from
the tester is therefore sent first, and one LOAD cycle after the last bit updates every
channel at once. The shift register holds its contents during the LOAD cycle.

.. list-table::
   :header-rows: 1

   * - Bit
     - Field
     - Reset value
   * - 7
     - cal_en
     - 0
   * - 6 to 4
     - TAU[2:0]
     - 3
   * - 3 to 0
     - TRIM[3:0]
     - 8

Both registers reset to the same word (0x38), so SDO is low and known from the moment RST_N
is asserted.

Timing
------

SDI and LOAD are sampled on the rising SCLK edge. The tester changes them on the falling
edge, and a channel's SDO changes shortly after the rising edge, which the next channel
samples one period later. The flow times both cases at 20 MHz. The codes are written once
per power-up and once at trim, so a faster clock buys nothing, and a slow one leaves wide
margins on the SDO hop between channels.

RST_N must be asserted and released with SCLK low, and SCLK must stay low for at least one
period after the release. The reset paths are not timed against SCLK.

CAL_INJ is CAL AND a copy of cal_en that a latch takes only while CAL is low. A load that
changes cal_en while CAL is high therefore neither starts nor cuts an injection, and the new
value takes effect from the next strobe. A reset during a strobe clears the gate at once, so
CAL_INJ falls early and the injector returns the opposite charge. CAL itself is not
timed against SCLK.

Verification
------------

The ``logic`` bench (``logic/run.py``) runs two tests in Icarus. The testbench
``logic/chcfg_tb.sv`` chains two channels and checks shifting, SDO, the daisy chain, LOAD on
the rising edge, every TRIM code at every TAU code, the reset of both registers, and the
loading of cal_en with CAL high in both directions. It prints ``failures``. The reset test
``logic/chcfg_reset_tb.sv`` applies RST_N with every other input unknown, strobes CAL and
clocks SCLK in reset, releases it, and counts every output bit that is unknown, SDO among
them, as ``unknown_outputs``. The planted fault ``tests/faults/chcfg_load_falling_edge.patch``
moves the load to the falling edge and must fail ``logic_bench``.

The channel bench loads its codes and cal_en through chcfg under ngspice's d_cosim, with
Icarus, before the detector charge arrives. ``logic/chcfg_cosim.sv`` gives the ports as one
input and one output vector. The bench fails if a code pin is not at its level when the
charge arrives.

Physical design
---------------

``flow/run.py`` runs the stock OpenROAD flow of the kit for chcfg on ihp-sg13g2, with the
slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) standard-cell corners repaired together and a
5 % derate on every delay. It then reads the extracted parasitics of the routed block and
prints the worst setup and hold slack over both corners and the violations of the detailed
router and of the slew, capacitance and fanout limits. The flow's own ``make lvs`` fails as
installed, so the script does not call it.

The figures below come from the ``flow`` bench (``signoff sim signoff/nepshaper.toml flow``)
on the chcfg of this release, with SCLK at 20 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - worst setup slack
     - 22.53 ns
     - 23.85 ns
   * - worst hold slack
     - 0.49 ns
     - 0.08 ns
   * - slew, capacitance and fanout violations
     - 0
     - 0

The detailed router left no violations. The block holds 16 flip-flops and one latch in
1,753 µm² of cells, at 46 % utilisation of a 99 µm square die. The worst hold path runs from
the held register to a TRIM output, against an output delay of zero that only stands in for
the analog pin.
