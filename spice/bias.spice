* bias currents and references from the bench current

.subckt bias IBIAS VREF1 VBASE VREF2 IBC IB1 IB2 VDD VSS

* bench current
xmni IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 ua diode, l 2 for mirror accuracy
xmn1 pd IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 ua into the pmos diode
xmpd pd pd VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 10 ua diode, gm/id 12

* block currents
xmpc IBC pd VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 10 ua to the preamplifier
xmp1 IB1 pd VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 5 ua to stage 1
xmp2 IB2 pd VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 5 ua to stage 2

* input device replica
xmref VREF1 VREF1 VDD VDD sg13_lv_pmos w=38u l=0.5u ng=4 as=10.07p ad=7.22p ps=59.12u pd=39.52u $ 25 ua, density set by simulation so VREF1 meets the dc level of IN, strong enough to feed the divider
xmnref VREF1 IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 25 ua
xcref VREF1 VSS cap_cmim w=20u l=20u $ 0.6 pf against switching and noise

* baseline at 0.7 vdd
xrtop VDD VBASE VSS rppd w=0.5u l=57.4u b=0 $ 30 kohm
xrbot VBASE VSS VSS rppd w=0.5u l=134.4u b=0 $ 70 kohm, 12 ua through the pair
xcbase VBASE VSS cap_cmim w=20u l=20u

* output stage reference, ratio of r3 to r2
xrb VREF1 VREF2 VSS rppd w=0.5u l=18.96u b=0 $ 10 kohm, low for noise
xra VBASE VREF2 VSS rppd w=0.5u l=36.3u b=0 $ 19 kohm, plus 21 kohm of the baseline divider makes 4 times rb
xcref2 VREF2 VSS cap_cmim w=20u l=20u

.ends bias
