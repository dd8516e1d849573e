v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* bank2.sch                   Two capacitor banks of the second resonator
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Bank A transfers in P2A and samples R1's output and the DAC level in the P1 before it (P1B), bank B the other way round.} -600 -480 0 0 0.3 0.3 {}
T {Cs2 samples y1 and Cd2 samples VREFP or VREFN by the decided bit, so Cs2/Cd2 = Cf1/Cs1 = 2.5 and Cd2/Cf2 = k2 = 0.2.} -600 -430 0 0 0.3 0.3 {}
T {k2 is 0.2, not 0.25: the comparator takes only the sign of y2, and the smaller swing keeps y2 0.3 V from VDD at slow_hot.} -600 -380 0 0 0.3 0.3 {}
T {The feedback capacitors exchange places each time the bank is used: S lines connect them straight, X lines exchanged.} -600 -330 0 0 0.3 0.3 {}
T {The y1 path settles with a time constant of at most 0.6 ns at mid-rail, so R1 sees a fast load.} -600 -280 0 0 0.3 0.3 {}
T {Port order is the order of the pins below.} -600 -230 0 0 0.3 0.3 {}
C {iopin.sym} -600 -60 0 0 {name=p1 lab=INP}
C {iopin.sym} -600 -40 0 0 {name=p2 lab=INN}
C {iopin.sym} -600 -20 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -600 0 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -600 20 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -600 40 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -600 60 0 0 {name=p7 lab=VREFP}
C {iopin.sym} -600 80 0 0 {name=p8 lab=VREFN}
C {iopin.sym} -600 100 0 0 {name=p9 lab=VCM}
C {iopin.sym} -600 120 0 0 {name=p10 lab=VCMI}
C {iopin.sym} -600 140 0 0 {name=p11 lab=P1A}
C {iopin.sym} -600 160 0 0 {name=p12 lab=P1A_B}
C {iopin.sym} -600 180 0 0 {name=p13 lab=P1B}
C {iopin.sym} -600 200 0 0 {name=p14 lab=P1B_B}
C {iopin.sym} -600 220 0 0 {name=p15 lab=P2A}
C {iopin.sym} -600 240 0 0 {name=p16 lab=P2A_B}
C {iopin.sym} -600 260 0 0 {name=p17 lab=P2B}
C {iopin.sym} -600 280 0 0 {name=p18 lab=P2B_B}
C {iopin.sym} -600 300 0 0 {name=p19 lab=P1EA}
C {iopin.sym} -600 320 0 0 {name=p20 lab=P1EB}
C {iopin.sym} -600 340 0 0 {name=p21 lab=P2EA}
C {iopin.sym} -600 360 0 0 {name=p22 lab=P2EB}
C {iopin.sym} -600 380 0 0 {name=p23 lab=DPA}
C {iopin.sym} -600 400 0 0 {name=p24 lab=DPA_B}
C {iopin.sym} -600 420 0 0 {name=p25 lab=DNA}
C {iopin.sym} -600 440 0 0 {name=p26 lab=DNA_B}
C {iopin.sym} -600 460 0 0 {name=p27 lab=DPB}
C {iopin.sym} -600 480 0 0 {name=p28 lab=DPB_B}
C {iopin.sym} -600 500 0 0 {name=p29 lab=DNB}
C {iopin.sym} -600 520 0 0 {name=p30 lab=DNB_B}
C {iopin.sym} -600 540 0 0 {name=p31 lab=WSA}
C {iopin.sym} -600 560 0 0 {name=p32 lab=WSA_B}
C {iopin.sym} -600 580 0 0 {name=p33 lab=WSB}
C {iopin.sym} -600 600 0 0 {name=p34 lab=WSB_B}
C {iopin.sym} -600 620 0 0 {name=p35 lab=WXA}
C {iopin.sym} -600 640 0 0 {name=p36 lab=WXA_B}
C {iopin.sym} -600 660 0 0 {name=p37 lab=WXB}
C {iopin.sym} -600 680 0 0 {name=p38 lab=WXB_B}
C {iopin.sym} -700 540 0 0 {name=p41 lab=WSA_D}
C {iopin.sym} -700 560 0 0 {name=p42 lab=WSB_D}
C {iopin.sym} -700 580 0 0 {name=p43 lab=WXA_D}
C {iopin.sym} -700 600 0 0 {name=p44 lab=WXB_D}
C {iopin.sym} -600 700 0 0 {name=p39 lab=VDD}
C {iopin.sym} -600 720 0 0 {name=p40 lab=VSS}
T {wiring} 200 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=Cwsp model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=SUMP}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=VSS}
T {estimate, summing node runs past both banks} 350 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 130 0 0 {name=Cwsn model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 200 100 0 0 {name=l3 lab=SUMN}
C {lab_pin.sym} 200 160 0 0 {name=l4 lab=VSS}
T {estimate, matched to SUMP} 350 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 260 0 0 {name=Cwop model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 200 290 0 0 {name=l6 lab=VSS}
T {estimate, output to both banks and the comparator} 350 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 390 0 0 {name=Cwon model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 360 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 200 420 0 0 {name=l8 lab=VSS}
T {estimate, matched to OUTP} 350 370 0 0 0.25 0.25 {}
T {bank A capacitors} 1200 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cs2pa model=cap_cmim w=14.29u l=14.29u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=csp_ta}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=csp_ba}
T {Cs2 0.309 pF, 1.2 % under Cd2 Cf1/Cs1, because bank1's drawn plates add about 2 % to its k1} 1350 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 130 0 0 {name=Cs2na model=cap_cmim w=14.29u l=14.29u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 100 0 0 {name=l11 lab=csn_ta}
C {lab_pin.sym} 1200 160 0 0 {name=l12 lab=csn_ba}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=Cd2pa model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l13 lab=cdp_ta}
C {lab_pin.sym} 1200 290 0 0 {name=l14 lab=cdp_ba}
T {Cd2 0.125 pF, k2 = Cd2/Cf2 = 0.2} 1350 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 390 0 0 {name=Cd2na model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 360 0 0 {name=l15 lab=cdn_ta}
C {lab_pin.sym} 1200 420 0 0 {name=l16 lab=cdn_ba}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=Cf2xa model=cap_cmim w=20.35u l=20.35u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l17 lab=cfx_oa}
C {lab_pin.sym} 1200 550 0 0 {name=l18 lab=cfx_sa}
T {Cf2 0.625 pF} 1350 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 650 0 0 {name=Cf2ya model=cap_cmim w=20.35u l=20.35u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 620 0 0 {name=l19 lab=cfy_oa}
C {lab_pin.sym} 1200 680 0 0 {name=l20 lab=cfy_sa}
T {bank A, P side} 2200 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=Mspta l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 lab=csp_ta}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=P2EA}
C {lab_pin.sym} 2220 30 0 1 {name=l23 lab=SUMP}
C {lab_pin.sym} 2220 0 0 1 {name=l24 lab=VSS}
T {Cs2 top to the summing node} 2350 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 130 0 0 {name=Mspva l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 100 0 1 {name=l25 lab=csp_ta}
C {lab_pin.sym} 2180 130 0 0 {name=l26 lab=P1EB}
C {lab_pin.sym} 2220 160 0 1 {name=l27 lab=VCMI}
C {lab_pin.sym} 2220 130 0 1 {name=l28 lab=VSS}
T {top to VCMI, opens first, 220 ohm} 2350 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 260 0 0 {name=Mspian l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l29 lab=csp_ba}
C {lab_pin.sym} 2180 260 0 0 {name=l30 lab=P1B}
C {lab_pin.sym} 2220 290 0 1 {name=l31 lab=INP}
C {lab_pin.sym} 2220 260 0 1 {name=l32 lab=VSS}
T {y1, 0.9 kohm at 0.6 V and slow_cold} 2350 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 390 0 0 {name=Mspiap l=0.3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 360 0 1 {name=l33 lab=csp_ba}
C {lab_pin.sym} 2180 390 0 0 {name=l34 lab=P1B_B}
C {lab_pin.sym} 2220 420 0 1 {name=l35 lab=INP}
C {lab_pin.sym} 2220 390 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 520 0 0 {name=Mspcan l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 490 0 1 {name=l37 lab=csp_ba}
C {lab_pin.sym} 2180 520 0 0 {name=l38 lab=P2A}
C {lab_pin.sym} 2220 550 0 1 {name=l39 lab=VCM}
C {lab_pin.sym} 2220 520 0 1 {name=l40 lab=VSS}
T {bottom to VCM in transfer} 2350 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 650 0 0 {name=Mspcap l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 620 0 1 {name=l41 lab=csp_ba}
C {lab_pin.sym} 2180 650 0 0 {name=l42 lab=P2A_B}
C {lab_pin.sym} 2220 680 0 1 {name=l43 lab=VCM}
C {lab_pin.sym} 2220 650 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 780 0 0 {name=Mdpta l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 750 0 1 {name=l45 lab=cdp_ta}
C {lab_pin.sym} 2180 780 0 0 {name=l46 lab=P2EA}
C {lab_pin.sym} 2220 810 0 1 {name=l47 lab=SUMN}
C {lab_pin.sym} 2220 780 0 1 {name=l48 lab=VSS}
T {Cd2 top to the other summing node} 2350 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 910 0 0 {name=Mdpva l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 880 0 1 {name=l49 lab=cdp_ta}
C {lab_pin.sym} 2180 910 0 0 {name=l50 lab=P1EB}
C {lab_pin.sym} 2220 940 0 1 {name=l51 lab=VCMI}
C {lab_pin.sym} 2220 910 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1040 0 0 {name=Mdpran l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1010 0 1 {name=l53 lab=cdp_ba}
C {lab_pin.sym} 2180 1040 0 0 {name=l54 lab=DPB}
C {lab_pin.sym} 2220 1070 0 1 {name=l55 lab=VREFP}
C {lab_pin.sym} 2220 1040 0 1 {name=l56 lab=VSS}
T {VREFP by the decided bit} 2350 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1170 0 0 {name=Mdprap l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1140 0 1 {name=l57 lab=cdp_ba}
C {lab_pin.sym} 2180 1170 0 0 {name=l58 lab=DPB_B}
C {lab_pin.sym} 2220 1200 0 1 {name=l59 lab=VREFP}
C {lab_pin.sym} 2220 1170 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1300 0 0 {name=Mdpma l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 1 {name=l61 lab=cdp_ba}
C {lab_pin.sym} 2180 1300 0 0 {name=l62 lab=DNB}
C {lab_pin.sym} 2220 1330 0 1 {name=l63 lab=VREFN}
C {lab_pin.sym} 2220 1300 0 1 {name=l64 lab=VSS}
T {VREFN} 2350 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1430 0 0 {name=Mdpcan l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1400 0 1 {name=l65 lab=cdp_ba}
C {lab_pin.sym} 2180 1430 0 0 {name=l66 lab=P2A}
C {lab_pin.sym} 2220 1460 0 1 {name=l67 lab=VCM}
C {lab_pin.sym} 2220 1430 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1560 0 0 {name=Mdpcap l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1530 0 1 {name=l69 lab=cdp_ba}
C {lab_pin.sym} 2180 1560 0 0 {name=l70 lab=P2A_B}
C {lab_pin.sym} 2220 1590 0 1 {name=l71 lab=VCM}
C {lab_pin.sym} 2220 1560 0 1 {name=l72 lab=VDD}
T {bank A, N side} 3200 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=Msnta l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l73 lab=csn_ta}
C {lab_pin.sym} 3180 0 0 0 {name=l74 lab=P2EA}
C {lab_pin.sym} 3220 30 0 1 {name=l75 lab=SUMN}
C {lab_pin.sym} 3220 0 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 130 0 0 {name=Msnva l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 100 0 1 {name=l77 lab=csn_ta}
C {lab_pin.sym} 3180 130 0 0 {name=l78 lab=P1EB}
C {lab_pin.sym} 3220 160 0 1 {name=l79 lab=VCMI}
C {lab_pin.sym} 3220 130 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 260 0 0 {name=Msnian l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 1 {name=l81 lab=csn_ba}
C {lab_pin.sym} 3180 260 0 0 {name=l82 lab=P1B}
C {lab_pin.sym} 3220 290 0 1 {name=l83 lab=INN}
C {lab_pin.sym} 3220 260 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 390 0 0 {name=Msniap l=0.3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 360 0 1 {name=l85 lab=csn_ba}
C {lab_pin.sym} 3180 390 0 0 {name=l86 lab=P1B_B}
C {lab_pin.sym} 3220 420 0 1 {name=l87 lab=INN}
C {lab_pin.sym} 3220 390 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 520 0 0 {name=Msncan l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 490 0 1 {name=l89 lab=csn_ba}
C {lab_pin.sym} 3180 520 0 0 {name=l90 lab=P2A}
C {lab_pin.sym} 3220 550 0 1 {name=l91 lab=VCM}
C {lab_pin.sym} 3220 520 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 650 0 0 {name=Msncap l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 620 0 1 {name=l93 lab=csn_ba}
C {lab_pin.sym} 3180 650 0 0 {name=l94 lab=P2A_B}
C {lab_pin.sym} 3220 680 0 1 {name=l95 lab=VCM}
C {lab_pin.sym} 3220 650 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 780 0 0 {name=Mdnta l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 750 0 1 {name=l97 lab=cdn_ta}
C {lab_pin.sym} 3180 780 0 0 {name=l98 lab=P2EA}
C {lab_pin.sym} 3220 810 0 1 {name=l99 lab=SUMP}
C {lab_pin.sym} 3220 780 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 910 0 0 {name=Mdnva l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 880 0 1 {name=l101 lab=cdn_ta}
C {lab_pin.sym} 3180 910 0 0 {name=l102 lab=P1EB}
C {lab_pin.sym} 3220 940 0 1 {name=l103 lab=VCMI}
C {lab_pin.sym} 3220 910 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1040 0 0 {name=Mdnran l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1010 0 1 {name=l105 lab=cdn_ba}
C {lab_pin.sym} 3180 1040 0 0 {name=l106 lab=DNB}
C {lab_pin.sym} 3220 1070 0 1 {name=l107 lab=VREFP}
C {lab_pin.sym} 3220 1040 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1170 0 0 {name=Mdnrap l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1140 0 1 {name=l109 lab=cdn_ba}
C {lab_pin.sym} 3180 1170 0 0 {name=l110 lab=DNB_B}
C {lab_pin.sym} 3220 1200 0 1 {name=l111 lab=VREFP}
C {lab_pin.sym} 3220 1170 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1300 0 0 {name=Mdnma l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1270 0 1 {name=l113 lab=cdn_ba}
C {lab_pin.sym} 3180 1300 0 0 {name=l114 lab=DPB}
C {lab_pin.sym} 3220 1330 0 1 {name=l115 lab=VREFN}
C {lab_pin.sym} 3220 1300 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1430 0 0 {name=Mdncan l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1400 0 1 {name=l117 lab=cdn_ba}
C {lab_pin.sym} 3180 1430 0 0 {name=l118 lab=P2A}
C {lab_pin.sym} 3220 1460 0 1 {name=l119 lab=VCM}
C {lab_pin.sym} 3220 1430 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1560 0 0 {name=Mdncap l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1530 0 1 {name=l121 lab=cdn_ba}
C {lab_pin.sym} 3180 1560 0 0 {name=l122 lab=P2A_B}
C {lab_pin.sym} 3220 1590 0 1 {name=l123 lab=VCM}
C {lab_pin.sym} 3220 1560 0 1 {name=l124 lab=VDD}
T {bank A feedback capacitor exchange} 4200 -90 0 0 0.4 0.4 {}
T {output-side NMOS on the _D lines, an inverter later, so the summing side opens first} 4200 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=Mxo0an l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l125 lab=cfx_oa}
C {lab_pin.sym} 4180 0 0 0 {name=l126 lab=WSA_D}
C {lab_pin.sym} 4220 30 0 1 {name=l127 lab=OUTP}
C {lab_pin.sym} 4220 0 0 1 {name=l128 lab=VSS}
T {straight} 4350 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 130 0 0 {name=Mxo0ap l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 100 0 1 {name=l129 lab=cfx_oa}
C {lab_pin.sym} 4180 130 0 0 {name=l130 lab=WSA_B}
C {lab_pin.sym} 4220 160 0 1 {name=l131 lab=OUTP}
C {lab_pin.sym} 4220 130 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 260 0 0 {name=Mxs0a l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 230 0 1 {name=l133 lab=cfx_sa}
C {lab_pin.sym} 4180 260 0 0 {name=l134 lab=WSA}
C {lab_pin.sym} 4220 290 0 1 {name=l135 lab=SUMN}
C {lab_pin.sym} 4220 260 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 390 0 0 {name=Mxo1an l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 360 0 1 {name=l137 lab=cfx_oa}
C {lab_pin.sym} 4180 390 0 0 {name=l138 lab=WXA_D}
C {lab_pin.sym} 4220 420 0 1 {name=l139 lab=OUTN}
C {lab_pin.sym} 4220 390 0 1 {name=l140 lab=VSS}
T {exchanged} 4350 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 520 0 0 {name=Mxo1ap l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 490 0 1 {name=l141 lab=cfx_oa}
C {lab_pin.sym} 4180 520 0 0 {name=l142 lab=WXA_B}
C {lab_pin.sym} 4220 550 0 1 {name=l143 lab=OUTN}
C {lab_pin.sym} 4220 520 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 650 0 0 {name=Mxs1a l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 620 0 1 {name=l145 lab=cfx_sa}
C {lab_pin.sym} 4180 650 0 0 {name=l146 lab=WXA}
C {lab_pin.sym} 4220 680 0 1 {name=l147 lab=SUMP}
C {lab_pin.sym} 4220 650 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 780 0 0 {name=Myo0an l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 750 0 1 {name=l149 lab=cfy_oa}
C {lab_pin.sym} 4180 780 0 0 {name=l150 lab=WSA_D}
C {lab_pin.sym} 4220 810 0 1 {name=l151 lab=OUTN}
C {lab_pin.sym} 4220 780 0 1 {name=l152 lab=VSS}
T {straight} 4350 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 910 0 0 {name=Myo0ap l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 880 0 1 {name=l153 lab=cfy_oa}
C {lab_pin.sym} 4180 910 0 0 {name=l154 lab=WSA_B}
C {lab_pin.sym} 4220 940 0 1 {name=l155 lab=OUTN}
C {lab_pin.sym} 4220 910 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1040 0 0 {name=Mys0a l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1010 0 1 {name=l157 lab=cfy_sa}
C {lab_pin.sym} 4180 1040 0 0 {name=l158 lab=WSA}
C {lab_pin.sym} 4220 1070 0 1 {name=l159 lab=SUMP}
C {lab_pin.sym} 4220 1040 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1170 0 0 {name=Myo1an l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1140 0 1 {name=l161 lab=cfy_oa}
C {lab_pin.sym} 4180 1170 0 0 {name=l162 lab=WXA_D}
C {lab_pin.sym} 4220 1200 0 1 {name=l163 lab=OUTP}
C {lab_pin.sym} 4220 1170 0 1 {name=l164 lab=VSS}
T {exchanged} 4350 1150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1300 0 0 {name=Myo1ap l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1270 0 1 {name=l165 lab=cfy_oa}
C {lab_pin.sym} 4180 1300 0 0 {name=l166 lab=WXA_B}
C {lab_pin.sym} 4220 1330 0 1 {name=l167 lab=OUTP}
C {lab_pin.sym} 4220 1300 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1430 0 0 {name=Mys1a l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1400 0 1 {name=l169 lab=cfy_sa}
C {lab_pin.sym} 4180 1430 0 0 {name=l170 lab=WXA}
C {lab_pin.sym} 4220 1460 0 1 {name=l171 lab=SUMN}
C {lab_pin.sym} 4220 1430 0 1 {name=l172 lab=VSS}
T {bank B capacitors} 5200 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 5200 0 0 0 {name=Cs2pb model=cap_cmim w=14.29u l=14.29u m=1 spiceprefix=X}
C {lab_pin.sym} 5200 -30 0 0 {name=l173 lab=csp_tb}
C {lab_pin.sym} 5200 30 0 0 {name=l174 lab=csp_bb}
T {Cs2 0.309 pF, 1.2 % under Cd2 Cf1/Cs1, because bank1's drawn plates add about 2 % to its k1} 5350 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5200 130 0 0 {name=Cs2nb model=cap_cmim w=14.29u l=14.29u m=1 spiceprefix=X}
C {lab_pin.sym} 5200 100 0 0 {name=l175 lab=csn_tb}
C {lab_pin.sym} 5200 160 0 0 {name=l176 lab=csn_bb}
C {sg13g2_pr/cap_cmim.sym} 5200 260 0 0 {name=Cd2pb model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 5200 230 0 0 {name=l177 lab=cdp_tb}
C {lab_pin.sym} 5200 290 0 0 {name=l178 lab=cdp_bb}
T {Cd2 0.125 pF, k2 = Cd2/Cf2 = 0.2} 5350 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5200 390 0 0 {name=Cd2nb model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 5200 360 0 0 {name=l179 lab=cdn_tb}
C {lab_pin.sym} 5200 420 0 0 {name=l180 lab=cdn_bb}
C {sg13g2_pr/cap_cmim.sym} 5200 520 0 0 {name=Cf2xb model=cap_cmim w=20.35u l=20.35u m=1 spiceprefix=X}
C {lab_pin.sym} 5200 490 0 0 {name=l181 lab=cfx_ob}
C {lab_pin.sym} 5200 550 0 0 {name=l182 lab=cfx_sb}
T {Cf2 0.625 pF} 5350 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5200 650 0 0 {name=Cf2yb model=cap_cmim w=20.35u l=20.35u m=1 spiceprefix=X}
C {lab_pin.sym} 5200 620 0 0 {name=l183 lab=cfy_ob}
C {lab_pin.sym} 5200 680 0 0 {name=l184 lab=cfy_sb}
T {bank B, P side} 6200 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 0 0 0 {name=Msptb l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -30 0 1 {name=l185 lab=csp_tb}
C {lab_pin.sym} 6180 0 0 0 {name=l186 lab=P2EB}
C {lab_pin.sym} 6220 30 0 1 {name=l187 lab=SUMP}
C {lab_pin.sym} 6220 0 0 1 {name=l188 lab=VSS}
T {Cs2 top to the summing node} 6350 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 130 0 0 {name=Mspvb l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 100 0 1 {name=l189 lab=csp_tb}
C {lab_pin.sym} 6180 130 0 0 {name=l190 lab=P1EA}
C {lab_pin.sym} 6220 160 0 1 {name=l191 lab=VCMI}
C {lab_pin.sym} 6220 130 0 1 {name=l192 lab=VSS}
T {top to VCMI, opens first, 220 ohm} 6350 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 260 0 0 {name=Mspibn l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 230 0 1 {name=l193 lab=csp_bb}
C {lab_pin.sym} 6180 260 0 0 {name=l194 lab=P1A}
C {lab_pin.sym} 6220 290 0 1 {name=l195 lab=INP}
C {lab_pin.sym} 6220 260 0 1 {name=l196 lab=VSS}
T {y1, 0.9 kohm at 0.6 V and slow_cold} 6350 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 390 0 0 {name=Mspibp l=0.3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 360 0 1 {name=l197 lab=csp_bb}
C {lab_pin.sym} 6180 390 0 0 {name=l198 lab=P1A_B}
C {lab_pin.sym} 6220 420 0 1 {name=l199 lab=INP}
C {lab_pin.sym} 6220 390 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 520 0 0 {name=Mspcbn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 490 0 1 {name=l201 lab=csp_bb}
C {lab_pin.sym} 6180 520 0 0 {name=l202 lab=P2B}
C {lab_pin.sym} 6220 550 0 1 {name=l203 lab=VCM}
C {lab_pin.sym} 6220 520 0 1 {name=l204 lab=VSS}
T {bottom to VCM in transfer} 6350 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 650 0 0 {name=Mspcbp l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 620 0 1 {name=l205 lab=csp_bb}
C {lab_pin.sym} 6180 650 0 0 {name=l206 lab=P2B_B}
C {lab_pin.sym} 6220 680 0 1 {name=l207 lab=VCM}
C {lab_pin.sym} 6220 650 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 780 0 0 {name=Mdptb l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 750 0 1 {name=l209 lab=cdp_tb}
C {lab_pin.sym} 6180 780 0 0 {name=l210 lab=P2EB}
C {lab_pin.sym} 6220 810 0 1 {name=l211 lab=SUMN}
C {lab_pin.sym} 6220 780 0 1 {name=l212 lab=VSS}
T {Cd2 top to the other summing node} 6350 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 910 0 0 {name=Mdpvb l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 880 0 1 {name=l213 lab=cdp_tb}
C {lab_pin.sym} 6180 910 0 0 {name=l214 lab=P1EA}
C {lab_pin.sym} 6220 940 0 1 {name=l215 lab=VCMI}
C {lab_pin.sym} 6220 910 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 1040 0 0 {name=Mdprbn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 1010 0 1 {name=l217 lab=cdp_bb}
C {lab_pin.sym} 6180 1040 0 0 {name=l218 lab=DPA}
C {lab_pin.sym} 6220 1070 0 1 {name=l219 lab=VREFP}
C {lab_pin.sym} 6220 1040 0 1 {name=l220 lab=VSS}
T {VREFP by the decided bit} 6350 1020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 1170 0 0 {name=Mdprbp l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 1140 0 1 {name=l221 lab=cdp_bb}
C {lab_pin.sym} 6180 1170 0 0 {name=l222 lab=DPA_B}
C {lab_pin.sym} 6220 1200 0 1 {name=l223 lab=VREFP}
C {lab_pin.sym} 6220 1170 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 1300 0 0 {name=Mdpmb l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 1270 0 1 {name=l225 lab=cdp_bb}
C {lab_pin.sym} 6180 1300 0 0 {name=l226 lab=DNA}
C {lab_pin.sym} 6220 1330 0 1 {name=l227 lab=VREFN}
C {lab_pin.sym} 6220 1300 0 1 {name=l228 lab=VSS}
T {VREFN} 6350 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 1430 0 0 {name=Mdpcbn l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 1400 0 1 {name=l229 lab=cdp_bb}
C {lab_pin.sym} 6180 1430 0 0 {name=l230 lab=P2B}
C {lab_pin.sym} 6220 1460 0 1 {name=l231 lab=VCM}
C {lab_pin.sym} 6220 1430 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 1560 0 0 {name=Mdpcbp l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 1530 0 1 {name=l233 lab=cdp_bb}
C {lab_pin.sym} 6180 1560 0 0 {name=l234 lab=P2B_B}
C {lab_pin.sym} 6220 1590 0 1 {name=l235 lab=VCM}
C {lab_pin.sym} 6220 1560 0 1 {name=l236 lab=VDD}
T {bank B, N side} 7200 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 0 0 0 {name=Msntb l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 -30 0 1 {name=l237 lab=csn_tb}
C {lab_pin.sym} 7180 0 0 0 {name=l238 lab=P2EB}
C {lab_pin.sym} 7220 30 0 1 {name=l239 lab=SUMN}
C {lab_pin.sym} 7220 0 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 130 0 0 {name=Msnvb l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 100 0 1 {name=l241 lab=csn_tb}
C {lab_pin.sym} 7180 130 0 0 {name=l242 lab=P1EA}
C {lab_pin.sym} 7220 160 0 1 {name=l243 lab=VCMI}
C {lab_pin.sym} 7220 130 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 260 0 0 {name=Msnibn l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 230 0 1 {name=l245 lab=csn_bb}
C {lab_pin.sym} 7180 260 0 0 {name=l246 lab=P1A}
C {lab_pin.sym} 7220 290 0 1 {name=l247 lab=INN}
C {lab_pin.sym} 7220 260 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 390 0 0 {name=Msnibp l=0.3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 360 0 1 {name=l249 lab=csn_bb}
C {lab_pin.sym} 7180 390 0 0 {name=l250 lab=P1A_B}
C {lab_pin.sym} 7220 420 0 1 {name=l251 lab=INN}
C {lab_pin.sym} 7220 390 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 520 0 0 {name=Msncbn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 490 0 1 {name=l253 lab=csn_bb}
C {lab_pin.sym} 7180 520 0 0 {name=l254 lab=P2B}
C {lab_pin.sym} 7220 550 0 1 {name=l255 lab=VCM}
C {lab_pin.sym} 7220 520 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 650 0 0 {name=Msncbp l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 620 0 1 {name=l257 lab=csn_bb}
C {lab_pin.sym} 7180 650 0 0 {name=l258 lab=P2B_B}
C {lab_pin.sym} 7220 680 0 1 {name=l259 lab=VCM}
C {lab_pin.sym} 7220 650 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 780 0 0 {name=Mdntb l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 750 0 1 {name=l261 lab=cdn_tb}
C {lab_pin.sym} 7180 780 0 0 {name=l262 lab=P2EB}
C {lab_pin.sym} 7220 810 0 1 {name=l263 lab=SUMP}
C {lab_pin.sym} 7220 780 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 910 0 0 {name=Mdnvb l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 880 0 1 {name=l265 lab=cdn_tb}
C {lab_pin.sym} 7180 910 0 0 {name=l266 lab=P1EA}
C {lab_pin.sym} 7220 940 0 1 {name=l267 lab=VCMI}
C {lab_pin.sym} 7220 910 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1040 0 0 {name=Mdnrbn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1010 0 1 {name=l269 lab=cdn_bb}
C {lab_pin.sym} 7180 1040 0 0 {name=l270 lab=DNA}
C {lab_pin.sym} 7220 1070 0 1 {name=l271 lab=VREFP}
C {lab_pin.sym} 7220 1040 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 1170 0 0 {name=Mdnrbp l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 1140 0 1 {name=l273 lab=cdn_bb}
C {lab_pin.sym} 7180 1170 0 0 {name=l274 lab=DNA_B}
C {lab_pin.sym} 7220 1200 0 1 {name=l275 lab=VREFP}
C {lab_pin.sym} 7220 1170 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1300 0 0 {name=Mdnmb l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1270 0 1 {name=l277 lab=cdn_bb}
C {lab_pin.sym} 7180 1300 0 0 {name=l278 lab=DPA}
C {lab_pin.sym} 7220 1330 0 1 {name=l279 lab=VREFN}
C {lab_pin.sym} 7220 1300 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1430 0 0 {name=Mdncbn l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1400 0 1 {name=l281 lab=cdn_bb}
C {lab_pin.sym} 7180 1430 0 0 {name=l282 lab=P2B}
C {lab_pin.sym} 7220 1460 0 1 {name=l283 lab=VCM}
C {lab_pin.sym} 7220 1430 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 1560 0 0 {name=Mdncbp l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 1530 0 1 {name=l285 lab=cdn_bb}
C {lab_pin.sym} 7180 1560 0 0 {name=l286 lab=P2B_B}
C {lab_pin.sym} 7220 1590 0 1 {name=l287 lab=VCM}
C {lab_pin.sym} 7220 1560 0 1 {name=l288 lab=VDD}
T {bank B feedback capacitor exchange} 8200 -90 0 0 0.4 0.4 {}
T {output-side NMOS on the _D lines, an inverter later, so the summing side opens first} 8200 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 0 0 0 {name=Mxo0bn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 -30 0 1 {name=l289 lab=cfx_ob}
C {lab_pin.sym} 8180 0 0 0 {name=l290 lab=WSB_D}
C {lab_pin.sym} 8220 30 0 1 {name=l291 lab=OUTP}
C {lab_pin.sym} 8220 0 0 1 {name=l292 lab=VSS}
T {straight} 8350 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8200 130 0 0 {name=Mxo0bp l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8220 100 0 1 {name=l293 lab=cfx_ob}
C {lab_pin.sym} 8180 130 0 0 {name=l294 lab=WSB_B}
C {lab_pin.sym} 8220 160 0 1 {name=l295 lab=OUTP}
C {lab_pin.sym} 8220 130 0 1 {name=l296 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 260 0 0 {name=Mxs0b l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 230 0 1 {name=l297 lab=cfx_sb}
C {lab_pin.sym} 8180 260 0 0 {name=l298 lab=WSB}
C {lab_pin.sym} 8220 290 0 1 {name=l299 lab=SUMN}
C {lab_pin.sym} 8220 260 0 1 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 390 0 0 {name=Mxo1bn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 360 0 1 {name=l301 lab=cfx_ob}
C {lab_pin.sym} 8180 390 0 0 {name=l302 lab=WXB_D}
C {lab_pin.sym} 8220 420 0 1 {name=l303 lab=OUTN}
C {lab_pin.sym} 8220 390 0 1 {name=l304 lab=VSS}
T {exchanged} 8350 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8200 520 0 0 {name=Mxo1bp l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8220 490 0 1 {name=l305 lab=cfx_ob}
C {lab_pin.sym} 8180 520 0 0 {name=l306 lab=WXB_B}
C {lab_pin.sym} 8220 550 0 1 {name=l307 lab=OUTN}
C {lab_pin.sym} 8220 520 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 650 0 0 {name=Mxs1b l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 620 0 1 {name=l309 lab=cfx_sb}
C {lab_pin.sym} 8180 650 0 0 {name=l310 lab=WXB}
C {lab_pin.sym} 8220 680 0 1 {name=l311 lab=SUMP}
C {lab_pin.sym} 8220 650 0 1 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 780 0 0 {name=Myo0bn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 750 0 1 {name=l313 lab=cfy_ob}
C {lab_pin.sym} 8180 780 0 0 {name=l314 lab=WSB_D}
C {lab_pin.sym} 8220 810 0 1 {name=l315 lab=OUTN}
C {lab_pin.sym} 8220 780 0 1 {name=l316 lab=VSS}
T {straight} 8350 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8200 910 0 0 {name=Myo0bp l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8220 880 0 1 {name=l317 lab=cfy_ob}
C {lab_pin.sym} 8180 910 0 0 {name=l318 lab=WSB_B}
C {lab_pin.sym} 8220 940 0 1 {name=l319 lab=OUTN}
C {lab_pin.sym} 8220 910 0 1 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 1040 0 0 {name=Mys0b l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 1010 0 1 {name=l321 lab=cfy_sb}
C {lab_pin.sym} 8180 1040 0 0 {name=l322 lab=WSB}
C {lab_pin.sym} 8220 1070 0 1 {name=l323 lab=SUMP}
C {lab_pin.sym} 8220 1040 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 1170 0 0 {name=Myo1bn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 1140 0 1 {name=l325 lab=cfy_ob}
C {lab_pin.sym} 8180 1170 0 0 {name=l326 lab=WXB_D}
C {lab_pin.sym} 8220 1200 0 1 {name=l327 lab=OUTP}
C {lab_pin.sym} 8220 1170 0 1 {name=l328 lab=VSS}
T {exchanged} 8350 1150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8200 1300 0 0 {name=Myo1bp l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8220 1270 0 1 {name=l329 lab=cfy_ob}
C {lab_pin.sym} 8180 1300 0 0 {name=l330 lab=WXB_B}
C {lab_pin.sym} 8220 1330 0 1 {name=l331 lab=OUTP}
C {lab_pin.sym} 8220 1300 0 1 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 1430 0 0 {name=Mys1b l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 1400 0 1 {name=l333 lab=cfy_sb}
C {lab_pin.sym} 8180 1430 0 0 {name=l334 lab=WXB}
C {lab_pin.sym} 8220 1460 0 1 {name=l335 lab=SUMN}
C {lab_pin.sym} 8220 1430 0 1 {name=l336 lab=VSS}
