* charge-sensitive preamplifier with continuous reset and pole-zero network

.subckt csa IN FB OUTP X VREF1 IBC VDD VSS

* input device, two mirrored halves
xm1a F IN VDD VDD sg13_lv_pmos w=180u l=0.5u ng=9 as=37.2p ad=37.2p ps=203.7u pd=203.7u $ 100 ua at the density of the VREF1 replica, 180 um2 of gate in both halves, near capacitive match at 5 pf with less gate current
xm1b F IN VDD VDD sg13_lv_pmos w=180u l=0.5u ng=9 as=37.2p ad=37.2p ps=203.7u pd=203.7u $ second half of the input device

* folding sink and cascode
xmn1 F vnb VSS VSS sg13_lv_nmos w=336u l=2u ng=28 as=67.44p ad=63.84p ps=371.2u pd=346.6u $ 215 ua, low vdsat leaves the cascode room at full scale on 1.08 v
xmc1 Y vcn F VSS sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ the folding branch's 12 ua at the former density, a low vgs under the boost pair and a low vdsat

* cascoded load
xmp3 pl vpbf VDD VDD sg13_lv_pmos w=90u l=1u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u $ 12 ua against the load's own noise, at half the first load density for a low vdsat, the fast hot corner leaves the load stack 0.37 v
xmp4 Y vcp pl VDD sg13_lv_pmos w=240u l=1.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ xmp3's current at the former density, wide for a low vdsat in the 0.37 v of the fast hot corner, long so that its vsg tracks xmpcb's over the corners

* bias from the 10 ua pin current
xmnb IBC IBC VSS VSS sg13_lv_nmos w=18u l=2u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ diode at the sink density
xmn2 vpb IBC VSS VSS sg13_lv_nmos w=18u l=4u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ 7 ua, long against the high vds of the fast hot corner
xmn3 vcp IBC VSS VSS sg13_lv_nmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ 5 ua
xmpb vpb vpb VDD VDD sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ load density, low for xmp3's vdsat
xmpcb vcp vcp VDD VDD sg13_lv_pmos w=10.5u l=3.1u ng=1 as=3.57p ad=3.57p ps=21.68u pd=21.68u $ vsg above the cascode's by the load's vds, evens xmp3 at ss_cold against xmp4 at ff_hot

* fold reference, 6 of 17 units of VREF1
xrf1 VREF1 fr1 VSS rhigh w=0.5u l=20u b=0 $ 17 equal units, 0.353 of VREF1 puts the fold node inside its window at every corner
xrf2 fr1 fr2 VSS rhigh w=0.5u l=20u b=0
xrf3 fr2 fr3 VSS rhigh w=0.5u l=20u b=0
xrf4 fr3 fr4 VSS rhigh w=0.5u l=20u b=0
xrf5 fr4 fr5 VSS rhigh w=0.5u l=20u b=0
xrf6 fr5 fr6 VSS rhigh w=0.5u l=20u b=0
xrf7 fr6 fr7 VSS rhigh w=0.5u l=20u b=0
xrf8 fr7 fr8 VSS rhigh w=0.5u l=20u b=0
xrf9 fr8 fr9 VSS rhigh w=0.5u l=20u b=0
xrf10 fr9 fr10 VSS rhigh w=0.5u l=20u b=0
xrf11 fr10 vfraw VSS rhigh w=0.5u l=20u b=0
xrf12 vfraw fr12 VSS rhigh w=0.5u l=20u b=0
xrf13 fr12 fr13 VSS rhigh w=0.5u l=20u b=0
xrf14 fr13 fr14 VSS rhigh w=0.5u l=20u b=0
xrf15 fr14 fr15 VSS rhigh w=0.5u l=20u b=0
xrf16 fr15 fr16 VSS rhigh w=0.5u l=20u b=0
xrf17 fr16 VSS VSS rhigh w=0.5u l=20u b=0

* gate bias of the triode filters
xmpg vgn vpb VDD VDD sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 1.5 ua
xmg1 vgn vgn gs VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the filters' overdrive, far below vdd so that their gate leakage stays small
xmg2 gs gs VSS VSS sg13_lv_nmos w=1.8u l=2u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ sink density, gs sits at the sink gate

* cascode gain boost, holds the fold node at vfref
xmbt bt vpb VDD VDD sg13_lv_pmos w=480u l=1u ng=48 as=94.2p ad=91.2p ps=518.84u pd=498.24u $ 60 ua tail
xmb1 bm vfref bt VDD sg13_lv_pmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ narrow so its vsg clears the cascode's vgs, long for flicker
xmb2 vcn F bt VDD sg13_lv_pmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xmb3 bm bm VSS VSS sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ mirror load, long for flicker
xmb4 vcn bm VSS VSS sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* bias filters, the mirror ratios would carry the reference noise into the fold node
xfn1 IBC vgn fn1 VSS sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ near threshold, about 9 mohm in two
xfn2 fn1 vgn vnb VSS sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcfn vnb VSS cap_cmim w=182.6u l=182.6u $ 50 pf, the filter's own noise in band falls with its capacitance
* start-up bypasses of the two slow filters, off once the fold node and the load's drain settle
* xst must charge the sink's gate before IN reaches its level, because the buffered loop charges IN
* within about 40 us, and a weak sink then leaves IN high, to be returned at Isat through 10 pF.
* At rest it sits just below threshold at the fast hot corner, where it adds to the filter's noise.
xst IBC F vnb VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ gate on F, which sits at vdd until the sink conducts, 2.8 e at ff_hot
xsp vpbf pl vpb VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, a small current is enough for 16 pf
xfp1 vpb VSS fp1 VDD sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ three in triode, about 30 mohm
xfp2 fp1 VSS fp2 VDD sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfp3 fp2 VSS vpbf VDD sg13_lv_pmos w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcfp vpbf VDD cap_cmim w=73u l=73u $ 8 pf
xff1 vfraw vgn ff1 VSS sg13_lv_nmos w=0.15u l=25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ near threshold, about 5 mohm in two
xff2 ff1 vgn vfref VSS sg13_lv_nmos w=0.15u l=25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcff vfref VSS cap_cmim w=89.4u l=89.4u $ 12 pf

* feedback
xcf FB OUTP cap_cmim w=12.9u l=12.9u $ 250 ff
xmf FB vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reset, l 5 with its copies so that the replica leaves xmnr room at ss_cold

* reset gate replica, its source follows IN
xmr vgf vgf VRS VDD sg13_lv_pmos w=30u l=5u ng=100 as=5.79p ad=5.7p ps=69.2u pd=68u $ 100 reset devices as fingers of the reset's own width
xmnr vgf vrn VSS VSS sg13_lv_nmos w=0.4u l=16u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 100 times isat, long so that isat holds as vgf moves with the supply
xmrs VRS vrp VDD VDD sg13_lv_pmos w=0.4u l=4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ the same current into VRS, ota0 carries only the error
xmrd vrn vrn VSS VSS sg13_lv_nmos w=4u l=16u ng=10 as=0.88p ad=0.76p ps=9.2u pd=7.8u $ weak inversion so xmnr saturates at the low vgf of ss_cold
xmrp vrn vpb VDD VDD sg13_lv_pmos w=13.2u l=4u ng=2 as=4.488p ad=2.508p ps=27.76u pd=13.96u $ sets isat, 1.8 times the dc current at IN at ff, 85 c, 1.08 v, trimmed for the l 4 to l 1 mirror at the load density
xmrq vrp vrp VDD VDD sg13_lv_pmos w=4u l=4u ng=10 as=0.88p ad=0.76p ps=9.2u pd=7.8u $ fingers of xmrs's width
xmrm vrp vrn VSS VSS sg13_lv_nmos w=3.6u l=16u ng=9 as=0.744p ad=0.744p ps=7.72u pd=7.72u $ a tenth narrower against its higher vds
xcgf vgf VSS cap_cmim w=10.3u l=10.3u $ filters the reset gate

* ota0, follower from IN to VRS
xa1 da IN ta VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate, its tunnelling noise lands on IN
xa2 VRS VRS ta VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa3 da da VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ wide for a low vsg
xa4 VRS da VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ low vsg keeps the pair in saturation with IN high at 1.32 v
xat ta IBC VSS VSS sg13_lv_nmos w=7.2u l=2u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u $ 4 ua tail
xcrs VRS VSS cap_cmim w=25.8u l=25.8u $ 1 pf

* clamp of VRS near VREF1, so that a high IN after start-up finds the reset with overdrive
* each clamp device sits in its own well on its source, so that vcl leaves xclk in saturation at ss_cold
xcl VSS vcl VRS VRS sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ sinks the surplus of ota0 once VRS passes VREF1 by about 40 mv
xcld vcl vcl VREF1 VREF1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xclk vcl vrn VSS VSS sg13_lv_nmos w=3.2u l=16u ng=8 as=0.728p ad=0.608p ps=7.64u pd=6.24u $ 1 ua
xclp VRS vrp VDD VDD sg13_lv_pmos w=3.2u l=4u ng=8 as=0.728p ad=0.608p ps=7.64u pd=6.24u $ 1 ua, returns the clamp's current at rest

* pole-zero copies, one instance each for mismatch
xpz1 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz2 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz3 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz4 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz5 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz6 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz7 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz8 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz9 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz10 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz11 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz12 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz13 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz14 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz15 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz16 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz17 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz18 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz19 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz20 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz21 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz22 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz23 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz24 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz25 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz26 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz27 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz28 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz29 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz30 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz31 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpz32 X vgf OUTP VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fixed part of csig, 40 units of 0.16 pf, two fewer than before the buffer removed the preamplifier's in-band loss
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

* dominant pole at Y, with a zero near the buffer's own pole
xcc ycomp VSS cap_cmim w=34u l=34u $ 1.8 pf with the buffer's input, loop gain near 12 at 325 khz with 10 pf
xrz Y ycomp VSS rppd w=1u l=7.5u b=0 $ 2 kohm, zero near 40 mhz recovers the phase that the buffer takes at the 1 pf crossover

* unity-gain buffer from Y to OUTP, a pmos pair alone, because an nmos pair's tail has no room at ss_cold through 50 fc
xqn buffer_bias IBC VSS VSS sg13_lv_nmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ 6.5 ua
xqd buffer_bias buffer_bias VDD VDD sg13_lv_pmos w=220u l=1u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u $ 0.03 ua/um, low vdsat for the tail
xqt buffer_tail buffer_bias VDD VDD sg13_lv_pmos w=3000u l=1u ng=300 as=573p ad=570p ps=3135u pd=3114u $ 90 ua, leaves its 50 mv above the pair's vsg with OUTP at rest at every corner
xqa buffer_mirror Y buffer_tail buffer_tail sg13_lv_pmos w=1800u l=0.5u ng=180 as=345p ad=342p ps=1889u pd=1868u $ 0.025 ua/um in 10 um fingers, vsg low enough for the tail at ss_cold and high enough at ff_hot for its diode partner, well on the tail
xqb OUTP OUTP buffer_tail buffer_tail sg13_lv_pmos w=1800u l=0.5u ng=180 as=345p ad=342p ps=1889u pd=1868u $ matched to xqa
xqm buffer_mirror buffer_mirror VSS VSS sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u $ moderate inversion for the mirror pole
xqo OUTP buffer_mirror VSS VSS sg13_lv_nmos w=26u l=1u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u $ 0.72 of xqm against the mirror's vds offset, puts Y 2 to 10 mv under OUTP, which gives xmp4 its room at ff_hot

.ends csa
