* stage2 second shaper stage and output driver

.subckt stage2 V1 SUM2 INM2 OUT VREF2 IB2 TAU0 TAU1 TAU2 VDD VSS

* bias
XMB IB2 IB2 VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 5 ua diode, gm/id 16, l 2u for mirror accuracy
XMT tail IB2 VSS VSS sg13_lv_nmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 4x diode for 20 ua tail, vds 0.15 v at lowest common mode

* input pair and mirror load
XM1 mirror INM2 tail VSS sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ gm/id 21 for noise, narrow so the tail sits low enough for 0.1 v of vds at ff_hot
XM2 drive VREF2 tail VSS sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ matches xm1
XM3 mirror mirror VDD VDD sg13_lv_pmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ 48 um2 against pmos flicker, vsg sets the headroom of the pair and the offset against xm6
XM4 drive mirror VDD VDD sg13_lv_pmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ matches xm3

* output stage
XM6 OUT drive VDD VDD sg13_lv_pmos w=42u l=0.5u ng=6 as=10.08p ad=7.98p ps=58.88u pd=44.28u $ 70 ua at gm/id 12, short l keeps the second pole near 50 mhz
XM7 OUT IB2 VSS VSS sg13_lv_nmos w=72u l=2u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u $ 12x diode, 70 ua with its higher vds, gm/id 16 keeps the floor under 0.15 v

* miller compensation
XRZ drive zero VSS rppd w=1u l=7.51u b=0 $ 2 kohm, puts the zero near the output pole
XCC zero OUT cap_cmim w=31.57u l=31.57u $ 1.5 pf, about 15 mhz unity gain with 2 pf on the output

* tau controls
XIN0 tau0_n TAU0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static level only
XIP0 tau0_n TAU0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static level only
XIN1 tau1_n TAU1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static level only
XIP1 tau1_n TAU1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static level only
XIN2 tau2_n TAU2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static level only
XIP2 tau2_n TAU2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static level only

* input resistor r2, 40.8 kohm at code 3
XR2B V1 r2_3 VSS rppd w=1u l=129.945u b=0 $ 0.82 r2
XR2S2 r2_3 r2_2 VSS rppd w=1u l=37.84u b=0 $ 0.24 r2
XR2S1 r2_2 r2_1 VSS rppd w=1u l=18.785u b=0 $ 0.12 r2
XR2S0 r2_1 SUM2 VSS rppd w=1u l=9.255u b=0 $ 0.06 r2

* r2 segment switches
* Each pmos sits in its own n-well tied to the summing-node side, because the switched nodes rest
* near 0.6 v at ss_cold where a well on vdd would double the on-resistance.
XS2N0 r2_1 tau0_n SUM2 VSS sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u $ ron 5% of its segment at ss_cold
XS2P0 r2_1 TAU0 SUM2 SUM2 sg13_lv_pmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u $ ron 5% of its segment at ss_cold
XS2N1 r2_2 tau1_n r2_1 VSS sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ half of xs2n0 for twice the segment
XS2P1 r2_2 TAU1 r2_1 r2_1 sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ half of xs2p0 for twice the segment
XS2N2 r2_3 tau2_n r2_2 VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ quarter of xs2n0
XS2P2 r2_3 TAU2 r2_2 r2_2 sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ quarter of xs2p0

* feedback resistor r3, 163 kohm at code 3
XR3S0 SUM2 r3_1 VSS rppd w=1u l=37.795u b=0 $ 0.06 r3
XR3S1 r3_1 r3_2 VSS rppd w=1u l=75.86u b=0 $ 0.12 r3
XR3S2 r3_2 r3_3 VSS rppd w=1u l=151.995u b=0 $ 0.24 r3
XR3B1 r3_3 r3_4 VSS rppd w=1u l=64.76u b=0 $ one eighth of 0.82 r3
XR3B2 r3_4 r3_5 VSS rppd w=1u l=64.76u b=0 $ one eighth of 0.82 r3
XR3B3 r3_5 r3_6 VSS rppd w=1u l=64.76u b=0 $ one eighth of 0.82 r3
XR3B4 r3_6 r3_7 VSS rppd w=1u l=64.76u b=0 $ one eighth of 0.82 r3
XR3B5 r3_7 r3_8 VSS rppd w=1u l=64.76u b=0 $ one eighth of 0.82 r3
XR3B6 r3_8 r3_9 VSS rppd w=1u l=64.76u b=0 $ one eighth of 0.82 r3
XR3B7 r3_9 r3_10 VSS rppd w=1u l=64.76u b=0 $ one eighth of 0.82 r3
XR3B8 r3_10 OUT VSS rppd w=1u l=64.76u b=0 $ one eighth of 0.82 r3

* r3 segment switches, a quarter of the r2 ones so that r3/r2 holds at every code
XS3N0 r3_1 tau0_n SUM2 VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ quarter of xs2n0 for four times the segment
XS3P0 r3_1 TAU0 SUM2 SUM2 sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ quarter of xs2p0 for four times the segment
XS3N1 r3_2 tau1_n r3_1 VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ quarter of xs2n1
XS3P1 r3_2 TAU1 r3_1 r3_1 sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ quarter of xs2p1
XS3N2 r3_3 tau2_n r3_2 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ quarter of xs2n2
XS3P2 r3_3 TAU2 r3_2 r3_2 sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ quarter of xs2p2

* integrating capacitor, bottom plate on the driven output
XC3 SUM2 OUT cap_cmim w=44.67u l=44.67u $ 3.0 pf, r3 c3 = 0.49 us

.ends stage2
