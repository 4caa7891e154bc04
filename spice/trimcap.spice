* gain trim array, 15 switched units, one fixed unit on OUTP and a fixed share on VSS

.subckt trimcap OUTP X TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* bit 0, 1 unit
xcu1 X b0 cap_cmim w=10.3u l=10.3u $ 0.16 pf unit
xtn0 b0 TRIM0 OUTP VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ ron near 700 ohm per unit keeps ron*c under 0.15 ns
xtp0 b0 trimb0 OUTP VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xtg0 b0 trimb0 VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xin0 trimb0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ control inverter
xip0 trimb0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 1, 2 units
xcu2 X b1 cap_cmim w=10.3u l=10.3u
xcu3 X b1 cap_cmim w=10.3u l=10.3u
xtn1 b1 TRIM1 OUTP VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ scaled with the group
xtp1 b1 trimb1 OUTP VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtg1 b1 trimb1 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xin1 trimb1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip1 trimb1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 2, 4 units
xcu4 X b2 cap_cmim w=10.3u l=10.3u
xcu5 X b2 cap_cmim w=10.3u l=10.3u
xcu6 X b2 cap_cmim w=10.3u l=10.3u
xcu7 X b2 cap_cmim w=10.3u l=10.3u
xtn2 b2 TRIM2 OUTP VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ scaled with the group
xtp2 b2 trimb2 OUTP VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xtg2 b2 trimb2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xin2 trimb2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip2 trimb2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 3, 8 units
xcu8 X b3 cap_cmim w=10.3u l=10.3u
xcu9 X b3 cap_cmim w=10.3u l=10.3u
xcu10 X b3 cap_cmim w=10.3u l=10.3u
xcu11 X b3 cap_cmim w=10.3u l=10.3u
xcu12 X b3 cap_cmim w=10.3u l=10.3u
xcu13 X b3 cap_cmim w=10.3u l=10.3u
xcu14 X b3 cap_cmim w=10.3u l=10.3u
xcu15 X b3 cap_cmim w=10.3u l=10.3u
xtn3 b3 TRIM3 OUTP VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ scaled with the group
xtp3 b3 trimb3 OUTP VDD sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtg3 b3 trimb3 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xin3 trimb3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip3 trimb3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* fixed unit on OUTP, centres the codes between the wcs and bcs capacitor corners
xcf1 X OUTP cap_cmim w=10.3u l=10.3u

* fixed share on VSS, ctot stays 10 pf at every code
xcv2 X VSS cap_cmim w=10.3u l=10.3u
xcv3 X VSS cap_cmim w=10.3u l=10.3u
xcv4 X VSS cap_cmim w=10.3u l=10.3u
xcv5 X VSS cap_cmim w=10.3u l=10.3u
xcv6 X VSS cap_cmim w=7.3u l=7.3u $ half unit

.ends trimcap
