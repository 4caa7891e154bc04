* charge-sensitive preamplifier with continuous reset and pole-zero network

.subckt csa IN FB OUTP X VREF1 IBC VDD VSS

* input device, two mirrored halves
xm1a F IN VDD VDD sg13_lv_pmos w=500u l=0.5u ng=25 as=98p ad=98p ps=529.8u pd=529.8u $ gm/id 18 at 250 ua each, gate area near detector match
xm1b F IN VDD VDD sg13_lv_pmos w=500u l=0.5u ng=25 as=98p ad=98p ps=529.8u pd=529.8u $ second half of the input device

* folding sink and cascode
xmn1 F vnb VSS VSS sg13_lv_nmos w=185u l=2u ng=18 as=38.23p ad=35.15p ps=213u pd=191.8u $ 600 ua, l 2 so the fold node loses little signal current, gm/id 10 keeps its noise under half the input device
xmc1 OUTP vcn F VSS sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ 100 ua at gm/id 15, its low input resistance takes most of the signal current

* cascoded load
xmp3 pl vpbf VDD VDD sg13_lv_pmos w=180u l=1u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u $ 100 ua at gm/id 14, low drop for the fast hot corner
xmp4 OUTP vcp pl VDD sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ gm/id 18 cascode, low drop

* bias from the 10 ua pin current
xmnb IBC IBC VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode at the sink density, ratio 60, sink width set by simulation for the narrow-finger effect
xmn2 vpb IBC VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 ua for the load diode
xmn3 vcp IBC VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 ua for the pmos cascode diode
xmpb vpb vpb VDD VDD sg13_lv_pmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ load density, ratio 20
xmpcb vcp vcp VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ vsg 0.15 v above the cascode's leaves the load in saturation
xmp6 vfraw vpb VDD VDD sg13_lv_pmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ 5 ua into the fold reference
xrf vfraw VSS VSS rppd w=0.5u l=88.2u b=0 $ 46 kohm sets the fold node to 0.23 v, just above the sink's saturation

* cascode gain boost, holds the fold node at vfref
xmbt bt vpb VDD VDD sg13_lv_pmos w=72u l=1u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u $ 40 ua tail, the boost pair's noise sits on the fold node
xmb1 bm vfref bt VDD sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ gm/id 20 at 20 ua, area for flicker, pmos works at the low fold level
xmb2 vcn F bt VDD sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xmb3 bm bm VSS VSS sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ mirror load, long for flicker, wide enough to leave the pair 0.15 v
xmb4 vcn bm VSS VSS sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* bias filters, the mirror ratios would carry the reference noise into the fold node
xfn1 IBC VDD fn1 VSS sg13_lv_nmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ three in triode, about 9 mohm
xfn2 fn1 VDD fn2 VSS sg13_lv_nmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfn3 fn2 VDD vnb VSS sg13_lv_nmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcfn vnb VSS cap_cmim w=163.3u l=163.3u $ 40 pf, the filter's own noise in band falls with its capacitance
xfp1 vpb VSS fp1 VDD sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ three in triode, about 30 mohm
xfp2 fp1 VSS fp2 VDD sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfp3 fp2 VSS vpbf VDD sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcfp vpbf VDD cap_cmim w=73u l=73u $ 8 pf
xff1 vfraw VDD ff1 VSS sg13_lv_nmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ three in triode, about 9 mohm
xff2 ff1 VDD ff2 VSS sg13_lv_nmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xff3 ff2 VDD vfref VSS sg13_lv_nmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcff vfref VSS cap_cmim w=89.4u l=89.4u $ 12 pf

* feedback
xcf FB OUTP cap_cmim w=12.9u l=12.9u $ 250 ff
xmf FB vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long reset device, saturates at isat

* reset gate replica
xmr vgf vgf VREF1 VDD sg13_lv_pmos w=30u l=10u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ 100 reset widths, isat near 0.9 na
xmnr vgf IBC VSS VSS sg13_lv_nmos w=0.3u l=34u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ replica current, 100 times isat
xcgf vgf VSS cap_cmim w=10.3u l=10.3u $ filters the reset gate

* pole-zero copies, one instance each for mismatch
xpz1 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz2 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz3 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz4 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz5 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz6 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz7 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz8 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz9 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz10 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz11 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz12 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz13 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz14 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz15 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz16 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz17 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz18 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz19 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz20 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz21 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz22 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz23 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz24 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz25 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz26 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz27 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz28 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz29 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz30 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz31 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz32 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fixed part of csig, 42 units of 0.16 pf
xcs1 X OUTP cap_cmim w=10.3u l=10.3u
xcs2 X OUTP cap_cmim w=10.3u l=10.3u
xcs3 X OUTP cap_cmim w=10.3u l=10.3u
xcs4 X OUTP cap_cmim w=10.3u l=10.3u
xcs5 X OUTP cap_cmim w=10.3u l=10.3u
xcs6 X OUTP cap_cmim w=10.3u l=10.3u
xcs7 X OUTP cap_cmim w=10.3u l=10.3u
xcs8 X OUTP cap_cmim w=10.3u l=10.3u
xcs9 X OUTP cap_cmim w=10.3u l=10.3u
xcs10 X OUTP cap_cmim w=10.3u l=10.3u
xcs11 X OUTP cap_cmim w=10.3u l=10.3u
xcs12 X OUTP cap_cmim w=10.3u l=10.3u
xcs13 X OUTP cap_cmim w=10.3u l=10.3u
xcs14 X OUTP cap_cmim w=10.3u l=10.3u
xcs15 X OUTP cap_cmim w=10.3u l=10.3u
xcs16 X OUTP cap_cmim w=10.3u l=10.3u
xcs17 X OUTP cap_cmim w=10.3u l=10.3u
xcs18 X OUTP cap_cmim w=10.3u l=10.3u
xcs19 X OUTP cap_cmim w=10.3u l=10.3u
xcs20 X OUTP cap_cmim w=10.3u l=10.3u
xcs21 X OUTP cap_cmim w=10.3u l=10.3u
xcs22 X OUTP cap_cmim w=10.3u l=10.3u
xcs23 X OUTP cap_cmim w=10.3u l=10.3u
xcs24 X OUTP cap_cmim w=10.3u l=10.3u
xcs25 X OUTP cap_cmim w=10.3u l=10.3u
xcs26 X OUTP cap_cmim w=10.3u l=10.3u
xcs27 X OUTP cap_cmim w=10.3u l=10.3u
xcs28 X OUTP cap_cmim w=10.3u l=10.3u
xcs29 X OUTP cap_cmim w=10.3u l=10.3u
xcs30 X OUTP cap_cmim w=10.3u l=10.3u
xcs31 X OUTP cap_cmim w=10.3u l=10.3u
xcs32 X OUTP cap_cmim w=10.3u l=10.3u
xcs33 X OUTP cap_cmim w=10.3u l=10.3u
xcs34 X OUTP cap_cmim w=10.3u l=10.3u
xcs35 X OUTP cap_cmim w=10.3u l=10.3u
xcs36 X OUTP cap_cmim w=10.3u l=10.3u
xcs37 X OUTP cap_cmim w=10.3u l=10.3u
xcs38 X OUTP cap_cmim w=10.3u l=10.3u
xcs39 X OUTP cap_cmim w=10.3u l=10.3u
xcs40 X OUTP cap_cmim w=10.3u l=10.3u
xcs41 X OUTP cap_cmim w=10.3u l=10.3u
xcs42 X OUTP cap_cmim w=10.3u l=10.3u

.ends csa
