* bias currents and references from the bench current

.subckt bias IBIAS VREF1 VBASE VREF2 IBC IB1 IB2 VDD VSS

* bench current
* At 2 um the mirrors copied about 10 % high. The pmos mirrors are 10 um long. Every nmos of
* the bench current is a self-cascode, a 10 um device under a wide 1 um one on the same gate,
* because even at 10 um the nmos copy moved 1.5 % for each 0.1 v of drain voltage.
xmni ni IBIAS VSS VSS sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 10 ua diode, gm/id 7
xmnic IBIAS IBIAS ni VSS sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ top of the self-cascode, gm/id 20, holds ni near 0.25 v
xmn1 pd_low IBIAS VSS VSS sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 10 ua into the pmos diode
xmn1c pd IBIAS pd_low VSS sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xmpd1 pd pd VDD VDD sg13_lv_pmos w=24u l=10u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ 5 ua unit, gm/id 9
xmpd2 pd pd VDD VDD sg13_lv_pmos w=24u l=10u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ second unit of the 10 ua diode

* block currents
xmpc1 IBC pd VDD VDD sg13_lv_pmos w=24u l=10u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ unit, 10 ua in two to the preamplifier
xmpc2 IBC pd VDD VDD sg13_lv_pmos w=24u l=10u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ unit
xmp1 IB1 pd VDD VDD sg13_lv_pmos w=24u l=10u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ unit, 5 ua to stage 1
xmp2 IB2 pd VDD VDD sg13_lv_pmos w=24u l=10u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ unit, 5 ua to stage 2

* input device replica
* The replica runs at the input device's density (0.5 ua/um, 20 um fingers, l 0.5 um), so VREF1
* follows the dc level of IN. It also feeds the VREF2 divider, because a separate copy for the
* divider left its noise uncorrelated with VREF1 and doubled the bias block's share of the ENC.
* At 40 ua the divider moves VREF1 by 4 mv at most (ss, -20 c).
xmref1 VREF1 VREF1 VDD VDD sg13_lv_pmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u $ 20 ua at the input density
xmref2 VREF1 VREF1 VDD VDD sg13_lv_pmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u $ second half, 40 ua in all
xmnref1 xmnref1_low IBIAS VSS VSS sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 10 ua unit
xmnref1c VREF1 IBIAS xmnref1_low VSS sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xmnref2 xmnref2_low IBIAS VSS VSS sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 10 ua unit
xmnref2c VREF1 IBIAS xmnref2_low VSS sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xmnref3 xmnref3_low IBIAS VSS VSS sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 10 ua unit
xmnref3c VREF1 IBIAS xmnref3_low VSS sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xmnref4 xmnref4_low IBIAS VSS VSS sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 10 ua unit
xmnref4c VREF1 IBIAS xmnref4_low VSS sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xcref VREF1 VSS cap_cmim w=20u l=20u $ 0.6 pf against switching

* baseline at 0.7 vdd
xrtop VDD VBASE VSS rppd w=0.5u l=57.4u b=0 $ 30 kohm
xrbot VBASE VSS VSS rppd w=0.5u l=134.4u b=0 $ 70 kohm, 12 ua through the pair
xcbase VBASE VSS cap_cmim w=20u l=20u

* output stage reference, ratio of r3 to r2
xrb VREF1 VREF2 VSS rppd w=0.5u l=18.96u b=0 $ 10 kohm, low for noise
xra VBASE VREF2 VSS rppd w=0.5u l=46.98u b=0 $ 24 kohm, plus 21 kohm of the baseline divider makes 4.5 times rb
xcref2 VREF2 VSS cap_cmim w=73u l=73u $ 8 pf, takes the divider's noise above the shaping band

.ends bias
