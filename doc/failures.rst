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
simulation so that VREF1 sits within 10 mV of IN at tt and ss_cold. At ff_hot VREF1 is 22 mV
above IN (dc bench, figure in_vref1_mv). The cause is in the preamplifier: gate leakage from
VDD into the three 50 µm triode devices that filter the folding sink's gate lifts that gate
58 mV above the diode at 85 °C, so the sink carries 950 µA in place of about 625 µA and the
input device 830 µA in place of 527 µA, which the plain replica does not follow. Filter
devices of 10 µm, tried on a copy, remove the shift (2 mV) but raise the filters' own noise,
and the input device's gate current then falls so far that the reset's Isat is too high for
it (ENC 371 e at ff_hot). The fix is in place: the triode filters take their gates from a low bias in place of VDD, so
the sink-gate shift at ff_hot is −0.3 mV, and the input device runs at the replica's current
density, so IN sits within 5 mV of VREF1 at every corner (dc bench, schematic).

Bias mirror accuracy
--------------------

With 2 µm devices the bias mirrors copy the bench current about 10 % high because of
channel-length modulation (IBC 10.97 µA, IB1 and IB2 5.5 µA, the VREF1 replica 32 µA in place
of 25 µA), in a run on a copy of the bias block. Mirrors of 10 µm give 9.93 and 4.97 µA. The bias block now
has 10 µm PMOS unit mirrors and self-cascoded NMOS mirrors, which copy within 1.4 % (IBC
10.08 µA at tt), and every block was resized to its nominal current.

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

Unstarted preamplifier taken as the operating point
---------------------------------------------------

With the preamplifier as a schematic at ss_cold, the model bench's transistor capture gave
no pulse. Its operating point had IN at 0.25 to 0.29 V, the fold node F at VDD, the folding
sink's gate at 0.07 V and the boost output vcn at 0 V. Dynamic gmin, true gmin and source
stepping had all failed there, and ngspice had then taken the end of its 10 µs transient start
as the operating point, a snapshot of a preamplifier that had not started. A transient run
from that state (its node voltages as nodesets, 100 µs) starts the preamplifier: IN rises
from 0.25 to 0.47 V while F begins to leave VDD, as after the supply ramp of the start-up
bench. So it is no second stable state of the circuit. Every deck now sets the transient start
to 3 ms (``optran 1 1 1 1u 3m 0``), past the slowest start-up of 470 µs. The same deck then
started with IN at 0.564 V and F at 0.199 V and read a model gain error of 0.08 % (model
bench, ss_cold, schematic csa), at the cost of 150 s for that operating point. None of the
decks of the CI run of commit cafaa60 (extracted csa) had needed the transient start, and of
the crossings runs of commit 530deea one pulse deck at ff_cold_bcs had.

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

At ss_cold and ff_hot with 10 pF the startup bench reads 1114 and 1159 µs, over the 1000 µs
row. OUT settles within 300 µs, but OUTP sits at its 0.26 V floor until the reset has
discharged IN, and the reset returns only Isat less the DC current at IN, about 0.2 nA at
ff_hot, where the input device draws 0.52 nA of gate current. The same margin gives 38 mV
across the reset at ff_hot (dc bench). The reset's replica now takes its source from a follower of IN,
with a clamp and start-up bypasses (design review, C4 and RV3), and start-up takes at most
692 µs over the corners and crossings (schematic).

ENC at ff_hot
-------------

The ENC at 5 pF is over its 300 e limit at ff_hot. Every figure below is from the schematic.
Attempts 1 and 4 are noise-bench runs; the others ran the same noise analysis directly on a
copy, at fixed codes that the trim had chosen in earlier runs (TAU 2 and gain code 7 at tt, TAU 6 and
gain code 3 at ff_hot). The input device's gate current is the cause: at ff_hot it draws
0.52 nA, whose shot noise gives about 150 e, and the reset, which must carry it, adds about
120 e. The attempts so far:

1. Fold-node bias of the preamplifier (boost amplifier at 40 µA, bias filter caps of 40, 8 and
   12 pF): 316 to 291 e at tt, 330 e at ff_hot.
2. First-stage amplifier at twice the current and gate area: 288 e at tt, 327 e at ff_hot.
3. Input device and reset current, run on copies of the preamplifier: 700 µm in place of
   1000 µm of width gave 307 e at tt and 328 e at ff_hot, because the reset's noise grows as
   the DC current falls below Isat; a length of 0.35 µm gave 287 e and 335 e. An Isat 30 %
   lower gave 278 e and 320 e but let the DC current exceed Isat at ff_hot, and one 40 %
   higher, which would meet the reset drop, gave 308 e and 347 e. None of these was kept.
4. Second stage with R2 at 15 kΩ, R3 at 60 kΩ and C3 at 8.2 pF, a larger input pair over a
   degenerated mirror, filtered bias and no nulling resistor: 265 e at tt, 220 e at ss_cold
   and 302 e at ff_hot. This version is kept.
5. An RC filter on the gate of the VREF1 replica's current source, run on a copy: 326 e at
   ff_hot, because the filter moved VREF1 against IN, and with it the reset's Isat. Not kept.

6. The folding sink and its diode at twice the length, for less flicker noise, run on a copy:
   307 e at ff_hot, because the longer diode also lowered the sink current and the reset's
   reference current. Not kept.

The row was closed later by referring the reset to IN with a smaller input device and by
limiting the output stage's noise bandwidth (sections below), with 299.7 e at ff_hot on the
schematic.

Shaper speed and its noise
--------------------------

The shaper amplifiers were made fast enough for a loop gain above 50 at 325 kHz, with the
output stage's COUT removed and its Miller capacitance cut from 12 pF to 1.2 pF. The price
was noise: at ff_hot the output stage's share of the ENC rose from 54 e to 125 e, because the
amplifier's own noise now reaches OUT with a gain near 1 up to the loop's crossover. Every
figure below is from the noise, sh1_loop, sh2_loop and pulse benches on the schematic.

1. A separate VREF1 replica leg that fed only the VREF2 divider made the two references'
   noise uncorrelated, so it no longer cancelled at OUT. The bias share rose from 46 to 93 e
   at tt and the ENC at tt to 302 e. One replica of 40 µA feeds the divider again, and the
   divider moves VREF1 by 1 to 4 mV.
2. An 800 kΩ and 10 pF filter on both stages' positive inputs raised the ENC from 287 to
   307 e at tt, because at 325 kHz the filter resistor's own noise exceeds the reference
   noise it removes. Not kept.
3. Twice the output stage's Miller capacitance lowered its share at ff_hot from 122 to 103 e
   (92 e without the nulling resistor), but the loop gain at 325 kHz fell to about 27. Not
   kept.
4. A wider stage 1 drive device gave only 1.5 mV more of Vds − Vdsat at ff_hot, because its
   Vdsat sits at its weak-inversion floor near 0.14 V at 85 °C. The gain was moved to the
   output stage instead (R1/Rd 2.76, R3/R2 4.5), which lowers V1's swing.
5. A stage 1 zero resistor of 10 to 15 kΩ left 26° of phase margin at ss_cold, because the
   zero fell below the crossover. It is 2 kΩ.
6. A 12 µm output-stage bias diode left its own Vds − Vdsat at 34 mV and ran the stage 2
   currents 40 % high. Reverted to 7 µm.
7. NMOS bias mirrors of 10 µm alone still copied 4.6 to 6.4 % high, and a self-cascode with
   an 8/2 µm top device 4 to 10 %. The 64/1 µm top device copies within 1 %.
8. A Miller capacitance of 0.73 pF in the output stage left 39 to 44° of phase margin. Not
   kept.

Output-stage noise bandwidth
----------------------------

After the speed-up, 119 e of the output stage's 134 e at ff_hot lay above 3 MHz: the
amplifier's own noise reached OUT with a gain near 1 up to the 47 MHz loop crossover, and the
2.2 kΩ nulling resistor's noise up to the end of the noise integral (50 e alone). The fix is
a 0.6 pF direct Miller capacitance with a tee of two 6.9 pF capacitors and 10 kΩ to VDD,
which adds 3.5 pF above about 1 MHz, so the crossover falls to about 18 MHz while the loop
gain at 325 kHz stays above 50. R2 and R3 were halved against their current noise. The ENC
at ff_hot fell from 318.8 to 299.7 e (noise bench, schematic). Larger tee capacitors gave
about 1 e less but a loop gain of 30 to 36, and a 3 µm stage 1 mirror 0.4 e less but 47 mV of
margin for the pair at ff, 85 °C, 1.08 V. Neither was kept.

Output-stage loop gain at the hot crossings
-------------------------------------------

The output stage's loop gain at 325 kHz read 40.2 at ss_hot_wcs and 49.0 at ff_wcs against 50
(sh2_loop bench, extracted csa). Two causes add up there. The first stage's gain is only about
25, because the NMOS pair's output conductance is near 30 µS even at L = 3 µm, so the loop's
dominant pole lies less than a decade below the shaping frequency. And with 10 kΩ the tee's
zero sat near 1 MHz, so at 325 kHz the tee still added to the 0.6 pF direct Miller capacitance,
more so with the wcs resistors. The tee resistor is now 4.2 kΩ (zero near 3 MHz), the direct
part 0.5 pF, and the output sink carries 260 µA at tt in place of 210 µA to win back the phase
margin. The crossover stays near 18 MHz at tt. Items 2 and 3 and the figures at rest ran the
sh2_loop bench's deck on a copy, with the schematic csa.

1. The kept change gives a loop gain of 54.6 at ss_hot_wcs and 67.1 at ff_wcs, and the lowest
   phase margin is 52.5° at ff_cold_bcs, where it was 52.0° (sh2_loop bench, extracted csa).
   The price is 0.07 mW of supply at ff_wcs (1.17 to 1.25 mW, power bench, schematic), 3.8 mV
   more baseline error at ff_hot (26.7 to 30.5 mV, dc bench, schematic), and 0.2 to 0.5 e of
   ENC at ff_hot, ff_hot_low, ff_wcs and ss_hot_wcs (294.5, 287.2, 289.0 and 281.9 e, noise
   bench, extracted csa). The wider sink lowers the drive node, so XM2 keeps 63.7 mV of
   Vds − Vdsat through 50 fC at ff_hot_low, where it had 79.8 mV at rest before. At the
   trimmed codes the smallest margin is still XMB's 53.0 mV at ff_hot and stage 1's XINM at
   52.3 mV at ff_hot_low (pulse bench, extracted csa).
2. A tail of 18 fingers in place of 16, with the 4.2 kΩ tee, the wider sink and the 0.6 pF
   direct part, gave 54.7 at ss_hot_wcs, but XM1 kept only 49.9 mV of Vds − Vdsat at rest at
   ff_hot_low, where it had 56.8 mV, because the mirror's gate voltage grows faster with the
   current than the pair's. Not kept.
3. The tee resistor alone took the loop gain at ss_hot_wcs from 40.2 to 49.8 at 5.2 kΩ and to
   53.2 at 2.7 kΩ, where the phase margin at ff_cold_bcs fell to 49.4°. Below about 4 kΩ the
   direct capacitance and the first stage's gain set the figure, so the direct part was cut
   and the sink widened instead.

Preamplifier bias and the reset reference
-----------------------------------------

The attempts on the preamplifier while its reset was referred to IN, all on the schematic:

1. An input device of two 350/0.4 µm halves sat 9 mV off VREF1, because its length differs
   from the replica's.
2. A fold reference made of a dense diode less a follower tracked temperature 2.4 times too
   steeply and left the cascode 5 mV at full scale at ss, 85 °C, 1.08 V with wcs passives.
   With a 50 kΩ rppd added, the fold node moved 24 mV with the resistor corner. The fold
   node is now 6/17 of VREF1 through rhigh units.
3. Low-overdrive bias filters without a bypass left the sink off after the supply ramp at
   tt with 10 pF, because the filter passes only about 20 nA.
4. Raising the filters' gate bias for speed drew 2.8 nA of gate leakage per device at ff_hot
   and shifted the bias 7 mV.
5. A 10 µm start-up bypass gave 126 to 313 µs of start-up but 60 e of noise at ff_hot (ENC
   306.8 e). Two 80 µm devices in series gave 25 e but 1042 µs at ff, 85 °C, 1.08 V with
   10 pF. Two 40 µm devices are kept.
6. Isat against the ENC at ff_hot: 2.4 times the DC current gave 314.1 e, 2.0 times
   300.8 e, 1.9 times 301.1 e. Isat is 1.8 times with a 50 pF sink filter.
7. A 16 pF load-gate filter took over 1 ms to settle at tt.
8. A 24/1 µm gain-boost pair gave 27 e of flicker noise each. It is 48/2 µm.

Open-loop gain and cascode margin
---------------------------------

The design review set two budgets on the preamplifier alone: an open-loop DC gain of at least
10,000, and at least 50 mV of Vds − Vdsat on every device of the folded cascode (xm1a/b, xmn1,
xmc1, xmp3, xmp4) at rest and through 50 fC. The testbench benches/csa_swing.sp loads the csa
with the trim array at code 8, the injector, the bias block and Rd at TAU code 3 into a held
VREF1, opens the loop at IN with the voltage probe and reads −v(OUTP)/v(IN) at 1 Hz
(open_loop_gain). It runs 50 fC at 5 µs and prints the lowest margin of each device over
the transient (cascode_margin_mv, row cascode_margin of signoff/csa.toml). The devices are
found by their nets (nepshaper/probes.py), so the fingers of the extraction are judged too.
The loop gain at 1 Hz (loop_gain_1hz) reads lower than open_loop_gain, because at 1 Hz the
reset's feedback is shared with the conductance at IN.

At rest the reset and the 32 copies carry the input's gate current in weak inversion with 7 to
26 mV across them, where each conducts about 1.2 I/Ut. The copies alone load OUTP with about as
much conductance as the cascode and the load together, so the gain is bounded by gm1/(33 g)
and the budget is missed at every corner. A wider input device raises its gate current, and
so g, in proportion to gm1, and a lower Isat would raise the drop at ff, 85 °C, 1.08 V past
30 mV. More current at the input device's density does not raise the bound either (attempts
below).

The figures below are from the committed design before the attempts (csa_swing and a copy
of it that prints the devices' conductances, schematic). The conductance of the cascode and the
load is the total at OUTP, found with IN held, less that of the copies.

=============  ==============  =========  ================  ================  ==============
Corner         open_loop_gain  gm1 (mS)   copies (nS)       cascode (nS)      gm1/(33 g)
=============  ==============  =========  ================  ================  ==============
tt             5,519           3.55       411               240               8,360
ss_cold        5,038           3.81       486               286               7,590
ff_hot         4,201           3.25       470               313               6,690
ff_hot_low     5,673           3.17       236               325               13,000
ss_bcs         5,001           3.81       482               289               7,660
ff_wcs         4,279           3.25       459               309               6,850
ss_hot_wcs     4,957           3.02       338               276               8,650
ff_cold_bcs    5,406           4.13       546               232               7,350
=============  ==============  =========  ================  ================  ==============

The cascode margins of the same design were 50.7 mV at tt (xmp3), 39.9 mV at ss_cold (xmp3)
and 41.7 mV at ff_hot (xmp4) (csa_swing, extracted). On the schematic they were 40.4 mV at
ss_bcs (xmp3), 40.1 mV at ff_wcs (xmp4), 48.5 mV at ff_cold_bcs (xmp3) and 50.2 mV at
ss_hot_wcs (xmn1). The PMOS stack has
only 375 mV at ff_hot, and xmp3's Vds follows the xmpcb diode less xmp4's Vsg, which grows
by about 50 mV from ss_cold to ff_hot. The split of that room therefore trades xmp3 at ss_cold
against xmp4 at ff_hot, and was already even. Operating-point sweeps of xmpcb's width and
length moved both ends in the same ratio, and a twice as wide xmp4 saved only 3 mV of its
Vdsat, but a longer xmp4 cut that growth. The attempts, all on the margin:

1. The load reference at half its density: xmpb, xmbt, xmpg, xmrp and xmp3 twice as wide,
   and xmpcb 2.85 µm long to even the split again. xmp3's Vdsat fell by about 11 mV at
   ff_hot. The margin rose to 56.2 mV at tt, 46.1 mV at ss_cold (xmp3) and 47.8 mV at ff_hot
   (xmp4) (csa_swing, extracted), and the ENC at ff_hot to 302.2 e on the schematic and
   297.5 e extracted (noise bench). At the lower density the L 4 µm xmrp and xmp3 copied the
   L 1 µm diode 3.2 and 6.4 % high, so Isat and the load current rose. Replaced by attempt 2.
2. As attempt 1 with xmp3 at 170 µm and xmrp at 13.2 µm, which restore both currents within
   1 %, and xmpcb at 2.8 µm. The margin was 56.5 mV at tt, 46.3 mV at ss_cold (xmp3), 48.7 mV
   at ff_hot (xmp4), 46.3 mV at ss_bcs (xmp3), 48.9 mV at ff_wcs (xmp4) and 49.4 mV at
   ss_hot_wcs (xmn1) (csa_swing, extracted). With the channel, extracted csa: ENC 258.7,
   236.1 and 295.7 e, phase margin at least 76.4°, reset drop 10.4, 7.0 and 9.1 mV,
   start-up at most 470 µs at tt, ss_cold and ff_hot.
3. As attempt 2 with xmp4 at 450/1.5 µm in place of 300/0.5 µm and xmpcb at 3.1 µm. The
   longer cascode's Vsg follows xmpcb's more closely, so xmp3's Vds grows by about 5 mV from
   ss_cold to ff_hot in place of 11 mV. The margin is 55.6 mV at tt, 47.5 mV at ss_cold
   (xmp3), 51.6 mV at ff_hot (xmp4), 56.3 mV at ff_hot_low, 47.5 mV at ss_bcs (xmp3), 51.8 mV
   at ff_wcs, 55.6 mV at tt_capwcs and tt_capbcs, 49.3 mV at ss_hot_wcs (xmn1) and 56.2 mV at
   ff_cold_bcs (csa_swing, extracted). With the channel, extracted csa: ENC 259.1, 235.6 and
   296.2 e, phase margin at least 77.1°, reset drop 10.4, 7.0 and 9.0 mV, start-up at most
   468 µs at tt, ss_cold and ff_hot. Kept. The cell is 570.5 µm wide in place of 460.4 µm.

The margin is still short at ss_cold and ss_bcs (xmp3, 47.5 mV) and at ss_hot_wcs (xmn1,
49.3 mV). On the NMOS side the fold node sits at 6/17 of VREF1, so at ss, 85 °C, 1.08 V with
bcs passives, outside the listed crossings, xmn1 has 48.9 mV at rest and xmc1 49.9 mV at full
scale. The open-loop gain after attempt 3 is 5,391 at tt, 4,936 at ss_cold and 4,538 at
ff_hot (csa_swing, extracted), so that budget stays open.

Open-loop gain attempts
~~~~~~~~~~~~~~~~~~~~~~~

These attempts start from the committed design and ran on the schematic. The table gives
open_loop_gain from csa_swing, with ff_hot_low from a copy of signoff/csa.toml that adds the
crossings. The split of the load at OUTP comes from a copy of csa_swing with zero-volt sources
in series with the reset and the copies, read at 1 Hz.

==========================  ======  =======  ======  ==========
Design                      tt      ss_cold  ff_hot  ff_hot_low
==========================  ======  =======  ======  ==========
committed                   5,657   5,095    4,375   5,931
1, Isat 9 % lower           6,216   5,539    4,705   6,513
2, input device 1.56 times  5,934   5,341    4,689   6,273
3, xmc1 400/2 µm            6,204   5,638    4,636   6,770
==========================  ======  =======  ======  ==========

In weak inversion the conductance that the reset or a copy presents at OUTP depends only on
its gate voltage against OUTP. It equals (Isat − I)/Ut, where Isat is the replica's current
and I the DC current at IN, so neither the size nor the number of the devices can lower it
while the pole-zero ratio holds. With the reset, the copies and the replica all 10 µm long,
the copies loaded OUTP with 401 nS in place of 411 nS at tt. Isat is set by xmrp for
ff_hot_low, where I is largest (0.29 nA, of which 0.22 nA is the input device's gate current
and 0.1 nA the detector's leakage). At 1.32 V the input device's tunnelling to its drain
cancels most of its tunnelling from the channel, so I falls to 0.12 nA at ff_hot. Isat is then
about five times I, and the copies load OUTP with 471 nS although the drop is only 7 mV.

1. Isat 9 % lower, with xmrp 12 µm wide in place of 13.2 µm. The copies' conductance fell to
   356 nS at tt and 421 nS at ff_hot, and the ENC at ff_hot from 300.7 to 298.3 e (noise
   bench), because the reset's shot noise falls with Isat. The reset drop was 13.8, 8.9 and
   8.3 mV at tt, ss_cold and ff_hot, but 30.7 mV at ff_hot_low, where the committed design has
   26.7 mV (dc bench). Not kept.
2. The input device 1.56 times as wide at its density (two halves of 280 µm in 14 fingers),
   xmn1 528 µm wide for about 330 µA, and xmrp 18 µm wide, which holds the drop at ff_hot_low at
   24.7 mV (csa_swing). The VREF1 replica needs no change, because the density is the same.
   gm1 rose 1.53 times, but Isat had to follow the gate current at ff_hot_low, so the copies'
   conductance rose 1.44 times. The cascode's conductance rose 1.5 times too, because most of
   it comes from the NMOS side, whose impedance at F falls with the wider sink and input
   device. The ENC at ff_hot was 303.1 e (noise bench) and the power 1.185 mW at tt (power
   bench). The cascode margin at ff_hot fell from 49.7 to 46.6 mV (xmp4, csa_swing), because
   OUTP rested 3 mV higher. Not kept.
3. A longer cascode xmc1, 400/2 µm in place of 200/0.5 µm, to stiffen the NMOS side. The
   phase margin stayed at 64.0° or more (csa_loop at tt, ss_cold and ff_hot). At ss_hot_wcs,
   however, xmn1's margin through 50 fC fell from 50.3 to 39.2 mV (csa_swing), because F
   dipped 23 mV in place of 11 mV when the charge arrived, while the boost moved the larger
   gate. At 400/1 µm and 200/1 µm the margin there was 44.8 and 46.2 mV and the gain at tt
   5,981 and 5,924. Not kept.

Scaled at its density with Isat following, the gain approaches about 5,400 at ff_hot and 7,100
at ff_hot_low however large the input current, and within 1.5 mW (about 0.25 mW for each
further 200 µA) it reaches about 5,000 at ff_hot. A reset bias that holds the drop near 25 mV
at every corner would reach 10,000 at ff_hot with about 1.8 times the input current (1.25 mW at
tt), but ff_hot_low would still need an NMOS side of the cascode about three times stiffer.

Gain code at the end of its range at ss_cold
--------------------------------------------

With the drawn preamplifier extracted, the chain's gain before trim is about 3 % below the
schematic's (9.82 against 10.07 mV/fC at tt, channel bench), so the trim picks gain code 9 at
tt, 15 at ss_cold and 4 at ff_hot (trim bench, CI run of commit dfe15c2). At ss_cold no code
is left to spare. R2 cut by 4 % (6.25 kΩ at TAU code 3) moved the picks to 7, 12 and 2 and kept
the output stage's loop gain at 52.8 at ss_hot_wcs, but raised the ENC at ff_hot from 296.5 to
298.9 e (noise bench, extracted csa), because a lower code leaves less of Csig between OUTP
and X, so stage 1's noise is referred to a smaller charge gain. The change was not kept.

The fix raises the gain ahead of stage 1 instead. One of the trim array's fixed units that
held X to ground now sits between X and OUTP (``xcf1`` in the trimcap block), so every code
gives about 2 % more gain while Ctot at X stays 10 pF. The trim bench (extracted csa, on
commit 59cc05b with this change) then picks gain code 8 at tt, 14 at ss_cold and 3 at ff_hot, and 14 at
tt_capwcs and 3 at tt_capbcs, the two ends of the crossings' pre-trim gain (9.11 and
10.99 mV/fC). Code 15 is left to spare at the top and codes 0 to 2 at the bottom. The ENC at
ff_hot stays 296.5 e (noise bench, extracted csa), because the trimmed Csig between OUTP and X
is the same as before, and the peaking time at code 15 is 1.008 µs at ff_hot and 1.050 µs at
ss_cold (pulse bench).

CI time over 30 minutes
-----------------------

``.ci/run`` took 2014 s on commit bb1e2df and 2232 s on commit cafaa60, over the 30 minutes
that the CI may take on 8 cores. The spec group kept all eight workers busy for about
1,800 s, and the pulse bench took about 9,100 of its 14,100 CPU-seconds (times of the run
folders of the CI run of commit cafaa60). Each capture solved
its operating point from a cold start under dynamic gmin stepping, about half of the capture's
time, and each capture of a trim step ran 12 µs after 3 µs of settling, where the figures lie
in the first 1.3 µs after the charge.

The command benches now hand the operating point of a bench's first capture to its later
decks as nodesets (``Seed`` in ``nepshaper/sim.py``), which ngspice releases after the first
iterations, so the answer is that of a cold start. A trim capture at tt read the same to
0.4 µV in 195 mV, and the trim bench the same codes and gains to the fifth digit. Captures
settle 1 µs and record 6 µs, and the 16 mismatch samples of ``reset_drop_mismatch`` run the
drop alone, because the baseline over the supply moved to a bench of its own. At tt on one
core, with the extracted csa of commit c6131fb, the decks of a code run of the pulse bench took
35 s in place of 52 s, and the csa loop bench 31.5 s in place of 40 s with the same figures.
``.ci/run`` then took 1582 s on a clean clone of commit 217d0cd, with the spec group at 1229 s
in place of 1831 s and the planted faults at 280 s in place of 324 s.


Preamplifier loop in the shaping band
-------------------------------------

The loop deck benches/csa_loop.sp opens the preamplifier's loop between IN and FB inside the
whole channel and reads its loop gain and phase at 325 and 650 kHz at gain codes 0, 8 and 15.
With 10 pF the worst loop gain at 325 kHz is 5.07 at tt, 5.94 at ss_cold and 4.24 at ff_hot,
against at least 10 (row ``csa_loop_gain``), and the loop's phase there lies 37.1°, 40.7° and
33.4° from −90°, against at most 20° (row ``csa_loop_phase``). With 1 pF the phase lies 41.4°,
45.1° and 37.7° from −90°. All figures come from the extracted csa on commit 71776a5. OUTP
drives Csig in series with Rd into the first stage's virtual ground, so that load sets the
folded cascode's gain in band and leaves the loop's phase near −55°. The fix is a unity-gain
buffer inside the loop that gives OUTP a low impedance in band, as the architecture's second
revision describes. Both rows missed until it was in place (note "Buffer inside the
preamplifier's loop").

Pole-zero tail over the gain codes
----------------------------------

The tail rows (``tail`` and ``tail_small``) hold at every CI corner, but at 2 fC the tail
reaches 0.75 % of the peak against the pulse at ss_cold and 0.84 % along it at ff_hot, over an
aim of 0.5 % (pulse bench, extracted csa, commit 5b7fd6d). At tt it is 0.04 %, and at the
crossings it reaches 0.95 % at ff_cold_bcs (note "Crossings"). The tail
follows the gain code and not the corner. With TAU held at the trimmed code, 2 fC read
+1.35, −0.04 and −0.75 % at codes 0, 8 and 14 at ss_cold, and +0.83, +0.06 and −0.85 % at codes
3, 8 and 15 at ff_hot (100 µs records, extracted csa, commit 71776a5). The gain code moves
trim units between OUTP and ground, so Csig runs from 43 to 58 units while the reset's 32
copies stay fixed, and the copies match Csig/Cf only near code 8. The trim picks code 14 at
ss_cold and 3 at ff_hot.

A difference of drop between Mf and the copies does not cause it. X rests 5.7 mV above IN at
ss_cold, so the copies carry about twice Mf's current at rest, but in weak inversion the
conductance that OUTP sees depends only on OUTP's own level. A lone reset device at the
ss_cold operating point (schematic) gives 15.04 to 15.24 nS from its OUTP end while its other
end moves 40 mV either way, and 15.16 and 15.19 nS at the drops of Mf and of the copies (8.0
and 13.8 mV). A diagnostic run that moved stage 1's reference down by
5.7 mV, which brought X to within 0.2 mV of IN, changed the 2 fC tail at code 14 from −0.749 to
−0.756 % and the 50 fC tail from −0.161 to −0.157 % (ss_cold, extracted csa). The channel
model's 37 effective copies at ss_cold are a fit of the saturated return, where the copies'
source X does set their current.

Copies in proportion to the code's Csig remove the tail. Four copies added between X and OUTP
on the reset's gate (36 in all) take the 2 fC tail at code 14 at ss_cold from −0.75 to +0.15 %
and at code 15 at ff_hot from −0.85 to −0.06 %, and the 50 fC tail to 0.05 % at both (extracted
csa with the four copies as schematic devices beside it). Both corners fit
27 + 0.625·code copies, which is 32 (43 + code)/51. Switched copies were tried on a copy of
the preamplifier's schematic: 27 fixed copies and groups of 0.5, 1, 2.5 and 5 copies for the
four trim bits, a half copy being two devices in series, with each group's gate switched
between the reset's gate and VDD by its bit. The 2 fC tail then reads −0.16 and −0.10 % at
codes 14 and 8 at ss_cold and −0.18 and −0.16 % at codes 3 and 15 at ff_hot, against −0.81,
−0.11, +0.74 and −0.99 % with the 32 fixed copies of the same schematic, and the 50 fC tail
lies within 0.06 % (100 µs records). The change needs the trim code and four gate switches
inside the preamplifier and a new drawing, so it is not in the design.

Buffer inside the preamplifier's loop
-------------------------------------

With OUTP driving Csig in series with Rd into a virtual ground, the csa's loop gain at 325 kHz
was 5.6 with 10 pF at tt and its phase near −55°, so the trimmed gain fell 3.3 % from 5 to
10 pF. The folded cascode now ends on Y, which carries the dominant pole with Cc, and a
unity-gain buffer drives OUTP from Y. Every attempt below ran on the schematic of the csa, in
the csa_loop and csa_swing decks or a copy of them, before the sizes were written into the
netlist.

An NMOS input pair was not tried. Its tail would keep 0.36 V − Vgs ≈ 0.09 V at ss_cold with
50 fC, against the 88 mV that the kit's PSP card reports as Vdsat of any PMOS or NMOS at
−20 °C in weak inversion, so a complementary input stage fails the 50 mV margin at that end
just as the PMOS pair alone would at the other. The buffer is a PMOS pair with an NMOS mirror,
sized so that both its tail and its diode-connected output half keep 50 mV over the window.

1. Pair 2000 µm by 0.25 µm and mirror 50 µm by 1 µm, tail 76 µA. The mirror's output device
   sat 0.45 to 0.75 V above its diode, which put Y 6.5 to 23.5 mV above OUTP (ss_cold to
   ff_hot) and left xmp4 26 mV at ff_hot. The pair's diode-connected half kept 39 mV at
   ff_hot, because its Vsg there (0.17 V) is barely above its 0.13 V Vdsat.
2. Pair 1200 µm by 0.5 µm with a 12 µm by 2 µm mirror: offset 1 to 7 mV, but the tail kept 50,
   48 and 42 mV at tt, ss_cold and ff_hot.
3. Pair 1500 to 3000 µm by 0.25 µm: the tail kept 64 mV or more, but the diode half fell to 13
   to 37 mV at ff_hot. At 0.25 µm the pair's Vsg moves 0.22 V between ss_cold and ff_hot,
   more than the window leaves. Lengths of 0.5 to 1 µm move it by 0.17 to 0.18 V, which
   fits.
4. Pair 1500 µm by 0.5 µm, mirror 12 µm by 2 µm, 60 µA: phase margin 55.7° at tt with 1 pF
   at gain code 0, with the buffer's closed-loop bandwidth at 24 MHz against a crossover of
   12 MHz. The mirror in strong inversion (0.31 mS) and the pair's capacitance set that pole.
5. Tail 80 µA, mirror 32 µm by 1 µm, Cc of 35 µm: 58.2°, 59.1° and 60.9° at ss_cold, tt and
   ff_hot with 1 pF at code 0, loop gain 12.4 at tt with 10 pF.

The version kept has a tail of 90 µA, a pair of 1800 µm by 0.5 µm, a mirror of 36 and 26 µm by
1 µm, whose ratio puts Y 2 to 10 mV under OUTP and gives xmp4 its room at ff_hot, and 2 kΩ in
series with Cc, whose zero near 40 MHz takes back about 8° at the 1 pF crossover. The
buffer's closed-loop bandwidth is about 37 MHz in the loop at tt with 1 pF at code 0, 2.4 times
the crossover of 15.5 MHz, short of the three times that the plan asks for. A tail of 100 µA
moved it only to 42 MHz, because the pair grows with its current at the density that the window
allows, so the lead zero keeps the phase margin instead.

Operating point of captures at TAU code 6 at ff
-----------------------------------------------

With the buffer in place, the trim captures at TAU code 6 at ff (1.2 V and 27 °C) fail every
stepping method from the bench's seed and fall back to the 3 ms transient start, which takes
about 60 s in place of a few. The same deck from a cold start converges by dynamic gmin
stepping in 3 s, and the seed with the csa's own nets left out, or with only them, fails the
same way (trim bench at ff_hot, schematic, on a copy of one capture's deck). The cause is not
found. The trim still picks its codes, but after the recentring five of the nine captures at
ff_hot fell back (TAU code 6 at gain codes 0, 2, 3, 4 and 15), and the trim bench took about
17 minutes there on one core, which the CI time cannot carry.

The pair and the tail were also tried in 20 µm fingers, half as many, for a shorter drawing:
the pair's Vsg rose by about 30 mV and the tail kept 37.8 mV at tt (csa_swing, schematic), so
the 10 µm fingers stay.

Gain codes after the buffer
---------------------------

With the buffer the csa no longer loses about 4 % of the charge gain in band, so the gain
before trim at code 8 rose to 10.64, 9.67 and 11.82 mV/fC at tt, ss_cold and ff_hot, and the
trim picked gain codes 5, 10 and 0, the last at the end of its range (trim bench, schematic,
with 42 fixed Csig units and the trim array's fixed unit on OUTP). Three units of 0.16 pF
left Csig for the VSS share of Ctot, which stays 10 pF: the trim array's fixed unit and two of
the csa's fixed units, whose places in the drawn array became dummies. The trim then picks
codes 8, 13 and 3 at tt, ss_cold and ff_hot with gains before trim of 10.02, 9.11 and
11.13 mV/fC (trim bench, schematic). The Csig at the chosen code is the same as before the move, so the pole-zero
match and the noise at the trimmed code do not change.

Parasitic feedback from the drawn buffer
----------------------------------------

The first drawing with the buffer passed DRC and LVS, but the extracted csa read a loop phase
of −61° at 325 kHz with 1 pF, a phase error of 28.3° to 28.9° at tt, ss_cold and ff_hot against
the 20° limit, where the schematic reads 1.1° at tt (csa_loop of the channel configuration,
gain codes 0, 8 and 15). Its loop gain had a shelf near 90 from 30 to 100 kHz. The extraction
put 1.4 fF from IN to Y and 0.8 fF from IN to OUTP, because IN's track ran three tracks above
Y's with the pair's gate risers crossing it, and a riser of OUTP ran beside IN's. That
capacitance is a second feedback path inside the csa. The loop bench opens only the path
through FB, so the second path stays closed, and with about 1.6 pF of input device and 1 pF of
detector it holds a loop gain near 0.5 at 325 kHz, which flattens the amplifier's response.

IN's track now lies beside VSS at the bottom of the PMOS channel, and every riser and drop of
Y, ycomp, OUTP, buffer_tail and buffer_mirror keeps 8 µm from IN's risers. The coupling from IN
to those nets fell to 0.6 fF in all, and the phase error to 9.9° to 10.6° with 1 pF and 3.5° to
4.0° with 10 pF (csa_loop, extracted, tt, ss_cold and ff_hot).

Noise margin at ff_hot
----------------------

The project's own aim for the ENC at 5 pF is at most 285 e at tt, ss_cold and ff_hot, with the
drawn preamplifier extracted and as a schematic, so that the 300 e limit keeps a margin. Before
the attempts below the noise bench read 296.5 e extracted and 300.7 e on the schematic at
ff_hot (259.3 and 257.4 e at tt, 235.9 and 234.0 e at ss_cold, commit d975c54). The folded
cascode's own sources added 130 e on the schematic: the folding sink xmn1 93 e, its gate filter
and start-up bypass 51 e, the load 46 e, the gain boost 45 e, the load's gate filter 36 e and
the bias mirrors and fold reference 16 e. The shares are in the note "Noise floor".

The ENC figures of attempts 4 to 6, and the parts of attempt 2 said to be so, come from the
noise analysis of the noise bench run directly on a copy of its deck, at the codes that the trim
had chosen for the committed design (TAU 6 and gain code 1 at ff_hot), so they are schematic
figures at fixed codes. The others are noise bench runs.

1. The folding branch at half its current, with xmp3 at 90/1 µm, xmp4 at 240/1.5 µm and xmc1
   at 100/0.5 µm, each at its former density so that every Vds of the stack stays where it
   was, and the sink at 336/2 µm, so that the input device keeps its current and IN stays at
   VREF1. The load's noise and the share of its gate filter fall with the load's gm. The noise
   bench reads 291.7 e extracted and 297.0 e on the schematic at ff_hot, 256.4 and 255.0 e at
   tt, and 233.5 and 232.4 e at ss_cold, with the same trim codes as before. The phase margin
   at 1 pF falls from 75.4° to 69.0° at tt and ss_cold (csa_loop bench, extracted, worst of
   codes 0, 8 and 15), and from 78.2° to 72.7° at ff_hot, because the loop gain above 20 MHz
   rises. At the crossings ff_hot_low, ff_wcs and ss_hot_wcs the ENC is 285.1, 286.5 and
   278.8 e (noise bench, extracted, benches/crossings.toml), where an earlier run read 287.2,
   289.0 and 281.9 e ("Output-stage loop gain at the hot crossings"). The cascode margin
   is 47.4 mV at ss_cold and ss_bcs (xmp3, 47.5 mV before), 50.7 mV at ff_hot (xmp4, 51.6 mV
   before), 55.5 mV at tt and 48.0 mV at ss_hot_wcs (xmn1, 49.3 mV before), through 50 fC
   (csa_swing, extracted, ss_bcs and ss_hot_wcs from a copy of signoff/csa.toml with those
   crossings added). At ss_hot_wcs every device keeps at least 55.1 mV at rest, so the sink's
   48.0 mV falls in the charge's transient, where the fold node dips. The drop across the reset
   at ff, 85 °C and 1.08 V is 21.1 mV, and 17.2 to 27.2 mV over 16 mismatch samples (dc
   bench, extracted). The supply power at tt is 1.039 mW in place of 1.057 mW (power bench,
   extracted). Start-up takes 350 µs at ss_cold and 362 µs at ff_hot against 426 and 422 µs
   before (startup bench, schematic), and 351 and 410 µs extracted, where the CI run of commit
   217d0cd read 438 and 468 µs. Kept.
2. As attempt 1 with the sink's gate filter devices xfn1 and xfn2 80 µm long and the start-up
   bypass xst 120 µm long: 294.5 e on the schematic and 289.4 e extracted at ff_hot (noise
   bench). Start-up then took 1101 µs at ss_cold with 1 pF and 824 µs at ff_hot (startup
   bench, schematic), over the 1000 µs row, because the sink's gate settles through the
   slower filter. The filter alone gave 732 µs and the bypass alone 723 µs at ss_cold, for
   2 e and 1 e of ENC at ff_hot (fixed codes). Not kept.
3. As attempt 2 with the boost pair at 96/2 µm: the boost loop, with the smaller xmc1 gate to
   drive, rang after each charge, and the detector pulses read 6 to 8 % high at tt, ss_cold and
   ff_hot (the noise bench's detector capture rerun). The trim at tt then chose gain code 4
   and the noise bench read 243.7 e on the schematic, a figure of the ringing. With xmc1 kept
   at 200/0.5 µm, at half its density, the pulses settled, but with the 48/2 µm pair the phase
   margin at 1 pF was 60.0° (csa_loop bench, extracted, code 15 at tt). Not kept.
4. The load filter xfp1 to xfp3 100 µm long: 314.5 e, because the gate leakage of xmp3 across
   the filter raised the load current. At 25 µm: 298.9 e. Not kept.
5. The sink at L = 4 µm (624/4 µm), on a copy of attempt 3 with the sink at 348/2 µm, whose
   noise analysis the ringing does not enter: 288.7 e against 291.9 e, because its 1/f noise
   falls with the larger gate and its lower output conductance passes less of the boost pair's
   noise. From the
   2 µm diode xmnb the ratio moves with the corner: the sink carried 4 % less current at ff_hot
   and 27 % more at ss_cold, where OUTP then sat 21 mV lower. With every mirror of IBC at 4 µm
   (xmnb 27/4, xmn3 14/4, xat 11/4, xmg2 2.7/4 µm) the ENC was 287.0 e, but xmn2, which sets the
   load, the boost tail and Isat, moved by +10 % at ff_hot and −9 % at ss_cold against the
   committed design, and the NMOS row would grow by about 170 µm. Not kept.
6. The sink filter capacitor xcfn at 100 pF in place of 50 pF: 297.4 e on the committed design.
   Not kept, because the 50 pF is already 60 % of the cell's MIM area.
7. Attempt 1 with 64 pole-zero copies: Csig at 84 fixed units, every unit of the trim array
   doubled with its switches twice as wide, Rd and R1 at half their value (rppd twice as wide,
   with the TAU switches twice as wide) and C1 at 7.24 pF, so that the gain, the time constants
   and the pole-zero ratio stay. Rd's and R1's share at ff_hot fell from 98.6 to 69.7 e, and the
   noise bench read 283.0 e at ff_hot, 248.6 e at tt and 229.2 e at ss_cold (extracted; the
   drawing, 540.5 × 407.5 µm, passes DRC and LVS). The twice larger load halves the csa's loop
   gain in band: the csa_loop deck at tt with 1 pF, rerun with the schematic csa at code 15,
   gave 11.8 at 325 kHz in place of 22.7, with 85.3° of phase margin. The gain before trim fell
   by 3 to 4 % (10.55, 9.66 and 8.90 mV/fC in place of 10.99, 9.99 and 9.16 at ff_hot, tt and
   ss_cold), and the trim chose one TAU code lower at tt and ss_cold. At ss_cold it ended at
   gain code 15 and TAU code 0 with 9.68 mV/fC, 3.2 % low, outside the row of 3 %. The
   schematic noise bench and the other costs were not run. Not kept. The change stays in the
   history as a commit of its own, followed by its revert.

Attempt 1 is the only change kept. It leaves the ENC at ff_hot 6.7 e over the aim extracted and
12 e on the schematic. Within sizes and bias the folded cascode's share falls from 130 to 120 e
on the schematic, against the 106 e that the aim needs together with 64 copies. The sink's
thermal noise, about 70 e, is set by its density, which its cascode margin at ss_hot_wcs fixes,
and a longer sink for less 1/f noise needs every mirror of IBC at the same length (attempt 5).
With 64 copies the ENC at ff_hot is under the aim extracted, with little margin, but the gain
before trim and the time constant must first be centred again. The buffer inside the loop will
move both, because it removes the csa's loss in band.

Start-up with the buffered loop
-------------------------------

With the buffer in the loop, the start-up bench read 1119 µs at ff_hot with 10 pF, over the
1000 µs limit (sign-off run on commit ff3c539, extracted csa), and 738 µs at tt. After the
supply ramp the buffer lifts OUTP to about 1.2 V, so Mf charges IN within about 40 µs. The
folding sink's gate, behind its 9 MΩ and 50 pF filter, had then reached only 0.12 of its
0.19 V, so the folded cascode balanced with IN 60 mV above its operating level. Once the sink's
gate settled, that charge on 10 pF had to return through Mf at Isat, which took about a
millisecond. Before the buffer, OUTP rose more slowly and IN reached its level after the sink
had settled.

The start-up bypass xst, whose gate is on the fold node, charges the sink's gate while the
input device holds F at VDD. Its length was cut from 40 to 10 µm so that the gate settles before
IN arrives (startup bench on the schematic with the folding branch at half current: 262 µs at
ff_hot, 525 µs at ff, 85 °C, 1.08 V and 303 µs at ff_wcs, where 40 µm left OUTP at its floor past
the 1.2 ms record at ff, 85 °C, 1.08 V). The bypass sits just below threshold at rest at the
fast hot corner, so the shorter device costs noise: the ENC at ff_hot on the schematic went
from 296.9 e at 40 µm to 297.9 e at 20 µm, 298.7 e at 14 µm and 299.7 e at 10 µm (noise bench).
At 14 µm the start-up at ff, 85 °C, 1.08 V read 877 µs and at 20 µm it missed, so 10 µm was kept.
A 10 µm bypass on a former preamplifier had cost about 60 e (note "Preamplifier bias and the
reset reference", item 5). On the present preamplifier the noise bench reads the 2.8 e above,
and the cause of the difference was not traced.
