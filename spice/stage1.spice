* first shaper stage, cr differentiator into an integrating amplifier with time-constant trim

.subckt stage1 X SUM1 INM1 V1 VREF1 IB1 TAU0 TAU1 TAU2 VDD VSS

* bias
Xbias IB1 IB1 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 ua diode, gm/id 13
Xtail tail IB1 VSS VSS sg13_lv_nmos w=48u l=2u ng=12 as=10.56p ad=9.12p ps=62.88u pd=52.56u $ 12 diode units, 65 ua at tt, lower white noise of the pair
Xsink V1 IB1 VSS VSS sg13_lv_nmos w=48u l=2u ng=12 as=10.56p ad=9.12p ps=62.88u pd=52.56u $ 12 diode units, 70 ua at tt, enough current for gm of xdrive into the 6.5 kohm r2

* input pair and mirror
Xinm mirror INM1 tail VSS sg13_lv_nmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u $ 32 ua for white noise, 256 um2 for 1/f
Xinp first VREF1 tail VSS sg13_lv_nmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u $ matched to xinm
Xload_diode mirror mirror VDD VDD sg13_lv_pmos w=144u l=2.5u ng=8 as=32.76p ad=27.36p ps=183.6u pd=147u $ 360 um2 against flicker, low gm for white noise, the vsg still leaves the pair its 50 mv at ff, 85 c and 1.08 v
Xload first mirror VDD VDD sg13_lv_pmos w=144u l=2.5u ng=8 as=32.76p ad=27.36p ps=183.6u pd=147u $ matched to xload_diode

* output stage
Xdrive V1 first VDD VDD sg13_lv_pmos w=480u l=0.5u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u $ 70 ua for the gain into r2, wide for the lowest vdsat at the top of the swing
XRzero first comp VSS rppd w=0.5u l=7.65u b=0 $ 2 kohm, near 1/gm of xdrive, pushes the miller zero past the crossover
XCcomp comp V1 cap_cmim w=25.8u l=25.8u $ 1 pf, 40 mhz crossover for a loop gain above 50 at 325 khz

* tau control inverters
Xinv0_n tau0_n TAU0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static level, minimum size
Xinv0_p tau0_n TAU0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static level, minimum size
Xinv1_n tau1_n TAU1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static level, minimum size
Xinv1_p tau1_n TAU1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static level, minimum size
Xinv2_n tau2_n TAU2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static level, minimum size
Xinv2_p tau2_n TAU2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static level, minimum size

* rd, trim segments at the virtual ground end
XRd_seg0 SUM1 rd_a VSS rppd w=0.5u l=7.721u b=0 $ 0.085 rd, 4.06 kohm
XRd_seg1 rd_a rd_b VSS rppd w=0.5u l=15.716u b=0 $ 0.17 rd, 8.12 kohm
XRd_seg2 rd_b rd_c VSS rppd w=0.5u l=31.707u b=0 $ 0.34 rd, 16.24 kohm
XRd_base1 rd_c rd_d VSS rppd w=0.5u l=23.085u b=0 $ 0.745 rd in three 11.86 kohm pieces
XRd_base2 rd_d rd_e VSS rppd w=0.5u l=23.085u b=0 $ 0.745 rd in three 11.86 kohm pieces
XRd_base3 rd_e X VSS rppd w=0.5u l=23.085u b=0 $ 0.745 rd in three 11.86 kohm pieces

* rd segment switches
Xrd_sw0_p rd_a TAU0 SUM1 SUM1 sg13_lv_pmos w=312u l=0.13u ng=48 as=61.23p ad=59.28p ps=343.8u pd=330.2u $ ron 3 % of the segment at ss_cold, well tied to the source to avoid body effect
Xrd_sw0_n rd_a tau0_n SUM1 VSS sg13_lv_nmos w=78u l=0.13u ng=12 as=16.77p ad=14.82p ps=96.16u pd=82.56u $ quarter of the pmos, helps at low vref1 and high vdd
Xrd_sw1_p rd_b TAU1 rd_a rd_a sg13_lv_pmos w=156u l=0.13u ng=24 as=31.59p ad=29.64p ps=178.7u pd=165.1u $ half of the seg0 switch, same ron/r
Xrd_sw1_n rd_b tau1_n rd_a VSS sg13_lv_nmos w=39u l=0.13u ng=6 as=9.36p ad=7.41p ps=54.88u pd=41.28u $ quarter of the pmos, helps at low vref1 and high vdd
Xrd_sw2_p rd_c TAU2 rd_b rd_b sg13_lv_pmos w=78u l=0.13u ng=12 as=16.77p ad=14.82p ps=96.16u pd=82.56u $ quarter of the seg0 switch, same ron/r
Xrd_sw2_n rd_c tau2_n rd_b VSS sg13_lv_nmos w=19.5u l=0.13u ng=3 as=4.68p ad=4.68p ps=27.44u pd=27.44u $ quarter of the pmos, helps at low vref1 and high vdd

* r1, 2.76 rd in pieces of 0.92 of the matching rd piece, three for each
XR1_seg0_1 SUM1 r1_1 VSS rppd w=0.5u l=7.081u b=0 $ 0.085 r1, one of three 3.74 kohm pieces
XR1_seg0_2 r1_1 r1_2 VSS rppd w=0.5u l=7.081u b=0 $ 0.085 r1, one of three 3.74 kohm pieces
XR1_seg0_3 r1_2 r1_3 VSS rppd w=0.5u l=7.081u b=0 $ 0.085 r1, one of three 3.74 kohm pieces
XR1_seg1_1 r1_3 r1_4 VSS rppd w=0.5u l=14.437u b=0 $ 0.17 r1, one of three 7.47 kohm pieces
XR1_seg1_2 r1_4 r1_5 VSS rppd w=0.5u l=14.437u b=0 $ 0.17 r1, one of three 7.47 kohm pieces
XR1_seg1_3 r1_5 r1_6 VSS rppd w=0.5u l=14.437u b=0 $ 0.17 r1, one of three 7.47 kohm pieces
XR1_seg2_1 r1_6 r1_7 VSS rppd w=0.5u l=29.148u b=0 $ 0.34 r1, one of three 14.94 kohm pieces
XR1_seg2_2 r1_7 r1_8 VSS rppd w=0.5u l=29.148u b=0 $ 0.34 r1, one of three 14.94 kohm pieces
XR1_seg2_3 r1_8 r1_9 VSS rppd w=0.5u l=29.148u b=0 $ 0.34 r1, one of three 14.94 kohm pieces
XR1_base1 r1_9 r1_10 VSS rppd w=0.5u l=21.216u b=0 $ 0.745 r1 in nine pieces to spread its body capacitance
XR1_base2 r1_10 r1_11 VSS rppd w=0.5u l=21.216u b=0 $ 0.745 r1 in nine pieces to spread its body capacitance
XR1_base3 r1_11 r1_12 VSS rppd w=0.5u l=21.216u b=0 $ 0.745 r1 in nine pieces to spread its body capacitance
XR1_base4 r1_12 r1_13 VSS rppd w=0.5u l=21.216u b=0 $ 0.745 r1 in nine pieces to spread its body capacitance
XR1_base5 r1_13 r1_14 VSS rppd w=0.5u l=21.216u b=0 $ 0.745 r1 in nine pieces to spread its body capacitance
XR1_base6 r1_14 r1_15 VSS rppd w=0.5u l=21.216u b=0 $ 0.745 r1 in nine pieces to spread its body capacitance
XR1_base7 r1_15 r1_16 VSS rppd w=0.5u l=21.216u b=0 $ 0.745 r1 in nine pieces to spread its body capacitance
XR1_base8 r1_16 r1_17 VSS rppd w=0.5u l=21.216u b=0 $ 0.745 r1 in nine pieces to spread its body capacitance
XR1_base9 r1_17 V1 VSS rppd w=0.5u l=21.216u b=0 $ 0.745 r1 in nine pieces to spread its body capacitance

* r1 segment switches, a third of the rd switches
Xr1_sw0_p r1_3 TAU0 SUM1 SUM1 sg13_lv_pmos w=104u l=0.13u ng=16 as=21.71p ad=19.76p ps=123.7u pd=110.1u $ a third of xrd_sw0_p, same ron/r
Xr1_sw0_n r1_3 tau0_n SUM1 VSS sg13_lv_nmos w=26u l=0.13u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u $ quarter of the pmos, helps at low vref1 and high vdd
Xr1_sw1_p r1_6 TAU1 r1_3 r1_3 sg13_lv_pmos w=52u l=0.13u ng=8 as=11.83p ad=9.88p ps=68.64u pd=55.04u $ a third of xrd_sw1_p, same ron/r
Xr1_sw1_n r1_6 tau1_n r1_3 VSS sg13_lv_nmos w=13u l=0.13u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u $ quarter of the pmos, helps at low vref1 and high vdd
Xr1_sw2_p r1_9 TAU2 r1_6 r1_6 sg13_lv_pmos w=26u l=0.13u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u $ a third of xrd_sw2_p, same ron/r
Xr1_sw2_n r1_9 tau2_n r1_6 VSS sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ quarter of the pmos, helps at low vref1 and high vdd

* integrator capacitor
XC1 SUM1 V1 cap_cmim w=48.95u l=48.95u $ 3.62 pf, r1 c1 = 0.48 us, bottom plate on the driven node

.ends stage1
