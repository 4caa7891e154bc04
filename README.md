# nepshaper

nepshaper is the analog channel of a multichannel radiation-detector readout ASIC on IHP
SG13G2, built from sg13_lv MOS at 1.2 V. A PMOS-input folded-cascode charge-sensitive
preamplifier integrates the detector charge on a 250 fF cap_cmim, with a continuous MOS reset
whose saturation current is set by a replica referred to IN through a small follower.
Thirty-two copies of the reset device across a scaled capacitor cancel the preamplifier's slow
decay, and a CR-RC² shaper with a 4-bit gain trim and a 3-bit time-constant trim gives a
semi-Gaussian pulse of 10 mV/fC and 1 µs peaking time. The channel takes positive charge at IN
and OUT moves down from its baseline of 0.7 VDD.

```
  VCALH VCALL CAL            CMON
        [injector]--Cinj--+
                          |
 detector --------------- IN --[csa]-- OUTP --+-- Csig || 32 reset copies --+
 (1 to 10 pF, 100 pA)        Cf || Mf          |                            |
                                               +-------- [trimcap] ---------+- X
                                                                             |
                                        [stage1: Rd, R1 || C1] -- V1 -- [stage2: R2, R3 || C3] -- OUT (2 pF)
 IBIAS --[bias]--> mirrors, VREF1 (replica of the input device), VBASE, VREF2
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

Every figure below comes from the sign-off run `signoff run signoff/nepshaper.toml` that
`.ci/run` made on a clean clone of commit 0472822, with the drawn preamplifier extracted and
the shaper, trim array, bias block and injector as schematics. Its tables are left in
build/signoff/nepshaper/spec/table.md and values.csv. The run ends in `SIGNOFF OPEN`,
because the Verilog-A model, the configuration logic and its flow are not built yet; they
stand in `signoff/pending` with the figures that the corner work left open. The drawn
preamplifier's own configuration, `signoff/csa.toml`, ends in `SIGNOFF PASS`.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ENC at 5 pF, 1 µs, estimate from .noise | ≤ 300 e | 257.9 e | 235.3 e | 294.3 e |
| gain after trim | 10 mV/fC ± 3 % | 10.03 | 9.96 | 10.04 |
| gain before trim, middle codes | 8 to 12 mV/fC | 9.91 | 9.07 | 10.83 |
| peaking time, all 16 gain codes | 0.8 to 1.2 µs | 1.042 to 1.050 | 1.049 to 1.059 | 1.006 to 1.014 |
| integral nonlinearity, 0 to 50 fC | ≤ 1 % | 0.12 % | 0.20 % | 0.10 % |
| undershoot at 50 fC | ≤ 2 % | 0.03 % | 0.14 % | 0.00 % |
| undershoot at 50 fC, 16 mismatch samples | ≤ 2 % | 0.11 % | | |
| undershoot at 2 fC | ≤ 2 % | 0.06 % | 0.65 % | 0.00 % |
| undershoot at 2 fC, 16 mismatch samples | ≤ 2 % | 0.45 % | | |
| preamplifier phase margin, 1 to 10 pF | ≥ 55° | 76.4° | 76.6° | 78.1° |
| first-stage phase margin | ≥ 45° | 58.2° | 62.0° | 54.0° |
| output-stage phase margin, 2 pF | ≥ 45° | 55.6° | 57.3° | 54.4° |
| first-stage loop gain at 325 kHz | ≥ 50 | 67.7 | 77.0 | 54.7 |
| output-stage loop gain at 325 kHz | ≥ 50 | 55.8 | 53.6 | 58.1 |
| supply power, idle | ≤ 1.5 mW | 0.994 mW | | |
| start-up, OUT, OUTP and VREF1 settled, 1 and 10 pF | ≤ 1000 µs | 285 µs | 453 µs | 447 µs |
| drop across the reset, idle | ≤ 30 mV | 10.5 mV | 7.2 mV | 9.2 mV |
| OUT at rest against 0.7 VDD, 1.08 to 1.32 V | ≤ 50 mV | 21.1 mV | 17.7 mV | 26.1 mV |
| first-stage headroom at 50 fC | ≥ 150 mV | 290 mV | 359 mV | 207 mV |
| smallest Vds − Vdsat in the shaper stages, 50 fC | ≥ 50 mV | 135.5 mV | 117.8 mV | 53.0 mV |
| test pulse after a short CAL | ≤ 0.5 % | 0.014 % | 0.007 % | 0.009 % |

The rows from the 2 fC undershoot down are rows of the project's own that carry findings of
the design review in doc/design_review.rst. The ENC shares at ff_hot on the schematic are
264 e for the preamplifier, 110 e for stage 1, 73 e for stage 2 and 44 e for the bias block,
and doc/noise.rst gives the floor that the front end sets. The crossings of the ranges were
run once outside CI on the schematic (doc/crossings.rst); the cases that miss there are
listed in `signoff/pending`. CI took 1838 s on 8 cores.

![Output pulse](doc/channel_pulse.png)

The plot is written by `make plots` from the channel bench at tt (extracted preamplifier,
schematic shaper): 20 fC at IN, gain code 8 and TAU code 3, before trim.

## Layout

The preamplifier is drawn by `layout/csa.py` from the kit's PCells, placed and wired with
gdstk, in 570.5 × 380.3 µm. Mf, the 100 replica fingers and the 32 pole-zero copies are
interdigitated in one row with two dummies at each end, Cf sits at the centre of the 42 fixed
Csig units with a ring of dummies, and the input device is drawn as two mirrored halves.
`signoff/csa.toml` checks it with the kit's DRC deck, LVS and the phase-margin row on the
extracted netlist, and the channel's benches simulate that extracted preamplifier with the
other blocks as schematics.

![Preamplifier layout](doc/csa_layout.png)

## Ports

| Port | Kind | Description |
|---|---|---|
| IN | analog input | detector, positive charge, 0 to 50 fC |
| OUT | analog output | shaped pulse, down from 0.7 VDD by 10 mV/fC, 2 pF load |
| IBIAS | analog input | bench current, 10 µA into the pin |
| TRIM[3:0] | digital input | gain code, static |
| TAU[2:0] | digital input | time-constant code, static |
| CAL | digital input | test-charge strobe, the rising edge injects |
| VCALH, VCALL | analog input | test-charge levels |
| CMON | analog | capacitance monitor of the injector |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Trim

Production test sets both codes once per die at 1.2 V and 27 °C. The procedure in
`nepshaper/trim.py` first charges CMON from a known current with the monitor's 16 extra units
switched off and then on (CAL low and high). The difference of the two slopes gives 16 injector
units, so the stray capacitance of the pin and the tester cancels. It then sets TAU from the
peaking time of test pulses. For the gain code it measures test pulses at codes 0 and 15,
interpolates a code for 10 mV/fC, measures that code and its two neighbours, and keeps the one
nearest 10 mV/fC. Both codes are then held over supply and temperature.

## Tools

The project needs these tools, which CI does not install:

- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off. A run that ends in `SIGNOFF OPEN` has every failure on the list in
  `signoff/pending`, which CI prints.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, built with XSPICE and
  d_cosim's Icarus support (ivlng.so, ivlng.vpi and libvvp in its library folder).
- OpenVAF (`openvaf`) for the Verilog-A channel model, which `make model` compiles.
- Icarus Verilog 12 or later (iverilog, vvp) for the configuration logic's benches; `.ci/run` installs the apt package `iverilog` where it is missing.
- The OpenROAD flow scripts under `$FLOW_HOME`, with Yosys (read_slang built in), OpenROAD and
  KLayout, for the configuration logic's flow.
- Python 3.11 with numpy, matplotlib, pytest, gdstk and the klayout module (`.ci/run`
  installs them by version), and GNU make.

## Commands

```
make          # channel bench at tt: prints the gain and writes build/channel_pulse.png
make gds      # draws the preamplifier into build/gds/csa.gds
make test     # pytest, the drawing, signoff run on each configuration in signoff/, and the pending list
make crossings   # shortest bench of each row at the crossings of the ranges, outside CI
make layout-png  # rewrites doc/csa_layout.png
```

`.ci/run` installs the Python packages and runs `make test`.

## Contents

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: csa, trimcap, stage1, stage2, bias, injector, and the parents chan and nepshaper |
| benches/ | the shared bench fixture, the power deck, the preamplifier's loop deck and the crossing configuration |
| layout/ | the drawing script of the preamplifier and its picture |
| nepshaper/ | command benches, ngspice runs, measurements and the trim procedure |
| logic/ | the configuration logic chcfg, its testbench, reset test and d_cosim wrapper, and their runner |
| flow/ | the OpenROAD flow settings, constraints and runner for chcfg |
| sizing/ | gm/ID tables of the kit's sg13_lv devices and their generator |
| signoff/ | the sign-off configurations (the channel's, of kind models, and the drawn preamplifier's, of kind analog), the copied limits and the pending list |
| tests/ | pytest cases, with the generated captures in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review, design failures, crossings, noise floor, configuration logic and plots |
