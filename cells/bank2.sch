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
T {Port order is the order of the pins below.} -600 -470 0 0 0.3 0.3 {}
T {Fingers are 8 um wide at most, because the kit devices carry less current per micron in wider single fingers.} -600 -520 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=INN}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=VREFP}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=VREFN}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=VCM}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=VCMI}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=P1}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=P1E}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=P2}
C {iopin.sym} -600 -140 0 0 {name=p14 lab=P2E}
C {iopin.sym} -600 -120 0 0 {name=p15 lab=WA}
C {iopin.sym} -600 -100 0 0 {name=p16 lab=WB}
C {iopin.sym} -600 -80 0 0 {name=p17 lab=XA}
C {iopin.sym} -600 -60 0 0 {name=p18 lab=XB}
C {iopin.sym} -600 -40 0 0 {name=p19 lab=D}
C {iopin.sym} -600 -20 0 0 {name=p20 lab=DB}
C {iopin.sym} -600 0 0 0 {name=p21 lab=VDD}
C {iopin.sym} -600 20 0 0 {name=p22 lab=VSS}
T {summing-node and output wiring} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 0 0 0 {name=Cwsp model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l23 lab=SUMP}
C {lab_pin.sym} 0 30 0 0 {name=l24 lab=VSS}
T {estimate, summing node runs past both banks} 150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 130 0 0 {name=Cwsn model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 100 0 0 {name=l25 lab=SUMN}
C {lab_pin.sym} 0 160 0 0 {name=l26 lab=VSS}
T {estimate, matched to SUMP} 150 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=Cwop model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l27 lab=OUTP}
C {lab_pin.sym} 0 290 0 0 {name=l28 lab=VSS}
T {estimate, output runs to both banks and the comparator} 150 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 390 0 0 {name=Cwon model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 360 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 0 420 0 0 {name=l30 lab=VSS}
T {estimate, matched to OUTP} 150 370 0 0 0.25 0.25 {}
T {bank A control, window WA and exchange XA} 700 -90 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 0 0 0 {name=Xxba VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 0 0 0 {name=l31 lab=XA}
C {lab_pin.sym} 740 0 0 1 {name=l32 lab=xba}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 700 130 0 0 {name=Xsa VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 110 0 0 {name=l33 lab=P1}
C {lab_pin.sym} 640 150 0 0 {name=l34 lab=WA}
C {lab_pin.sym} 760 130 0 1 {name=l35 lab=sa}
T {sample y1 and the bit in P1} 850 110 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 260 0 0 {name=Xsia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 260 0 0 {name=l36 lab=sa}
C {lab_pin.sym} 740 260 0 1 {name=l37 lab=sia}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 700 390 0 0 {name=Xsea VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 370 0 0 {name=l38 lab=P1E}
C {lab_pin.sym} 640 410 0 0 {name=l39 lab=WA}
C {lab_pin.sym} 760 390 0 1 {name=l40 lab=sea}
T {sample, top plates open early} 850 370 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 700 520 0 0 {name=Xsda VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 500 0 0 {name=l41 lab=sa}
C {lab_pin.sym} 640 540 0 0 {name=l42 lab=D}
C {lab_pin.sym} 760 520 0 1 {name=l43 lab=sda}
T {DAC by the decided bit} 850 500 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 650 0 0 {name=Xsdia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 650 0 0 {name=l44 lab=sda}
C {lab_pin.sym} 740 650 0 1 {name=l45 lab=sdia}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 700 780 0 0 {name=Xsdba VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 760 0 0 {name=l46 lab=sa}
C {lab_pin.sym} 640 800 0 0 {name=l47 lab=DB}
C {lab_pin.sym} 760 780 0 1 {name=l48 lab=sdba}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 910 0 0 {name=Xsdbia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 910 0 0 {name=l49 lab=sdba}
C {lab_pin.sym} 740 910 0 1 {name=l50 lab=sdbia}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 700 1040 0 0 {name=Xta VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 1020 0 0 {name=l51 lab=P2}
C {lab_pin.sym} 640 1060 0 0 {name=l52 lab=WA}
C {lab_pin.sym} 760 1040 0 1 {name=l53 lab=ta}
T {transfer in P2} 850 1020 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 1170 0 0 {name=Xtia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 1170 0 0 {name=l54 lab=ta}
C {lab_pin.sym} 740 1170 0 1 {name=l55 lab=tia}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 700 1300 0 0 {name=Xtea VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 1280 0 0 {name=l56 lab=P2E}
C {lab_pin.sym} 640 1320 0 0 {name=l57 lab=WA}
C {lab_pin.sym} 760 1300 0 1 {name=l58 lab=tea}
T {transfer, top plates open early} 850 1280 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 700 1430 0 0 {name=Xc0a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 1410 0 0 {name=l59 lab=WA}
C {lab_pin.sym} 640 1450 0 0 {name=l60 lab=xba}
C {lab_pin.sym} 760 1430 0 1 {name=l61 lab=c0a}
T {feedback caps straight} 850 1410 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 700 1560 0 0 {name=Xc0ia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 1560 0 0 {name=l62 lab=c0a}
C {lab_pin.sym} 740 1560 0 1 {name=l63 lab=c0ia}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 700 1690 0 0 {name=Xc1a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 1670 0 0 {name=l64 lab=WA}
C {lab_pin.sym} 640 1710 0 0 {name=l65 lab=XA}
C {lab_pin.sym} 760 1690 0 1 {name=l66 lab=c1a}
T {feedback caps exchanged} 850 1670 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1400 0 0 0 {name=Xc1ia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 0 0 0 {name=l67 lab=c1a}
C {lab_pin.sym} 1440 0 0 1 {name=l68 lab=c1ia}
T {bank A capacitors} 2100 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=Cs2pa model=cap_cmim w=14.38u l=14.38u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l69 lab=csp_ta}
C {lab_pin.sym} 2100 30 0 0 {name=l70 lab=csp_ba}
T {Cs2 0.3125 pF, Cs2/Cd2 = 1/k1 = 2.5} 2250 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 130 0 0 {name=Cs2na model=cap_cmim w=14.38u l=14.38u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 100 0 0 {name=l71 lab=csn_ta}
C {lab_pin.sym} 2100 160 0 0 {name=l72 lab=csn_ba}
T {Cs2, N side} 2250 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 260 0 0 {name=Cd2pa model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l73 lab=cdp_ta}
C {lab_pin.sym} 2100 290 0 0 {name=l74 lab=cdp_ba}
T {Cd2 0.125 pF, k2 = Cd2/Cf2 = 0.25} 2250 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 390 0 0 {name=Cd2na model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 360 0 0 {name=l75 lab=cdn_ta}
C {lab_pin.sym} 2100 420 0 0 {name=l76 lab=cdn_ba}
T {Cd2, N side} 2250 370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 520 0 0 {name=Cf2xa model=cap_cmim w=18.20u l=18.20u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 0 {name=l77 lab=cfx_oa}
C {lab_pin.sym} 2100 550 0 0 {name=l78 lab=cfx_sa}
T {Cf2 0.5 pF, top plate on an output} 2250 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 650 0 0 {name=Cf2ya model=cap_cmim w=18.20u l=18.20u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 620 0 0 {name=l79 lab=cfy_oa}
C {lab_pin.sym} 2100 680 0 0 {name=l80 lab=cfy_sa}
T {Cf2, its exchange partner} 2250 630 0 0 0.25 0.25 {}
T {bank A input capacitor switches} 2800 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=Msptsa l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l81 lab=csp_ta}
C {lab_pin.sym} 2780 0 0 0 {name=l82 lab=tea}
C {lab_pin.sym} 2820 30 0 1 {name=l83 lab=SUMP}
C {lab_pin.sym} 2820 0 0 1 {name=l84 lab=VSS}
T {to SUMP, so y1 enters with a minus sign} 2950 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 130 0 0 {name=Msptva l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 100 0 1 {name=l85 lab=csp_ta}
C {lab_pin.sym} 2780 130 0 0 {name=l86 lab=sea}
C {lab_pin.sym} 2820 160 0 1 {name=l87 lab=VCMI}
C {lab_pin.sym} 2820 130 0 1 {name=l88 lab=VSS}
T {top to VCMI, opens first} 2950 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 260 0 0 {name=Mspbian l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l89 lab=csp_ba}
C {lab_pin.sym} 2780 260 0 0 {name=l90 lab=sa}
C {lab_pin.sym} 2820 290 0 1 {name=l91 lab=INP}
C {lab_pin.sym} 2820 260 0 1 {name=l92 lab=VSS}
T {R1 output, 0.37 to 0.83 V} 2950 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 260 0 0 {name=Mspbiap l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 290 0 1 {name=l93 lab=INP}
C {lab_pin.sym} 2860 260 0 0 {name=l94 lab=sia}
C {lab_pin.sym} 2900 230 0 1 {name=l95 lab=csp_ba}
C {lab_pin.sym} 2900 260 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 390 0 0 {name=Mspbcan l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 360 0 1 {name=l97 lab=csp_ba}
C {lab_pin.sym} 2780 390 0 0 {name=l98 lab=ta}
C {lab_pin.sym} 2820 420 0 1 {name=l99 lab=VCM}
C {lab_pin.sym} 2820 390 0 1 {name=l100 lab=VSS}
T {VCM in transfer, mid-rail so wide} 2950 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 390 0 0 {name=Mspbcap l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 420 0 1 {name=l101 lab=VCM}
C {lab_pin.sym} 2860 390 0 0 {name=l102 lab=tia}
C {lab_pin.sym} 2900 360 0 1 {name=l103 lab=csp_ba}
C {lab_pin.sym} 2900 390 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 520 0 0 {name=Msntsa l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l105 lab=csn_ta}
C {lab_pin.sym} 2780 520 0 0 {name=l106 lab=tea}
C {lab_pin.sym} 2820 550 0 1 {name=l107 lab=SUMN}
C {lab_pin.sym} 2820 520 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 650 0 0 {name=Msntva l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 620 0 1 {name=l109 lab=csn_ta}
C {lab_pin.sym} 2780 650 0 0 {name=l110 lab=sea}
C {lab_pin.sym} 2820 680 0 1 {name=l111 lab=VCMI}
C {lab_pin.sym} 2820 650 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 780 0 0 {name=Msnbian l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=l113 lab=csn_ba}
C {lab_pin.sym} 2780 780 0 0 {name=l114 lab=sa}
C {lab_pin.sym} 2820 810 0 1 {name=l115 lab=INN}
C {lab_pin.sym} 2820 780 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 780 0 0 {name=Msnbiap l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 810 0 1 {name=l117 lab=INN}
C {lab_pin.sym} 2860 780 0 0 {name=l118 lab=sia}
C {lab_pin.sym} 2900 750 0 1 {name=l119 lab=csn_ba}
C {lab_pin.sym} 2900 780 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 910 0 0 {name=Msnbcan l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 880 0 1 {name=l121 lab=csn_ba}
C {lab_pin.sym} 2780 910 0 0 {name=l122 lab=ta}
C {lab_pin.sym} 2820 940 0 1 {name=l123 lab=VCM}
C {lab_pin.sym} 2820 910 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 910 0 0 {name=Msnbcap l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 940 0 1 {name=l125 lab=VCM}
C {lab_pin.sym} 2860 910 0 0 {name=l126 lab=tia}
C {lab_pin.sym} 2900 880 0 1 {name=l127 lab=csn_ba}
C {lab_pin.sym} 2900 910 0 1 {name=l128 lab=VDD}
T {bank A DAC capacitor switches} 3500 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=Mdptsa l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l129 lab=cdp_ta}
C {lab_pin.sym} 3480 0 0 0 {name=l130 lab=tea}
C {lab_pin.sym} 3520 30 0 1 {name=l131 lab=SUMN}
C {lab_pin.sym} 3520 0 0 1 {name=l132 lab=VSS}
T {to SUMN, so the bit enters with a plus sign} 3650 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 130 0 0 {name=Mdptva l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 100 0 1 {name=l133 lab=cdp_ta}
C {lab_pin.sym} 3480 130 0 0 {name=l134 lab=sea}
C {lab_pin.sym} 3520 160 0 1 {name=l135 lab=VCMI}
C {lab_pin.sym} 3520 130 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 260 0 0 {name=Mdpbpan l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 230 0 1 {name=l137 lab=cdp_ba}
C {lab_pin.sym} 3480 260 0 0 {name=l138 lab=sda}
C {lab_pin.sym} 3520 290 0 1 {name=l139 lab=VREFP}
C {lab_pin.sym} 3520 260 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 260 0 0 {name=Mdpbpap l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 290 0 1 {name=l141 lab=VREFP}
C {lab_pin.sym} 3560 260 0 0 {name=l142 lab=sdia}
C {lab_pin.sym} 3600 230 0 1 {name=l143 lab=cdp_ba}
C {lab_pin.sym} 3600 260 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 390 0 0 {name=Mdpbna l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 360 0 1 {name=l145 lab=cdp_ba}
C {lab_pin.sym} 3480 390 0 0 {name=l146 lab=sdba}
C {lab_pin.sym} 3520 420 0 1 {name=l147 lab=VREFN}
C {lab_pin.sym} 3520 390 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 520 0 0 {name=Mdpbcan l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 490 0 1 {name=l149 lab=cdp_ba}
C {lab_pin.sym} 3480 520 0 0 {name=l150 lab=ta}
C {lab_pin.sym} 3520 550 0 1 {name=l151 lab=VCM}
C {lab_pin.sym} 3520 520 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 520 0 0 {name=Mdpbcap l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 550 0 1 {name=l153 lab=VCM}
C {lab_pin.sym} 3560 520 0 0 {name=l154 lab=tia}
C {lab_pin.sym} 3600 490 0 1 {name=l155 lab=cdp_ba}
C {lab_pin.sym} 3600 520 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 650 0 0 {name=Mdntsa l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 620 0 1 {name=l157 lab=cdn_ta}
C {lab_pin.sym} 3480 650 0 0 {name=l158 lab=tea}
C {lab_pin.sym} 3520 680 0 1 {name=l159 lab=SUMP}
C {lab_pin.sym} 3520 650 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 780 0 0 {name=Mdntva l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 750 0 1 {name=l161 lab=cdn_ta}
C {lab_pin.sym} 3480 780 0 0 {name=l162 lab=sea}
C {lab_pin.sym} 3520 810 0 1 {name=l163 lab=VCMI}
C {lab_pin.sym} 3520 780 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 910 0 0 {name=Mdnbpan l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 880 0 1 {name=l165 lab=cdn_ba}
C {lab_pin.sym} 3480 910 0 0 {name=l166 lab=sdba}
C {lab_pin.sym} 3520 940 0 1 {name=l167 lab=VREFP}
C {lab_pin.sym} 3520 910 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 910 0 0 {name=Mdnbpap l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 940 0 1 {name=l169 lab=VREFP}
C {lab_pin.sym} 3560 910 0 0 {name=l170 lab=sdbia}
C {lab_pin.sym} 3600 880 0 1 {name=l171 lab=cdn_ba}
C {lab_pin.sym} 3600 910 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1040 0 0 {name=Mdnbna l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1010 0 1 {name=l173 lab=cdn_ba}
C {lab_pin.sym} 3480 1040 0 0 {name=l174 lab=sda}
C {lab_pin.sym} 3520 1070 0 1 {name=l175 lab=VREFN}
C {lab_pin.sym} 3520 1040 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1170 0 0 {name=Mdnbcan l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1140 0 1 {name=l177 lab=cdn_ba}
C {lab_pin.sym} 3480 1170 0 0 {name=l178 lab=ta}
C {lab_pin.sym} 3520 1200 0 1 {name=l179 lab=VCM}
C {lab_pin.sym} 3520 1170 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 1170 0 0 {name=Mdnbcap l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 1200 0 1 {name=l181 lab=VCM}
C {lab_pin.sym} 3560 1170 0 0 {name=l182 lab=tia}
C {lab_pin.sym} 3600 1140 0 1 {name=l183 lab=cdn_ba}
C {lab_pin.sym} 3600 1170 0 1 {name=l184 lab=VDD}
T {bank A feedback capacitor exchange} 4200 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=Mfxo0an l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l185 lab=cfx_oa}
C {lab_pin.sym} 4180 0 0 0 {name=l186 lab=c0a}
C {lab_pin.sym} 4220 30 0 1 {name=l187 lab=OUTP}
C {lab_pin.sym} 4220 0 0 1 {name=l188 lab=VSS}
T {to OUTP straight} 4350 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 0 0 0 {name=Mfxo0ap l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 30 0 1 {name=l189 lab=OUTP}
C {lab_pin.sym} 4260 0 0 0 {name=l190 lab=c0ia}
C {lab_pin.sym} 4300 -30 0 1 {name=l191 lab=cfx_oa}
C {lab_pin.sym} 4300 0 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 130 0 0 {name=Mfxs0a l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 100 0 1 {name=l193 lab=cfx_sa}
C {lab_pin.sym} 4180 130 0 0 {name=l194 lab=c0a}
C {lab_pin.sym} 4220 160 0 1 {name=l195 lab=SUMN}
C {lab_pin.sym} 4220 130 0 1 {name=l196 lab=VSS}
T {to SUMN straight} 4350 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 260 0 0 {name=Mfxo1an l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 230 0 1 {name=l197 lab=cfx_oa}
C {lab_pin.sym} 4180 260 0 0 {name=l198 lab=c1a}
C {lab_pin.sym} 4220 290 0 1 {name=l199 lab=OUTN}
C {lab_pin.sym} 4220 260 0 1 {name=l200 lab=VSS}
T {to OUTN exchanged} 4350 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 260 0 0 {name=Mfxo1ap l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 290 0 1 {name=l201 lab=OUTN}
C {lab_pin.sym} 4260 260 0 0 {name=l202 lab=c1ia}
C {lab_pin.sym} 4300 230 0 1 {name=l203 lab=cfx_oa}
C {lab_pin.sym} 4300 260 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 390 0 0 {name=Mfxs1a l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 360 0 1 {name=l205 lab=cfx_sa}
C {lab_pin.sym} 4180 390 0 0 {name=l206 lab=c1a}
C {lab_pin.sym} 4220 420 0 1 {name=l207 lab=SUMP}
C {lab_pin.sym} 4220 390 0 1 {name=l208 lab=VSS}
T {to SUMP exchanged} 4350 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 520 0 0 {name=Mfyo0an l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 490 0 1 {name=l209 lab=cfy_oa}
C {lab_pin.sym} 4180 520 0 0 {name=l210 lab=c0a}
C {lab_pin.sym} 4220 550 0 1 {name=l211 lab=OUTN}
C {lab_pin.sym} 4220 520 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 520 0 0 {name=Mfyo0ap l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 550 0 1 {name=l213 lab=OUTN}
C {lab_pin.sym} 4260 520 0 0 {name=l214 lab=c0ia}
C {lab_pin.sym} 4300 490 0 1 {name=l215 lab=cfy_oa}
C {lab_pin.sym} 4300 520 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 650 0 0 {name=Mfys0a l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 620 0 1 {name=l217 lab=cfy_sa}
C {lab_pin.sym} 4180 650 0 0 {name=l218 lab=c0a}
C {lab_pin.sym} 4220 680 0 1 {name=l219 lab=SUMP}
C {lab_pin.sym} 4220 650 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 780 0 0 {name=Mfyo1an l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 750 0 1 {name=l221 lab=cfy_oa}
C {lab_pin.sym} 4180 780 0 0 {name=l222 lab=c1a}
C {lab_pin.sym} 4220 810 0 1 {name=l223 lab=OUTP}
C {lab_pin.sym} 4220 780 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 780 0 0 {name=Mfyo1ap l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 810 0 1 {name=l225 lab=OUTP}
C {lab_pin.sym} 4260 780 0 0 {name=l226 lab=c1ia}
C {lab_pin.sym} 4300 750 0 1 {name=l227 lab=cfy_oa}
C {lab_pin.sym} 4300 780 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 910 0 0 {name=Mfys1a l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 880 0 1 {name=l229 lab=cfy_sa}
C {lab_pin.sym} 4180 910 0 0 {name=l230 lab=c1a}
C {lab_pin.sym} 4220 940 0 1 {name=l231 lab=SUMN}
C {lab_pin.sym} 4220 910 0 1 {name=l232 lab=VSS}
T {bank B control, window WB and exchange XB} 4900 -90 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4900 0 0 0 {name=Xxbb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4860 0 0 0 {name=l233 lab=XB}
C {lab_pin.sym} 4940 0 0 1 {name=l234 lab=xbb}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4900 130 0 0 {name=Xsb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4840 110 0 0 {name=l235 lab=P1}
C {lab_pin.sym} 4840 150 0 0 {name=l236 lab=WB}
C {lab_pin.sym} 4960 130 0 1 {name=l237 lab=sb}
T {sample y1 and the bit in P1} 5050 110 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4900 260 0 0 {name=Xsib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4860 260 0 0 {name=l238 lab=sb}
C {lab_pin.sym} 4940 260 0 1 {name=l239 lab=sib}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4900 390 0 0 {name=Xseb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4840 370 0 0 {name=l240 lab=P1E}
C {lab_pin.sym} 4840 410 0 0 {name=l241 lab=WB}
C {lab_pin.sym} 4960 390 0 1 {name=l242 lab=seb}
T {sample, top plates open early} 5050 370 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4900 520 0 0 {name=Xsdb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4840 500 0 0 {name=l243 lab=sb}
C {lab_pin.sym} 4840 540 0 0 {name=l244 lab=D}
C {lab_pin.sym} 4960 520 0 1 {name=l245 lab=sdb}
T {DAC by the decided bit} 5050 500 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4900 650 0 0 {name=Xsdib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4860 650 0 0 {name=l246 lab=sdb}
C {lab_pin.sym} 4940 650 0 1 {name=l247 lab=sdib}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4900 780 0 0 {name=Xsdbb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4840 760 0 0 {name=l248 lab=sb}
C {lab_pin.sym} 4840 800 0 0 {name=l249 lab=DB}
C {lab_pin.sym} 4960 780 0 1 {name=l250 lab=sdbb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4900 910 0 0 {name=Xsdbib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4860 910 0 0 {name=l251 lab=sdbb}
C {lab_pin.sym} 4940 910 0 1 {name=l252 lab=sdbib}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4900 1040 0 0 {name=Xtb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4840 1020 0 0 {name=l253 lab=P2}
C {lab_pin.sym} 4840 1060 0 0 {name=l254 lab=WB}
C {lab_pin.sym} 4960 1040 0 1 {name=l255 lab=tb}
T {transfer in P2} 5050 1020 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4900 1170 0 0 {name=Xtib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4860 1170 0 0 {name=l256 lab=tb}
C {lab_pin.sym} 4940 1170 0 1 {name=l257 lab=tib}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 4900 1300 0 0 {name=Xteb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4840 1280 0 0 {name=l258 lab=P2E}
C {lab_pin.sym} 4840 1320 0 0 {name=l259 lab=WB}
C {lab_pin.sym} 4960 1300 0 1 {name=l260 lab=teb}
T {transfer, top plates open early} 5050 1280 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 4900 1430 0 0 {name=Xc0b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4840 1410 0 0 {name=l261 lab=WB}
C {lab_pin.sym} 4840 1450 0 0 {name=l262 lab=xbb}
C {lab_pin.sym} 4960 1430 0 1 {name=l263 lab=c0b}
T {feedback caps straight} 5050 1410 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 4900 1560 0 0 {name=Xc0ib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4860 1560 0 0 {name=l264 lab=c0b}
C {lab_pin.sym} 4940 1560 0 1 {name=l265 lab=c0ib}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 4900 1690 0 0 {name=Xc1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4840 1670 0 0 {name=l266 lab=WB}
C {lab_pin.sym} 4840 1710 0 0 {name=l267 lab=XB}
C {lab_pin.sym} 4960 1690 0 1 {name=l268 lab=c1b}
T {feedback caps exchanged} 5050 1670 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 5600 0 0 0 {name=Xc1ib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5560 0 0 0 {name=l269 lab=c1b}
C {lab_pin.sym} 5640 0 0 1 {name=l270 lab=c1ib}
T {bank B capacitors} 6300 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 6300 0 0 0 {name=Cs2pb model=cap_cmim w=14.38u l=14.38u m=1 spiceprefix=X}
C {lab_pin.sym} 6300 -30 0 0 {name=l271 lab=csp_tb}
C {lab_pin.sym} 6300 30 0 0 {name=l272 lab=csp_bb}
T {Cs2 0.3125 pF, Cs2/Cd2 = 1/k1 = 2.5} 6450 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6300 130 0 0 {name=Cs2nb model=cap_cmim w=14.38u l=14.38u m=1 spiceprefix=X}
C {lab_pin.sym} 6300 100 0 0 {name=l273 lab=csn_tb}
C {lab_pin.sym} 6300 160 0 0 {name=l274 lab=csn_bb}
T {Cs2, N side} 6450 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6300 260 0 0 {name=Cd2pb model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 6300 230 0 0 {name=l275 lab=cdp_tb}
C {lab_pin.sym} 6300 290 0 0 {name=l276 lab=cdp_bb}
T {Cd2 0.125 pF, k2 = Cd2/Cf2 = 0.25} 6450 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6300 390 0 0 {name=Cd2nb model=cap_cmim w=9.08u l=9.08u m=1 spiceprefix=X}
C {lab_pin.sym} 6300 360 0 0 {name=l277 lab=cdn_tb}
C {lab_pin.sym} 6300 420 0 0 {name=l278 lab=cdn_bb}
T {Cd2, N side} 6450 370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6300 520 0 0 {name=Cf2xb model=cap_cmim w=18.20u l=18.20u m=1 spiceprefix=X}
C {lab_pin.sym} 6300 490 0 0 {name=l279 lab=cfx_ob}
C {lab_pin.sym} 6300 550 0 0 {name=l280 lab=cfx_sb}
T {Cf2 0.5 pF, top plate on an output} 6450 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6300 650 0 0 {name=Cf2yb model=cap_cmim w=18.20u l=18.20u m=1 spiceprefix=X}
C {lab_pin.sym} 6300 620 0 0 {name=l281 lab=cfy_ob}
C {lab_pin.sym} 6300 680 0 0 {name=l282 lab=cfy_sb}
T {Cf2, its exchange partner} 6450 630 0 0 0.25 0.25 {}
T {bank B input capacitor switches} 7000 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 0 0 0 {name=Msptsb l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 1 {name=l283 lab=csp_tb}
C {lab_pin.sym} 6980 0 0 0 {name=l284 lab=teb}
C {lab_pin.sym} 7020 30 0 1 {name=l285 lab=SUMP}
C {lab_pin.sym} 7020 0 0 1 {name=l286 lab=VSS}
T {to SUMP, so y1 enters with a minus sign} 7150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 130 0 0 {name=Msptvb l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 100 0 1 {name=l287 lab=csp_tb}
C {lab_pin.sym} 6980 130 0 0 {name=l288 lab=seb}
C {lab_pin.sym} 7020 160 0 1 {name=l289 lab=VCMI}
C {lab_pin.sym} 7020 130 0 1 {name=l290 lab=VSS}
T {top to VCMI, opens first} 7150 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 260 0 0 {name=Mspbibn l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 230 0 1 {name=l291 lab=csp_bb}
C {lab_pin.sym} 6980 260 0 0 {name=l292 lab=sb}
C {lab_pin.sym} 7020 290 0 1 {name=l293 lab=INP}
C {lab_pin.sym} 7020 260 0 1 {name=l294 lab=VSS}
T {R1 output, 0.37 to 0.83 V} 7150 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7080 260 0 0 {name=Mspbibp l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7100 290 0 1 {name=l295 lab=INP}
C {lab_pin.sym} 7060 260 0 0 {name=l296 lab=sib}
C {lab_pin.sym} 7100 230 0 1 {name=l297 lab=csp_bb}
C {lab_pin.sym} 7100 260 0 1 {name=l298 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 390 0 0 {name=Mspbcbn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 360 0 1 {name=l299 lab=csp_bb}
C {lab_pin.sym} 6980 390 0 0 {name=l300 lab=tb}
C {lab_pin.sym} 7020 420 0 1 {name=l301 lab=VCM}
C {lab_pin.sym} 7020 390 0 1 {name=l302 lab=VSS}
T {VCM in transfer, mid-rail so wide} 7150 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7080 390 0 0 {name=Mspbcbp l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7100 420 0 1 {name=l303 lab=VCM}
C {lab_pin.sym} 7060 390 0 0 {name=l304 lab=tib}
C {lab_pin.sym} 7100 360 0 1 {name=l305 lab=csp_bb}
C {lab_pin.sym} 7100 390 0 1 {name=l306 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 520 0 0 {name=Msntsb l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 490 0 1 {name=l307 lab=csn_tb}
C {lab_pin.sym} 6980 520 0 0 {name=l308 lab=teb}
C {lab_pin.sym} 7020 550 0 1 {name=l309 lab=SUMN}
C {lab_pin.sym} 7020 520 0 1 {name=l310 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 650 0 0 {name=Msntvb l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 620 0 1 {name=l311 lab=csn_tb}
C {lab_pin.sym} 6980 650 0 0 {name=l312 lab=seb}
C {lab_pin.sym} 7020 680 0 1 {name=l313 lab=VCMI}
C {lab_pin.sym} 7020 650 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 780 0 0 {name=Msnbibn l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 750 0 1 {name=l315 lab=csn_bb}
C {lab_pin.sym} 6980 780 0 0 {name=l316 lab=sb}
C {lab_pin.sym} 7020 810 0 1 {name=l317 lab=INN}
C {lab_pin.sym} 7020 780 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7080 780 0 0 {name=Msnbibp l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7100 810 0 1 {name=l319 lab=INN}
C {lab_pin.sym} 7060 780 0 0 {name=l320 lab=sib}
C {lab_pin.sym} 7100 750 0 1 {name=l321 lab=csn_bb}
C {lab_pin.sym} 7100 780 0 1 {name=l322 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 910 0 0 {name=Msnbcbn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 880 0 1 {name=l323 lab=csn_bb}
C {lab_pin.sym} 6980 910 0 0 {name=l324 lab=tb}
C {lab_pin.sym} 7020 940 0 1 {name=l325 lab=VCM}
C {lab_pin.sym} 7020 910 0 1 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7080 910 0 0 {name=Msnbcbp l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7100 940 0 1 {name=l327 lab=VCM}
C {lab_pin.sym} 7060 910 0 0 {name=l328 lab=tib}
C {lab_pin.sym} 7100 880 0 1 {name=l329 lab=csn_bb}
C {lab_pin.sym} 7100 910 0 1 {name=l330 lab=VDD}
T {bank B DAC capacitor switches} 7700 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 0 0 0 {name=Mdptsb l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 -30 0 1 {name=l331 lab=cdp_tb}
C {lab_pin.sym} 7680 0 0 0 {name=l332 lab=teb}
C {lab_pin.sym} 7720 30 0 1 {name=l333 lab=SUMN}
C {lab_pin.sym} 7720 0 0 1 {name=l334 lab=VSS}
T {to SUMN, so the bit enters with a plus sign} 7850 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 130 0 0 {name=Mdptvb l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 100 0 1 {name=l335 lab=cdp_tb}
C {lab_pin.sym} 7680 130 0 0 {name=l336 lab=seb}
C {lab_pin.sym} 7720 160 0 1 {name=l337 lab=VCMI}
C {lab_pin.sym} 7720 130 0 1 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 260 0 0 {name=Mdpbpbn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 230 0 1 {name=l339 lab=cdp_bb}
C {lab_pin.sym} 7680 260 0 0 {name=l340 lab=sdb}
C {lab_pin.sym} 7720 290 0 1 {name=l341 lab=VREFP}
C {lab_pin.sym} 7720 260 0 1 {name=l342 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7780 260 0 0 {name=Mdpbpbp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7800 290 0 1 {name=l343 lab=VREFP}
C {lab_pin.sym} 7760 260 0 0 {name=l344 lab=sdib}
C {lab_pin.sym} 7800 230 0 1 {name=l345 lab=cdp_bb}
C {lab_pin.sym} 7800 260 0 1 {name=l346 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 390 0 0 {name=Mdpbnb l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 360 0 1 {name=l347 lab=cdp_bb}
C {lab_pin.sym} 7680 390 0 0 {name=l348 lab=sdbb}
C {lab_pin.sym} 7720 420 0 1 {name=l349 lab=VREFN}
C {lab_pin.sym} 7720 390 0 1 {name=l350 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 520 0 0 {name=Mdpbcbn l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 490 0 1 {name=l351 lab=cdp_bb}
C {lab_pin.sym} 7680 520 0 0 {name=l352 lab=tb}
C {lab_pin.sym} 7720 550 0 1 {name=l353 lab=VCM}
C {lab_pin.sym} 7720 520 0 1 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7780 520 0 0 {name=Mdpbcbp l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7800 550 0 1 {name=l355 lab=VCM}
C {lab_pin.sym} 7760 520 0 0 {name=l356 lab=tib}
C {lab_pin.sym} 7800 490 0 1 {name=l357 lab=cdp_bb}
C {lab_pin.sym} 7800 520 0 1 {name=l358 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 650 0 0 {name=Mdntsb l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 620 0 1 {name=l359 lab=cdn_tb}
C {lab_pin.sym} 7680 650 0 0 {name=l360 lab=teb}
C {lab_pin.sym} 7720 680 0 1 {name=l361 lab=SUMP}
C {lab_pin.sym} 7720 650 0 1 {name=l362 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 780 0 0 {name=Mdntvb l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 750 0 1 {name=l363 lab=cdn_tb}
C {lab_pin.sym} 7680 780 0 0 {name=l364 lab=seb}
C {lab_pin.sym} 7720 810 0 1 {name=l365 lab=VCMI}
C {lab_pin.sym} 7720 780 0 1 {name=l366 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 910 0 0 {name=Mdnbpbn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 880 0 1 {name=l367 lab=cdn_bb}
C {lab_pin.sym} 7680 910 0 0 {name=l368 lab=sdbb}
C {lab_pin.sym} 7720 940 0 1 {name=l369 lab=VREFP}
C {lab_pin.sym} 7720 910 0 1 {name=l370 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7780 910 0 0 {name=Mdnbpbp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7800 940 0 1 {name=l371 lab=VREFP}
C {lab_pin.sym} 7760 910 0 0 {name=l372 lab=sdbib}
C {lab_pin.sym} 7800 880 0 1 {name=l373 lab=cdn_bb}
C {lab_pin.sym} 7800 910 0 1 {name=l374 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 1040 0 0 {name=Mdnbnb l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 1010 0 1 {name=l375 lab=cdn_bb}
C {lab_pin.sym} 7680 1040 0 0 {name=l376 lab=sdb}
C {lab_pin.sym} 7720 1070 0 1 {name=l377 lab=VREFN}
C {lab_pin.sym} 7720 1040 0 1 {name=l378 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 1170 0 0 {name=Mdnbcbn l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 1140 0 1 {name=l379 lab=cdn_bb}
C {lab_pin.sym} 7680 1170 0 0 {name=l380 lab=tb}
C {lab_pin.sym} 7720 1200 0 1 {name=l381 lab=VCM}
C {lab_pin.sym} 7720 1170 0 1 {name=l382 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7780 1170 0 0 {name=Mdnbcbp l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7800 1200 0 1 {name=l383 lab=VCM}
C {lab_pin.sym} 7760 1170 0 0 {name=l384 lab=tib}
C {lab_pin.sym} 7800 1140 0 1 {name=l385 lab=cdn_bb}
C {lab_pin.sym} 7800 1170 0 1 {name=l386 lab=VDD}
T {bank B feedback capacitor exchange} 8400 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 0 0 0 {name=Mfxo0bn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 -30 0 1 {name=l387 lab=cfx_ob}
C {lab_pin.sym} 8380 0 0 0 {name=l388 lab=c0b}
C {lab_pin.sym} 8420 30 0 1 {name=l389 lab=OUTP}
C {lab_pin.sym} 8420 0 0 1 {name=l390 lab=VSS}
T {to OUTP straight} 8550 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8480 0 0 0 {name=Mfxo0bp l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8500 30 0 1 {name=l391 lab=OUTP}
C {lab_pin.sym} 8460 0 0 0 {name=l392 lab=c0ib}
C {lab_pin.sym} 8500 -30 0 1 {name=l393 lab=cfx_ob}
C {lab_pin.sym} 8500 0 0 1 {name=l394 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 130 0 0 {name=Mfxs0b l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 100 0 1 {name=l395 lab=cfx_sb}
C {lab_pin.sym} 8380 130 0 0 {name=l396 lab=c0b}
C {lab_pin.sym} 8420 160 0 1 {name=l397 lab=SUMN}
C {lab_pin.sym} 8420 130 0 1 {name=l398 lab=VSS}
T {to SUMN straight} 8550 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 260 0 0 {name=Mfxo1bn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 230 0 1 {name=l399 lab=cfx_ob}
C {lab_pin.sym} 8380 260 0 0 {name=l400 lab=c1b}
C {lab_pin.sym} 8420 290 0 1 {name=l401 lab=OUTN}
C {lab_pin.sym} 8420 260 0 1 {name=l402 lab=VSS}
T {to OUTN exchanged} 8550 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8480 260 0 0 {name=Mfxo1bp l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8500 290 0 1 {name=l403 lab=OUTN}
C {lab_pin.sym} 8460 260 0 0 {name=l404 lab=c1ib}
C {lab_pin.sym} 8500 230 0 1 {name=l405 lab=cfx_ob}
C {lab_pin.sym} 8500 260 0 1 {name=l406 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 390 0 0 {name=Mfxs1b l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 360 0 1 {name=l407 lab=cfx_sb}
C {lab_pin.sym} 8380 390 0 0 {name=l408 lab=c1b}
C {lab_pin.sym} 8420 420 0 1 {name=l409 lab=SUMP}
C {lab_pin.sym} 8420 390 0 1 {name=l410 lab=VSS}
T {to SUMP exchanged} 8550 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 520 0 0 {name=Mfyo0bn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 490 0 1 {name=l411 lab=cfy_ob}
C {lab_pin.sym} 8380 520 0 0 {name=l412 lab=c0b}
C {lab_pin.sym} 8420 550 0 1 {name=l413 lab=OUTN}
C {lab_pin.sym} 8420 520 0 1 {name=l414 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8480 520 0 0 {name=Mfyo0bp l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8500 550 0 1 {name=l415 lab=OUTN}
C {lab_pin.sym} 8460 520 0 0 {name=l416 lab=c0ib}
C {lab_pin.sym} 8500 490 0 1 {name=l417 lab=cfy_ob}
C {lab_pin.sym} 8500 520 0 1 {name=l418 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 650 0 0 {name=Mfys0b l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 620 0 1 {name=l419 lab=cfy_sb}
C {lab_pin.sym} 8380 650 0 0 {name=l420 lab=c0b}
C {lab_pin.sym} 8420 680 0 1 {name=l421 lab=SUMP}
C {lab_pin.sym} 8420 650 0 1 {name=l422 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 780 0 0 {name=Mfyo1bn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 750 0 1 {name=l423 lab=cfy_ob}
C {lab_pin.sym} 8380 780 0 0 {name=l424 lab=c1b}
C {lab_pin.sym} 8420 810 0 1 {name=l425 lab=OUTP}
C {lab_pin.sym} 8420 780 0 1 {name=l426 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8480 780 0 0 {name=Mfyo1bp l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8500 810 0 1 {name=l427 lab=OUTP}
C {lab_pin.sym} 8460 780 0 0 {name=l428 lab=c1ib}
C {lab_pin.sym} 8500 750 0 1 {name=l429 lab=cfy_ob}
C {lab_pin.sym} 8500 780 0 1 {name=l430 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 910 0 0 {name=Mfys1b l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 880 0 1 {name=l431 lab=cfy_sb}
C {lab_pin.sym} 8380 910 0 0 {name=l432 lab=c1b}
C {lab_pin.sym} 8420 940 0 1 {name=l433 lab=SUMN}
C {lab_pin.sym} 8420 910 0 1 {name=l434 lab=VSS}
