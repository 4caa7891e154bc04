# nepshaper

nepshaper is the analog channel of a multichannel radiation-detector readout ASIC on IHP
SG13G2, built from sg13_lv MOS at 1.2 V. A PMOS-input folded-cascode charge-sensitive
preamplifier integrates the detector charge on a 250 fF cap_cmim, with a continuous MOS reset.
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

## Results

RESULTS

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
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with numpy, matplotlib and pytest (`.ci/run` installs them by version), and
  GNU make.

## Commands

```
make          # channel bench at tt: prints the gain and writes build/channel_pulse.png
make test     # pytest, signoff run on each configuration in signoff/, and the pending list
```

`.ci/run` installs the Python packages and runs `make test`.

## Contents

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: csa, trimcap, stage1, stage2, bias, injector, and the parents chan and nepshaper |
| benches/ | the shared bench fixture and the power deck |
| nepshaper/ | command benches, ngspice runs, measurements and the trim procedure |
| sizing/ | gm/ID tables of the kit's sg13_lv devices and their generator |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| tests/ | pytest cases, with the generated captures in tests/cases/ |
| doc/ | design review, design failures and plots |
