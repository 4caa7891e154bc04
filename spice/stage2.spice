* stage2 second shaper stage and output driver

.subckt stage2 V1 SUM2 INM2 OUT VREF2 IB2 TAU0 TAU1 TAU2 VDD VSS

* bias
XMB IB2 IB2 VSS VSS sg13_lv_nmos w=7u l=2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ 5 ua diode, gm/id 15, keeps 50 mv over its vdsat at ff, 85 c

* bias filter
* The tail and the output sink take their gate through 0.8 mohm of triode nmos, because the noise
* of the bias block otherwise reaches OUT. The length stays at 10u, because gate leakage from vdd
* lifts the filtered bias at ff_hot with the square of the length.
XFN1 IB2 VDD filter1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ gate on vdd, 0.27 mohm at tt
XFN2 filter1 VDD filter2 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xfn1
XFN3 filter2 VDD bias_filtered VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xfn1
XMT tail bias_filtered VSS VSS sg13_lv_nmos w=112u l=2u ng=16 as=23.38p ad=21.28p ps=132.7u pd=118.1u $ 16x diode, 90 ua tail at tt for the loop gain at 325 khz

* input pair and degenerated mirror
* The mirror runs at gm/id 20 over 0.6 kohm source resistors, because the common mode near 0.7 v
* at ff, 85 c and 1.08 v leaves the pair no room for a larger drop. The mirror is 1 um long
* against flicker, which still keeps its pole above the 18 mhz crossover.
XM1 mirror INM2 tail VSS sg13_lv_nmos w=160u l=3u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ 45 ua for white noise, 480 um2 against flicker, l between the 2u and 4u rows
XM2 drive VREF2 tail VSS sg13_lv_nmos w=160u l=3u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ matches xm1
XRS3 VDD source3 VSS rppd w=1u l=2.13u b=0 $ 0.6 kohm, 28 mv drop
XRS4 VDD source4 VSS rppd w=1u l=2.13u b=0 $ matches xrs3
XM3 mirror mirror source3 source3 sg13_lv_pmos w=128u l=1u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ gm/id 20, own well, 128 um2 against flicker
XM4 drive mirror source4 source4 sg13_lv_pmos w=128u l=1u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ matches xm3

* output stage
XM6 OUT drive VDD VDD sg13_lv_pmos w=300u l=0.5u ng=30 as=60p ad=57p ps=332u pd=311.4u $ gm/id 15 at 260 ua, its gm sets the output pole with 2 pf and c3
XM7 OUT bias_filtered VSS VSS sg13_lv_nmos w=265u l=2u ng=30 as=53p ad=50.35p ps=294.7u pd=276.4u $ 260 ua at tt for the phase margin, wide for a low vdsat at the bottom of the swing

* compensation
* A direct 0.5 pf sets the loop gain at 325 khz. The tee of two 6.9 pf capacitors with 4.2 kohm to
* vdd adds 3.5 pf above about 3 mhz, so the crossover falls to about 18 mhz and the amplifier's
* white noise reaches OUT over a third of the bandwidth that a plain miller capacitor would need.
* The tee resistor is kept low, because below the tee's zero its capacitors still add to the
* miller capacitance at 325 khz. No nulling resistor is needed, because the miller zero of the
* 4 pf total stays far above the crossover.
XCC1 drive OUT cap_cmim w=13u l=13u $ 0.25 pf, half of the direct part
XCC2 drive OUT cap_cmim w=13u l=13u $ 0.25 pf, half of the direct part
XCT1 drive tee cap_cmim w=68u l=68u $ 6.9 pf, bottom plate on the tee
XCT2 tee OUT cap_cmim w=68u l=68u $ 6.9 pf, bottom plate on OUT
XRT tee VDD VSS rppd w=1u l=16u b=0 $ 4.2 kohm, zero of the tee near 3 mhz

* tau controls
XIN0 tau0_n TAU0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static level only
XIP0 tau0_n TAU0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static level only
XIN1 tau1_n TAU1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static level only
XIP1 tau1_n TAU1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static level only
XIN2 tau2_n TAU2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static level only
XIP2 tau2_n TAU2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static level only

* input resistor r2, 6.5 kohm at code 3, r3/r2 = 4.5
* R2 and R3 are 2 um wide, half the resistance of the 1 um pieces, because their current noise
* is a large share of this stage's noise in the shaping band.
XR2B V1 r2_3 VSS rppd w=2u l=37.416u b=0 $ 0.745 r2
XR2S2 r2_3 r2_2 VSS rppd w=2u l=16.930u b=0 $ 0.34 r2
XR2S1 r2_2 r2_1 VSS rppd w=2u l=8.331u b=0 $ 0.17 r2
XR2S0 r2_1 SUM2 VSS rppd w=2u l=4.031u b=0 $ 0.085 r2

* r2 segment switches
* Each pmos sits in its own n-well tied to the summing-node side, because the switched nodes rest
* near 0.6 v at ss_cold where a well on vdd would double the on-resistance.
XS2N0 r2_1 tau0_n SUM2 VSS sg13_lv_nmos w=960u l=0.13u ng=192 as=183.9p ad=182.4p ps=1044u pd=1033u $ with xs2p0, 18 ohm or 3 % of its segment at ss_cold
XS2P0 r2_1 TAU0 SUM2 SUM2 sg13_lv_pmos w=960u l=0.13u ng=192 as=183.9p ad=182.4p ps=1044u pd=1033u $ with xs2n0, 18 ohm or 3 % of its segment at ss_cold
XS2N1 r2_2 tau1_n r2_1 VSS sg13_lv_nmos w=480u l=0.13u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u $ half of xs2n0 for twice the segment
XS2P1 r2_2 TAU1 r2_1 r2_1 sg13_lv_pmos w=480u l=0.13u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u $ half of xs2p0 for twice the segment
XS2N2 r2_3 tau2_n r2_2 VSS sg13_lv_nmos w=240u l=0.13u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u $ quarter of xs2n0
XS2P2 r2_3 TAU2 r2_2 r2_2 sg13_lv_pmos w=240u l=0.13u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u $ quarter of xs2p0

* feedback resistor r3, 29 kohm at code 3
XR3S0 SUM2 r3_1 VSS rppd w=2u l=19.080u b=0 $ 0.085 r3
XR3S1 r3_1 r3_2 VSS rppd w=2u l=38.428u b=0 $ 0.17 r3
XR3S2 r3_2 r3_3 VSS rppd w=2u l=77.125u b=0 $ 0.34 r3
XR3B r3_3 OUT VSS rppd w=2u l=169.313u b=0 $ 0.745 r3

* r3 segment switches, a quarter of the r2 ones so that r3/r2 holds at every code
XS3N0 r3_1 tau0_n SUM2 VSS sg13_lv_nmos w=240u l=0.13u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u $ quarter of xs2n0 for four times the segment
XS3P0 r3_1 TAU0 SUM2 SUM2 sg13_lv_pmos w=240u l=0.13u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u $ quarter of xs2p0 for four times the segment
XS3N1 r3_2 tau1_n r3_1 VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u $ quarter of xs2n1
XS3P1 r3_2 TAU1 r3_1 r3_1 sg13_lv_pmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u $ quarter of xs2p1
XS3N2 r3_3 tau2_n r3_2 VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ quarter of xs2n2
XS3P2 r3_3 TAU2 r3_2 r3_2 sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ quarter of xs2p2

* integrating capacitor, bottom plates on the driven output
XC3A SUM2 OUT cap_cmim w=52.12u l=52.12u $ 4.08 pf, a quarter of c3
XC3B SUM2 OUT cap_cmim w=52.12u l=52.12u
XC3C SUM2 OUT cap_cmim w=52.12u l=52.12u
XC3D SUM2 OUT cap_cmim w=52.12u l=52.12u $ 4.08 pf, c3 = 16.3 pf and r3 c3 = 0.48 us

.ends stage2
