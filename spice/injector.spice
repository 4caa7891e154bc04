* test-charge injector with capacitance monitor

.subckt injector INJ CAL VCALH VCALL CMON VDD VSS

* injection capacitor and level switches
xcinj INJ ninj cap_cmim w=8.1u l=8.1u $ 100 ff, one monitor unit
xnh ninj CAL VCALH VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ron well under 10 kohm, edge near 1 ns
xph ninj calb VCALH VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnl ninj calb VCALL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpl ninj CAL VCALL VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvn calb CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ control inverter
xinvp calb CAL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* monitor, 16 units fixed and 16 more switched in while CAL is high
xcm1 CMON VSS cap_cmim w=8.1u l=8.1u $ injector unit
xcm2 CMON VSS cap_cmim w=8.1u l=8.1u
xcm3 CMON VSS cap_cmim w=8.1u l=8.1u
xcm4 CMON VSS cap_cmim w=8.1u l=8.1u
xcm5 CMON VSS cap_cmim w=8.1u l=8.1u
xcm6 CMON VSS cap_cmim w=8.1u l=8.1u
xcm7 CMON VSS cap_cmim w=8.1u l=8.1u
xcm8 CMON VSS cap_cmim w=8.1u l=8.1u
xcm9 CMON VSS cap_cmim w=8.1u l=8.1u
xcm10 CMON VSS cap_cmim w=8.1u l=8.1u
xcm11 CMON VSS cap_cmim w=8.1u l=8.1u
xcm12 CMON VSS cap_cmim w=8.1u l=8.1u
xcm13 CMON VSS cap_cmim w=8.1u l=8.1u
xcm14 CMON VSS cap_cmim w=8.1u l=8.1u
xcm15 CMON VSS cap_cmim w=8.1u l=8.1u
xcm16 CMON VSS cap_cmim w=8.1u l=8.1u
xcs1 CMON nsel cap_cmim w=8.1u l=8.1u
xcs2 CMON nsel cap_cmim w=8.1u l=8.1u
xcs3 CMON nsel cap_cmim w=8.1u l=8.1u
xcs4 CMON nsel cap_cmim w=8.1u l=8.1u
xcs5 CMON nsel cap_cmim w=8.1u l=8.1u
xcs6 CMON nsel cap_cmim w=8.1u l=8.1u
xcs7 CMON nsel cap_cmim w=8.1u l=8.1u
xcs8 CMON nsel cap_cmim w=8.1u l=8.1u
xcs9 CMON nsel cap_cmim w=8.1u l=8.1u
xcs10 CMON nsel cap_cmim w=8.1u l=8.1u
xcs11 CMON nsel cap_cmim w=8.1u l=8.1u
xcs12 CMON nsel cap_cmim w=8.1u l=8.1u
xcs13 CMON nsel cap_cmim w=8.1u l=8.1u
xcs14 CMON nsel cap_cmim w=8.1u l=8.1u
xcs15 CMON nsel cap_cmim w=8.1u l=8.1u
xcs16 CMON nsel cap_cmim w=8.1u l=8.1u
xsel nsel CAL VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ron*1.6 pf far below the ramp time

.ends injector
