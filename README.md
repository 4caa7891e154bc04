# nepshaper

nepshaper is the analog channel of a multichannel radiation-detector readout ASIC on IHP
SG13G2, built from sg13_lv MOS at 1.2 V. A PMOS-input folded-cascode charge-sensitive
preamplifier integrates the detector charge on a 250 fF cap_cmim, with a continuous MOS reset
whose saturation current is set by a replica referred to IN through a small follower. A
unity-gain buffer inside its loop drives OUTP, so that the pole-zero network and the shaper's
input do not load the folded cascode and the gain holds from 1 to 10 pF of detector.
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

Every figure below comes from the sign-off runs that `.ci/run` made on a clean clone of
commit 564eb71 with an empty HOME, with the drawn preamplifier extracted and the shaper, trim
array, bias block and injector as schematics; the model row compares the Verilog-A model with
that channel. The tables are left in build/signoff/nepshaper/spec/table.md and values.csv. Every
row of the specification is met. Both configurations end in `SIGNOFF OPEN`: the channel's on
the project's own ENC aim of 285 e (295.9 e at ff_hot), and the preamplifier's own
configuration, `signoff/csa.toml`, on its cascode margin at ss_cold, after it passes DRC, LVS,
its phase margin, its buffer margin and its planted fault. Those items and the other open
budgets stand in `signoff/pending`, which CI prints.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ENC at 5 pF, 1 µs, estimate from .noise | ≤ 300 e | 258.0 e | 235.2 e | 295.9 e |
| gain after trim, 5 pF | 10 mV/fC ± 3 % | 9.90 | 9.90 | 10.05 |
| gain after trim, 1 pF, codes trimmed at 5 pF | 9.7 to 10.3 | 9.92 | 9.92 | 10.07 |
| gain after trim, 10 pF, codes trimmed at 5 pF | 9.7 to 10.3 | 9.88 | 9.88 | 10.03 |
| gain before trim, middle codes | 8 to 12 mV/fC | 9.72 | 8.85 | 10.75 |
| peaking time, all 16 gain codes | 0.8 to 1.2 µs | 1.008 to 1.011 | 1.015 to 1.019 | 1.037 to 1.040 |
| integral nonlinearity, 0 to 50 fC | ≤ 1 % | 0.13 % | 0.21 % | 0.12 % |
| undershoot at 50 fC | ≤ 2 % | 0.00 % | 0.09 % | 0.00 % |
| undershoot at 50 fC, 16 mismatch samples | ≤ 2 % | 0.10 % | | |
| preamplifier phase margin, 1 to 10 pF | ≥ 55° | 60.3° | 61.1° | 60.4° |
| preamplifier loop gain at 325 kHz, 10 pF | ≥ 10 | 13.4 | 14.7 | 12.0 |
| preamplifier loop phase at 325 kHz from −90°, 1 and 10 pF | ≤ 20° | 8.8° | 9.3° | 8.2° |
| first-stage phase margin | ≥ 45° | 58.2° | 62.1° | 54.0° |
| output-stage phase margin, 2 pF | ≥ 45° | 55.7° | 57.6° | 54.0° |
| supply power, idle | ≤ 1.5 mW | 1.154 mW | | |
| start-up, OUT, OUTP and VREF1 settled, 1 and 10 pF | ≤ 1000 µs | 183 µs | 290 µs | 305 µs |
| model gain against the transistors, 20 fC | ≤ 2 % | 0.76 % | 0.40 % | 1.00 % |
| undershoot at 2 fC | ≤ 2 % | 0.00 % | 0.38 % | 0.01 % |
| undershoot at 2 fC, 16 mismatch samples | ≤ 2 % | 0.39 % | | |
| tail either way at 50 fC, from 6 peaking times | ≤ 2 % | 0.09 % | 0.09 % | 0.25 % |
| tail either way at 2 fC, from 6 peaking times | ≤ 2 % | 0.32 % | 0.38 % | 1.05 % |
| 20 fC 20 µs after −50 fC, against a lone 20 fC | ≤ 2 % | 0.07 % | 0.07 % | 0.06 % |
| first-stage loop gain at 325 kHz | ≥ 50 | 66.4 | 75.6 | 53.6 |
| output-stage loop gain at 325 kHz | ≥ 50 | 70.2 | 72.1 | 68.0 |
| drop across the reset, idle | ≤ 30 mV | 10.1 mV | 6.8 mV | 8.7 mV |
| drop across the reset at 1.08 V, 16 mismatch samples | ≤ 30 mV | | | 18.5 to 24.9 mV |
| OUT at rest against 0.7 VDD, 1.08 to 1.32 V | ≤ 50 mV | 23.5 mV | 19.6 mV | 29.5 mV |
| first-stage headroom at 50 fC | ≥ 150 mV | 290 mV | 357 mV | 203 mV |
| smallest Vds − Vdsat in the shaper stages, 50 fC | ≥ 50 mV | 136.9 mV | 118.3 mV | 53.0 mV |
| smallest Vds − Vdsat of the preamplifier's folded cascode, 50 fC | ≥ 50 mV | 55.5 mV | 47.4 mV | 51.7 mV |
| smallest Vds − Vdsat of the preamplifier's buffer, 50 fC | ≥ 50 mV | 64.2 mV | 61.9 mV | 55.2 mV |
| test pulse after a short CAL | ≤ 0.5 % | 0.075 % | 0.072 % | 0.066 % |

The logic and flow rows sit at one corner, because the RTL and the kit's own Liberty corners
carry them. The rows from the 2 fC undershoot down are rows of the project's own that carry
findings of the design review (Design review); the cascode margin belongs to the
preamplifier's configuration and misses at ss_cold. The noise shares and the floor that the
front end sets are in the note "Noise floor". Every row was also run once outside CI at seven
crossings of the supply, temperature and passive ranges, with the extracted preamplifier, and
every row but the project's 285 e aim is met there (note "Crossings", run on commit 3646c5a). CI took 2239 s on 8 cores, over its 30-minute aim, which is listed.

![Output pulse](doc/channel_pulse.png)

The plot is written by `make plots` from the channel bench at tt (extracted preamplifier,
schematic shaper): 20 fC at IN, gain code 8 and TAU code 3, before trim.

## Layout

The preamplifier is drawn by `layout/csa.py` from the kit's PCells, placed and wired with
gdstk, in 520.5 × 388.3 µm. Mf, the 100 replica fingers and the 32 pole-zero copies are
interdigitated in one row with two dummies at each end, Cf sits at the centre of the 40 fixed
Csig units with a ring of dummies, and the input device is drawn as two mirrored halves. The
buffer's PMOS sit in rows above the load's end of the PMOS tier. Its input pair is a
cross-coupled quad of halves in an n-well of its own on buffer_tail, and the tail and its diode
are in a well on VDD, with a tie below and above every row. The buffer's NMOS mirror ends the
NMOS tier, the lead resistor stands beside the fold reference, and Cc ends the row of filter
capacitors. The risers of the nets that follow OUTP keep 8 µm from those of IN, because their
coupling to IN is a feedback path that the loop bench does not open.

`signoff/csa.toml` checks the drawing with the kit's DRC deck, LVS and the phase-margin row on
the extracted netlist, and the channel's benches simulate that extracted preamplifier with the
other blocks as schematics. Magic's extraction in its pex check finds 3.74 pF of wiring
capacitance.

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
| VCALH, VCALL | analog input | test-charge levels; VCALL must be quiet while CAL is low, because Cinj then ties it to IN (the ENC figures are for VCALL driven through 200 Ω with 10 pF to VSS) |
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
make model    # compiles the Verilog-A channel model into build/model/nepshaper.osdi
make crossings   # shortest bench of each row at the crossings of the ranges, outside CI
make layout-png  # rewrites doc/csa_layout.png
make datasheet-runs datasheet-plots datasheet-table   # the datasheet's record runs, curves and table, outside CI
make model-records  # the model's linearity in 0.5 fC steps and the trim of 200 drawn dies, outside CI
```

`.ci/run` installs the Python packages and runs `make test`.

## Contents

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: csa, trimcap, stage1, stage2, bias, injector, and the parents chan and nepshaper |
| benches/ | the shared bench fixture, the power deck, the preamplifier's loop and swing decks, and the crossing and datasheet configurations |
| layout/ | the drawing script of the preamplifier and its picture |
| nepshaper/ | command benches, ngspice runs, measurements, the trim procedure, the model bench, the model's long records and the datasheet's record runs |
| model/ | the Verilog-A channel model |
| logic/ | the configuration logic chcfg, its testbench, reset test and d_cosim wrapper, and their runner |
| flow/ | the OpenROAD flow settings, constraints and runner for chcfg |
| sizing/ | gm/ID tables of the kit's sg13_lv devices and their generator |
| signoff/ | the sign-off configurations (the channel's, of kind models, and the drawn preamplifier's, of kind analog), the copied limits and the pending list |
| tests/ | pytest cases, with the generated captures in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet with its generated characteristics table, design review, design failures, crossings, noise floor, configuration logic, channel model, plots and their scripts |
