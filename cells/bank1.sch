v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* bank1.sch                   Two capacitor banks of the first resonator
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Port order is the order of the pins below.} -600 -470 0 0 0.3 0.3 {}
T {Fingers are 8 um wide at most, because the kit devices carry less current per micron in wider single fingers.} -600 -520 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VINP}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VINN}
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
C {iopin.sym} -600 0 0 0 {name=p21 lab=TEST_EN}
C {iopin.sym} -600 20 0 0 {name=p22 lab=TONE}
C {iopin.sym} -600 40 0 0 {name=p23 lab=VDD}
C {iopin.sym} -600 60 0 0 {name=p24 lab=VSS}
T {shared test-mode inverters} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=Xtenb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l25 lab=TEST_EN}
C {lab_pin.sym} 40 0 0 1 {name=l26 lab=ten_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 130 0 0 {name=Xtoneb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 130 0 0 {name=l27 lab=TONE}
C {lab_pin.sym} 40 130 0 1 {name=l28 lab=tone_b}
T {summing-node and output wiring} 700 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=Cwsp model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=SUMP}
C {lab_pin.sym} 700 30 0 0 {name=l30 lab=VSS}
T {estimate, summing node runs past both banks} 850 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 130 0 0 {name=Cwsn model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 700 100 0 0 {name=l31 lab=SUMN}
C {lab_pin.sym} 700 160 0 0 {name=l32 lab=VSS}
T {estimate, matched to SUMP} 850 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 260 0 0 {name=Cwop model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 230 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 700 290 0 0 {name=l34 lab=VSS}
T {estimate, output runs to both banks and R2} 850 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 390 0 0 {name=Cwon model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 360 0 0 {name=l35 lab=OUTN}
C {lab_pin.sym} 700 420 0 0 {name=l36 lab=VSS}
T {estimate, matched to OUTP} 850 370 0 0 0.25 0.25 {}
T {bank A control, window WA and exchange XA} 1400 -90 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 0 0 0 {name=Xxba VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 0 0 0 {name=l37 lab=XA}
C {lab_pin.sym} 1440 0 0 1 {name=l38 lab=xba}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1400 130 0 0 {name=Xta VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 110 0 0 {name=l39 lab=P1}
C {lab_pin.sym} 1340 150 0 0 {name=l40 lab=WA}
C {lab_pin.sym} 1460 130 0 1 {name=l41 lab=ta}
T {transfer} 1550 110 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1400 260 0 0 {name=Xtea VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 240 0 0 {name=l42 lab=P1E}
C {lab_pin.sym} 1340 280 0 0 {name=l43 lab=WA}
C {lab_pin.sym} 1460 260 0 1 {name=l44 lab=tea}
T {transfer, top plates open early} 1550 240 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1400 390 0 0 {name=Xtda VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 370 0 0 {name=l45 lab=ta}
C {lab_pin.sym} 1340 410 0 0 {name=l46 lab=D}
C {lab_pin.sym} 1460 390 0 1 {name=l47 lab=tda}
T {DAC by the decided bit} 1550 370 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1400 520 0 0 {name=Xtdia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 520 0 0 {name=l48 lab=tda}
C {lab_pin.sym} 1440 520 0 1 {name=l49 lab=tdia}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1400 650 0 0 {name=Xtdba VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 630 0 0 {name=l50 lab=ta}
C {lab_pin.sym} 1340 670 0 0 {name=l51 lab=DB}
C {lab_pin.sym} 1460 650 0 1 {name=l52 lab=tdba}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1400 780 0 0 {name=Xtdbia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 780 0 0 {name=l53 lab=tdba}
C {lab_pin.sym} 1440 780 0 1 {name=l54 lab=tdbia}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1400 910 0 0 {name=Xsa VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 890 0 0 {name=l55 lab=P2}
C {lab_pin.sym} 1340 930 0 0 {name=l56 lab=WA}
C {lab_pin.sym} 1460 910 0 1 {name=l57 lab=sa}
T {sample} 1550 890 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1400 1040 0 0 {name=Xsea VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 1020 0 0 {name=l58 lab=P2E}
C {lab_pin.sym} 1340 1060 0 0 {name=l59 lab=WA}
C {lab_pin.sym} 1460 1040 0 1 {name=l60 lab=sea}
T {sample, top plates open early} 1550 1020 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1400 1170 0 0 {name=Xsina VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 1150 0 0 {name=l61 lab=sa}
C {lab_pin.sym} 1340 1190 0 0 {name=l62 lab=ten_b}
C {lab_pin.sym} 1460 1170 0 1 {name=l63 lab=sina}
T {input in normal mode} 1550 1150 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 1300 0 0 {name=Xsinia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 1300 0 0 {name=l64 lab=sina}
C {lab_pin.sym} 1440 1300 0 1 {name=l65 lab=sinia}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1400 1430 0 0 {name=Xscma VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 1410 0 0 {name=l66 lab=sa}
C {lab_pin.sym} 1340 1450 0 0 {name=l67 lab=TEST_EN}
C {lab_pin.sym} 1460 1430 0 1 {name=l68 lab=scma}
T {VCM in test mode} 1550 1410 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 1560 0 0 {name=Xscmia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 1560 0 0 {name=l69 lab=scma}
C {lab_pin.sym} 1440 1560 0 1 {name=l70 lab=scmia}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1400 1690 0 0 {name=Xctsa VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 1670 0 0 {name=l71 lab=tea}
C {lab_pin.sym} 1340 1710 0 0 {name=l72 lab=TEST_EN}
C {lab_pin.sym} 1460 1690 0 1 {name=l73 lab=ctsa}
T {Ct on the summing node in test mode only} 1550 1670 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2100 0 0 0 {name=Xctva VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2040 -20 0 0 {name=l74 lab=sea}
C {lab_pin.sym} 2040 20 0 0 {name=l75 lab=ten_b}
C {lab_pin.sym} 2160 0 0 1 {name=l76 lab=ctva}
T {Ct top held at VCMI in normal mode} 2250 -20 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2100 130 0 0 {name=Xctba VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2040 110 0 0 {name=l77 lab=ta}
C {lab_pin.sym} 2040 150 0 0 {name=l78 lab=ten_b}
C {lab_pin.sym} 2160 130 0 1 {name=l79 lab=ctba}
T {Ct bottom held at VCM in normal mode} 2250 110 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 260 0 0 {name=Xctbia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2060 260 0 0 {name=l80 lab=ctba}
C {lab_pin.sym} 2140 260 0 1 {name=l81 lab=ctbia}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 2100 390 0 0 {name=Xstpa VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2040 350 0 0 {name=l82 lab=sa}
C {lab_pin.sym} 2040 390 0 0 {name=l83 lab=TEST_EN}
C {lab_pin.sym} 2040 430 0 0 {name=l84 lab=TONE}
C {lab_pin.sym} 2160 390 0 1 {name=l85 lab=stpa}
T {tone +} 2250 370 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 520 0 0 {name=Xstpia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2060 520 0 0 {name=l86 lab=stpa}
C {lab_pin.sym} 2140 520 0 1 {name=l87 lab=stpia}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 2100 650 0 0 {name=Xstna VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2040 610 0 0 {name=l88 lab=sa}
C {lab_pin.sym} 2040 650 0 0 {name=l89 lab=TEST_EN}
C {lab_pin.sym} 2040 690 0 0 {name=l90 lab=tone_b}
C {lab_pin.sym} 2160 650 0 1 {name=l91 lab=stna}
T {tone -} 2250 630 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 780 0 0 {name=Xstnia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2060 780 0 0 {name=l92 lab=stna}
C {lab_pin.sym} 2140 780 0 1 {name=l93 lab=stnia}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 2100 910 0 0 {name=Xc0a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2040 890 0 0 {name=l94 lab=WA}
C {lab_pin.sym} 2040 930 0 0 {name=l95 lab=xba}
C {lab_pin.sym} 2160 910 0 1 {name=l96 lab=c0a}
T {feedback caps straight} 2250 890 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2100 1040 0 0 {name=Xc0ia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2060 1040 0 0 {name=l97 lab=c0a}
C {lab_pin.sym} 2140 1040 0 1 {name=l98 lab=c0ia}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 2100 1170 0 0 {name=Xc1a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2040 1150 0 0 {name=l99 lab=WA}
C {lab_pin.sym} 2040 1190 0 0 {name=l100 lab=XA}
C {lab_pin.sym} 2160 1170 0 1 {name=l101 lab=c1a}
T {feedback caps exchanged} 2250 1150 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2100 1300 0 0 {name=Xc1ia VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2060 1300 0 0 {name=l102 lab=c1a}
C {lab_pin.sym} 2140 1300 0 1 {name=l103 lab=c1ia}
T {bank A capacitors} 2800 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=Cs1pa model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l104 lab=csp_ta}
C {lab_pin.sym} 2800 30 0 0 {name=l105 lab=csp_ba}
T {Cs1 1.0 pF, sets k1 = Cs1/Cf1 = 0.4} 2950 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 130 0 0 {name=Cs1na model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 100 0 0 {name=l106 lab=csn_ta}
C {lab_pin.sym} 2800 160 0 0 {name=l107 lab=csn_ba}
T {Cs1, N side} 2950 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 260 0 0 {name=Ctpa model=cap_cmim w=15.22u l=15.22u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 230 0 0 {name=l108 lab=ctp_ta}
C {lab_pin.sym} 2800 290 0 0 {name=l109 lab=ctp_ba}
T {Ct 0.35 Cs1, tone at -6.1 dBFS} 2950 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 390 0 0 {name=Ctna model=cap_cmim w=15.22u l=15.22u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 360 0 0 {name=l110 lab=ctn_ta}
C {lab_pin.sym} 2800 420 0 0 {name=l111 lab=ctn_ba}
T {Ct, N side} 2950 370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 520 0 0 {name=Cf1xa model=cap_cmim w=40.77u l=40.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 490 0 0 {name=l112 lab=cfx_oa}
C {lab_pin.sym} 2800 550 0 0 {name=l113 lab=cfx_sa}
T {Cf1 2.5 pF, top plate on an output} 2950 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 650 0 0 {name=Cf1ya model=cap_cmim w=40.77u l=40.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 620 0 0 {name=l114 lab=cfy_oa}
C {lab_pin.sym} 2800 680 0 0 {name=l115 lab=cfy_sa}
T {Cf1, its exchange partner} 2950 630 0 0 0.25 0.25 {}
T {bank A sampling capacitor switches} 3500 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=Mcptsa l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l116 lab=csp_ta}
C {lab_pin.sym} 3480 0 0 0 {name=l117 lab=tea}
C {lab_pin.sym} 3520 30 0 1 {name=l118 lab=SUMN}
C {lab_pin.sym} 3520 0 0 1 {name=l119 lab=VSS}
T {top to SUMN, about 200 ohm in transfer} 3650 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 130 0 0 {name=Mcptva l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 100 0 1 {name=l120 lab=csp_ta}
C {lab_pin.sym} 3480 130 0 0 {name=l121 lab=sea}
C {lab_pin.sym} 3520 160 0 1 {name=l122 lab=VCMI}
C {lab_pin.sym} 3520 130 0 1 {name=l123 lab=VSS}
T {top to VCMI, opens first} 3650 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 260 0 0 {name=Mcpbian l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 230 0 1 {name=l124 lab=csp_ba}
C {lab_pin.sym} 3480 260 0 0 {name=l125 lab=sina}
C {lab_pin.sym} 3520 290 0 1 {name=l126 lab=VINP}
C {lab_pin.sym} 3520 260 0 1 {name=l127 lab=VSS}
T {input, 0.4 to 0.8 V} 3650 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 260 0 0 {name=Mcpbiap l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 290 0 1 {name=l128 lab=VINP}
C {lab_pin.sym} 3560 260 0 0 {name=l129 lab=sinia}
C {lab_pin.sym} 3600 230 0 1 {name=l130 lab=csp_ba}
C {lab_pin.sym} 3600 260 0 1 {name=l131 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 390 0 0 {name=Mcpbcan l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 360 0 1 {name=l132 lab=csp_ba}
C {lab_pin.sym} 3480 390 0 0 {name=l133 lab=scma}
C {lab_pin.sym} 3520 420 0 1 {name=l134 lab=VCM}
C {lab_pin.sym} 3520 390 0 1 {name=l135 lab=VSS}
T {VCM in test mode} 3650 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 390 0 0 {name=Mcpbcap l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 420 0 1 {name=l136 lab=VCM}
C {lab_pin.sym} 3560 390 0 0 {name=l137 lab=scmia}
C {lab_pin.sym} 3600 360 0 1 {name=l138 lab=csp_ba}
C {lab_pin.sym} 3600 390 0 1 {name=l139 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 520 0 0 {name=Mcpbpan l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 490 0 1 {name=l140 lab=csp_ba}
C {lab_pin.sym} 3480 520 0 0 {name=l141 lab=tda}
C {lab_pin.sym} 3520 550 0 1 {name=l142 lab=VREFP}
C {lab_pin.sym} 3520 520 0 1 {name=l143 lab=VSS}
T {VREFP, PMOS does the work at 0.8 V} 3650 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 520 0 0 {name=Mcpbpap l=0.3u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 550 0 1 {name=l144 lab=VREFP}
C {lab_pin.sym} 3560 520 0 0 {name=l145 lab=tdia}
C {lab_pin.sym} 3600 490 0 1 {name=l146 lab=csp_ba}
C {lab_pin.sym} 3600 520 0 1 {name=l147 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 650 0 0 {name=Mcpbna l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 620 0 1 {name=l148 lab=csp_ba}
C {lab_pin.sym} 3480 650 0 0 {name=l149 lab=tdba}
C {lab_pin.sym} 3520 680 0 1 {name=l150 lab=VREFN}
C {lab_pin.sym} 3520 650 0 1 {name=l151 lab=VSS}
T {VREFN, 0.4 V} 3650 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 780 0 0 {name=Mcntsa l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 750 0 1 {name=l152 lab=csn_ta}
C {lab_pin.sym} 3480 780 0 0 {name=l153 lab=tea}
C {lab_pin.sym} 3520 810 0 1 {name=l154 lab=SUMP}
C {lab_pin.sym} 3520 780 0 1 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 910 0 0 {name=Mcntva l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 880 0 1 {name=l156 lab=csn_ta}
C {lab_pin.sym} 3480 910 0 0 {name=l157 lab=sea}
C {lab_pin.sym} 3520 940 0 1 {name=l158 lab=VCMI}
C {lab_pin.sym} 3520 910 0 1 {name=l159 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1040 0 0 {name=Mcnbian l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1010 0 1 {name=l160 lab=csn_ba}
C {lab_pin.sym} 3480 1040 0 0 {name=l161 lab=sina}
C {lab_pin.sym} 3520 1070 0 1 {name=l162 lab=VINN}
C {lab_pin.sym} 3520 1040 0 1 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 1040 0 0 {name=Mcnbiap l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 1070 0 1 {name=l164 lab=VINN}
C {lab_pin.sym} 3560 1040 0 0 {name=l165 lab=sinia}
C {lab_pin.sym} 3600 1010 0 1 {name=l166 lab=csn_ba}
C {lab_pin.sym} 3600 1040 0 1 {name=l167 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1170 0 0 {name=Mcnbcan l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1140 0 1 {name=l168 lab=csn_ba}
C {lab_pin.sym} 3480 1170 0 0 {name=l169 lab=scma}
C {lab_pin.sym} 3520 1200 0 1 {name=l170 lab=VCM}
C {lab_pin.sym} 3520 1170 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 1170 0 0 {name=Mcnbcap l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 1200 0 1 {name=l172 lab=VCM}
C {lab_pin.sym} 3560 1170 0 0 {name=l173 lab=scmia}
C {lab_pin.sym} 3600 1140 0 1 {name=l174 lab=csn_ba}
C {lab_pin.sym} 3600 1170 0 1 {name=l175 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1300 0 0 {name=Mcnbpan l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1270 0 1 {name=l176 lab=csn_ba}
C {lab_pin.sym} 3480 1300 0 0 {name=l177 lab=tdba}
C {lab_pin.sym} 3520 1330 0 1 {name=l178 lab=VREFP}
C {lab_pin.sym} 3520 1300 0 1 {name=l179 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 1300 0 0 {name=Mcnbpap l=0.3u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 1330 0 1 {name=l180 lab=VREFP}
C {lab_pin.sym} 3560 1300 0 0 {name=l181 lab=tdbia}
C {lab_pin.sym} 3600 1270 0 1 {name=l182 lab=csn_ba}
C {lab_pin.sym} 3600 1300 0 1 {name=l183 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1430 0 0 {name=Mcnbna l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1400 0 1 {name=l184 lab=csn_ba}
C {lab_pin.sym} 3480 1430 0 0 {name=l185 lab=tda}
C {lab_pin.sym} 3520 1460 0 1 {name=l186 lab=VREFN}
C {lab_pin.sym} 3520 1430 0 1 {name=l187 lab=VSS}
T {bank A test capacitor switches} 4200 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=Mtptsa l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l188 lab=ctp_ta}
C {lab_pin.sym} 4180 0 0 0 {name=l189 lab=ctsa}
C {lab_pin.sym} 4220 30 0 1 {name=l190 lab=SUMN}
C {lab_pin.sym} 4220 0 0 1 {name=l191 lab=VSS}
T {off the summing node in normal mode} 4350 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 130 0 0 {name=Mtptva l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 100 0 1 {name=l192 lab=ctp_ta}
C {lab_pin.sym} 4180 130 0 0 {name=l193 lab=ctva}
C {lab_pin.sym} 4220 160 0 1 {name=l194 lab=VCMI}
C {lab_pin.sym} 4220 130 0 1 {name=l195 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 260 0 0 {name=Mtpbcan l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 230 0 1 {name=l196 lab=ctp_ba}
C {lab_pin.sym} 4180 260 0 0 {name=l197 lab=ctba}
C {lab_pin.sym} 4220 290 0 1 {name=l198 lab=VCM}
C {lab_pin.sym} 4220 260 0 1 {name=l199 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 260 0 0 {name=Mtpbcap l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 290 0 1 {name=l200 lab=VCM}
C {lab_pin.sym} 4260 260 0 0 {name=l201 lab=ctbia}
C {lab_pin.sym} 4300 230 0 1 {name=l202 lab=ctp_ba}
C {lab_pin.sym} 4300 260 0 1 {name=l203 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 390 0 0 {name=Mtpbpan l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 360 0 1 {name=l204 lab=ctp_ba}
C {lab_pin.sym} 4180 390 0 0 {name=l205 lab=stpa}
C {lab_pin.sym} 4220 420 0 1 {name=l206 lab=VREFP}
C {lab_pin.sym} 4220 390 0 1 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 390 0 0 {name=Mtpbpap l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 420 0 1 {name=l208 lab=VREFP}
C {lab_pin.sym} 4260 390 0 0 {name=l209 lab=stpia}
C {lab_pin.sym} 4300 360 0 1 {name=l210 lab=ctp_ba}
C {lab_pin.sym} 4300 390 0 1 {name=l211 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 520 0 0 {name=Mtpbna l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 490 0 1 {name=l212 lab=ctp_ba}
C {lab_pin.sym} 4180 520 0 0 {name=l213 lab=stna}
C {lab_pin.sym} 4220 550 0 1 {name=l214 lab=VREFN}
C {lab_pin.sym} 4220 520 0 1 {name=l215 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 650 0 0 {name=Mtntsa l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 620 0 1 {name=l216 lab=ctn_ta}
C {lab_pin.sym} 4180 650 0 0 {name=l217 lab=ctsa}
C {lab_pin.sym} 4220 680 0 1 {name=l218 lab=SUMP}
C {lab_pin.sym} 4220 650 0 1 {name=l219 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 780 0 0 {name=Mtntva l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 750 0 1 {name=l220 lab=ctn_ta}
C {lab_pin.sym} 4180 780 0 0 {name=l221 lab=ctva}
C {lab_pin.sym} 4220 810 0 1 {name=l222 lab=VCMI}
C {lab_pin.sym} 4220 780 0 1 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 910 0 0 {name=Mtnbcan l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 880 0 1 {name=l224 lab=ctn_ba}
C {lab_pin.sym} 4180 910 0 0 {name=l225 lab=ctba}
C {lab_pin.sym} 4220 940 0 1 {name=l226 lab=VCM}
C {lab_pin.sym} 4220 910 0 1 {name=l227 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 910 0 0 {name=Mtnbcap l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 940 0 1 {name=l228 lab=VCM}
C {lab_pin.sym} 4260 910 0 0 {name=l229 lab=ctbia}
C {lab_pin.sym} 4300 880 0 1 {name=l230 lab=ctn_ba}
C {lab_pin.sym} 4300 910 0 1 {name=l231 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1040 0 0 {name=Mtnbpan l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1010 0 1 {name=l232 lab=ctn_ba}
C {lab_pin.sym} 4180 1040 0 0 {name=l233 lab=stna}
C {lab_pin.sym} 4220 1070 0 1 {name=l234 lab=VREFP}
C {lab_pin.sym} 4220 1040 0 1 {name=l235 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 1040 0 0 {name=Mtnbpap l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 1070 0 1 {name=l236 lab=VREFP}
C {lab_pin.sym} 4260 1040 0 0 {name=l237 lab=stnia}
C {lab_pin.sym} 4300 1010 0 1 {name=l238 lab=ctn_ba}
C {lab_pin.sym} 4300 1040 0 1 {name=l239 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1170 0 0 {name=Mtnbna l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1140 0 1 {name=l240 lab=ctn_ba}
C {lab_pin.sym} 4180 1170 0 0 {name=l241 lab=stpa}
C {lab_pin.sym} 4220 1200 0 1 {name=l242 lab=VREFN}
C {lab_pin.sym} 4220 1170 0 1 {name=l243 lab=VSS}
T {bank A feedback capacitor exchange} 4900 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 0 0 0 {name=Mfxo0an l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 1 {name=l244 lab=cfx_oa}
C {lab_pin.sym} 4880 0 0 0 {name=l245 lab=c0a}
C {lab_pin.sym} 4920 30 0 1 {name=l246 lab=OUTP}
C {lab_pin.sym} 4920 0 0 1 {name=l247 lab=VSS}
T {to OUTP straight, mid-rail so NMOS-weighted and long} 5050 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 0 0 0 {name=Mfxo0ap l=0.3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5000 30 0 1 {name=l248 lab=OUTP}
C {lab_pin.sym} 4960 0 0 0 {name=l249 lab=c0ia}
C {lab_pin.sym} 5000 -30 0 1 {name=l250 lab=cfx_oa}
C {lab_pin.sym} 5000 0 0 1 {name=l251 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 130 0 0 {name=Mfxs0a l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 100 0 1 {name=l252 lab=cfx_sa}
C {lab_pin.sym} 4880 130 0 0 {name=l253 lab=c0a}
C {lab_pin.sym} 4920 160 0 1 {name=l254 lab=SUMN}
C {lab_pin.sym} 4920 130 0 1 {name=l255 lab=VSS}
T {to SUMN straight} 5050 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 260 0 0 {name=Mfxo1an l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 230 0 1 {name=l256 lab=cfx_oa}
C {lab_pin.sym} 4880 260 0 0 {name=l257 lab=c1a}
C {lab_pin.sym} 4920 290 0 1 {name=l258 lab=OUTN}
C {lab_pin.sym} 4920 260 0 1 {name=l259 lab=VSS}
T {to OUTN exchanged} 5050 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 260 0 0 {name=Mfxo1ap l=0.3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5000 290 0 1 {name=l260 lab=OUTN}
C {lab_pin.sym} 4960 260 0 0 {name=l261 lab=c1ia}
C {lab_pin.sym} 5000 230 0 1 {name=l262 lab=cfx_oa}
C {lab_pin.sym} 5000 260 0 1 {name=l263 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 390 0 0 {name=Mfxs1a l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 360 0 1 {name=l264 lab=cfx_sa}
C {lab_pin.sym} 4880 390 0 0 {name=l265 lab=c1a}
C {lab_pin.sym} 4920 420 0 1 {name=l266 lab=SUMP}
C {lab_pin.sym} 4920 390 0 1 {name=l267 lab=VSS}
T {to SUMP exchanged} 5050 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 520 0 0 {name=Mfyo0an l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 490 0 1 {name=l268 lab=cfy_oa}
C {lab_pin.sym} 4880 520 0 0 {name=l269 lab=c0a}
C {lab_pin.sym} 4920 550 0 1 {name=l270 lab=OUTN}
C {lab_pin.sym} 4920 520 0 1 {name=l271 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 520 0 0 {name=Mfyo0ap l=0.3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5000 550 0 1 {name=l272 lab=OUTN}
C {lab_pin.sym} 4960 520 0 0 {name=l273 lab=c0ia}
C {lab_pin.sym} 5000 490 0 1 {name=l274 lab=cfy_oa}
C {lab_pin.sym} 5000 520 0 1 {name=l275 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 650 0 0 {name=Mfys0a l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 620 0 1 {name=l276 lab=cfy_sa}
C {lab_pin.sym} 4880 650 0 0 {name=l277 lab=c0a}
C {lab_pin.sym} 4920 680 0 1 {name=l278 lab=SUMP}
C {lab_pin.sym} 4920 650 0 1 {name=l279 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 780 0 0 {name=Mfyo1an l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 750 0 1 {name=l280 lab=cfy_oa}
C {lab_pin.sym} 4880 780 0 0 {name=l281 lab=c1a}
C {lab_pin.sym} 4920 810 0 1 {name=l282 lab=OUTP}
C {lab_pin.sym} 4920 780 0 1 {name=l283 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 780 0 0 {name=Mfyo1ap l=0.3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5000 810 0 1 {name=l284 lab=OUTP}
C {lab_pin.sym} 4960 780 0 0 {name=l285 lab=c1ia}
C {lab_pin.sym} 5000 750 0 1 {name=l286 lab=cfy_oa}
C {lab_pin.sym} 5000 780 0 1 {name=l287 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 910 0 0 {name=Mfys1a l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 880 0 1 {name=l288 lab=cfy_sa}
C {lab_pin.sym} 4880 910 0 0 {name=l289 lab=c1a}
C {lab_pin.sym} 4920 940 0 1 {name=l290 lab=SUMN}
C {lab_pin.sym} 4920 910 0 1 {name=l291 lab=VSS}
T {bank B control, window WB and exchange XB} 5600 -90 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 5600 0 0 0 {name=Xxbb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5560 0 0 0 {name=l292 lab=XB}
C {lab_pin.sym} 5640 0 0 1 {name=l293 lab=xbb}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 5600 130 0 0 {name=Xtb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5540 110 0 0 {name=l294 lab=P1}
C {lab_pin.sym} 5540 150 0 0 {name=l295 lab=WB}
C {lab_pin.sym} 5660 130 0 1 {name=l296 lab=tb}
T {transfer} 5750 110 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 5600 260 0 0 {name=Xteb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5540 240 0 0 {name=l297 lab=P1E}
C {lab_pin.sym} 5540 280 0 0 {name=l298 lab=WB}
C {lab_pin.sym} 5660 260 0 1 {name=l299 lab=teb}
T {transfer, top plates open early} 5750 240 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 5600 390 0 0 {name=Xtdb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5540 370 0 0 {name=l300 lab=tb}
C {lab_pin.sym} 5540 410 0 0 {name=l301 lab=D}
C {lab_pin.sym} 5660 390 0 1 {name=l302 lab=tdb}
T {DAC by the decided bit} 5750 370 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 5600 520 0 0 {name=Xtdib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5560 520 0 0 {name=l303 lab=tdb}
C {lab_pin.sym} 5640 520 0 1 {name=l304 lab=tdib}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 5600 650 0 0 {name=Xtdbb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5540 630 0 0 {name=l305 lab=tb}
C {lab_pin.sym} 5540 670 0 0 {name=l306 lab=DB}
C {lab_pin.sym} 5660 650 0 1 {name=l307 lab=tdbb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 5600 780 0 0 {name=Xtdbib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5560 780 0 0 {name=l308 lab=tdbb}
C {lab_pin.sym} 5640 780 0 1 {name=l309 lab=tdbib}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 5600 910 0 0 {name=Xsb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5540 890 0 0 {name=l310 lab=P2}
C {lab_pin.sym} 5540 930 0 0 {name=l311 lab=WB}
C {lab_pin.sym} 5660 910 0 1 {name=l312 lab=sb}
T {sample} 5750 890 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 5600 1040 0 0 {name=Xseb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5540 1020 0 0 {name=l313 lab=P2E}
C {lab_pin.sym} 5540 1060 0 0 {name=l314 lab=WB}
C {lab_pin.sym} 5660 1040 0 1 {name=l315 lab=seb}
T {sample, top plates open early} 5750 1020 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 5600 1170 0 0 {name=Xsinb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5540 1150 0 0 {name=l316 lab=sb}
C {lab_pin.sym} 5540 1190 0 0 {name=l317 lab=ten_b}
C {lab_pin.sym} 5660 1170 0 1 {name=l318 lab=sinb}
T {input in normal mode} 5750 1150 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 5600 1300 0 0 {name=Xsinib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5560 1300 0 0 {name=l319 lab=sinb}
C {lab_pin.sym} 5640 1300 0 1 {name=l320 lab=sinib}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 5600 1430 0 0 {name=Xscmb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5540 1410 0 0 {name=l321 lab=sb}
C {lab_pin.sym} 5540 1450 0 0 {name=l322 lab=TEST_EN}
C {lab_pin.sym} 5660 1430 0 1 {name=l323 lab=scmb}
T {VCM in test mode} 5750 1410 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 5600 1560 0 0 {name=Xscmib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5560 1560 0 0 {name=l324 lab=scmb}
C {lab_pin.sym} 5640 1560 0 1 {name=l325 lab=scmib}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 5600 1690 0 0 {name=Xctsb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5540 1670 0 0 {name=l326 lab=teb}
C {lab_pin.sym} 5540 1710 0 0 {name=l327 lab=TEST_EN}
C {lab_pin.sym} 5660 1690 0 1 {name=l328 lab=ctsb}
T {Ct on the summing node in test mode only} 5750 1670 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 6300 0 0 0 {name=Xctvb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 6240 -20 0 0 {name=l329 lab=seb}
C {lab_pin.sym} 6240 20 0 0 {name=l330 lab=ten_b}
C {lab_pin.sym} 6360 0 0 1 {name=l331 lab=ctvb}
T {Ct top held at VCMI in normal mode} 6450 -20 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 6300 130 0 0 {name=Xctbb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 6240 110 0 0 {name=l332 lab=tb}
C {lab_pin.sym} 6240 150 0 0 {name=l333 lab=ten_b}
C {lab_pin.sym} 6360 130 0 1 {name=l334 lab=ctbb}
T {Ct bottom held at VCM in normal mode} 6450 110 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 6300 260 0 0 {name=Xctbib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 6260 260 0 0 {name=l335 lab=ctbb}
C {lab_pin.sym} 6340 260 0 1 {name=l336 lab=ctbib}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 6300 390 0 0 {name=Xstpb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 6240 350 0 0 {name=l337 lab=sb}
C {lab_pin.sym} 6240 390 0 0 {name=l338 lab=TEST_EN}
C {lab_pin.sym} 6240 430 0 0 {name=l339 lab=TONE}
C {lab_pin.sym} 6360 390 0 1 {name=l340 lab=stpb}
T {tone +} 6450 370 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 6300 520 0 0 {name=Xstpib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 6260 520 0 0 {name=l341 lab=stpb}
C {lab_pin.sym} 6340 520 0 1 {name=l342 lab=stpib}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 6300 650 0 0 {name=Xstnb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 6240 610 0 0 {name=l343 lab=sb}
C {lab_pin.sym} 6240 650 0 0 {name=l344 lab=TEST_EN}
C {lab_pin.sym} 6240 690 0 0 {name=l345 lab=tone_b}
C {lab_pin.sym} 6360 650 0 1 {name=l346 lab=stnb}
T {tone -} 6450 630 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 6300 780 0 0 {name=Xstnib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 6260 780 0 0 {name=l347 lab=stnb}
C {lab_pin.sym} 6340 780 0 1 {name=l348 lab=stnib}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 6300 910 0 0 {name=Xc0b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 6240 890 0 0 {name=l349 lab=WB}
C {lab_pin.sym} 6240 930 0 0 {name=l350 lab=xbb}
C {lab_pin.sym} 6360 910 0 1 {name=l351 lab=c0b}
T {feedback caps straight} 6450 890 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 6300 1040 0 0 {name=Xc0ib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 6260 1040 0 0 {name=l352 lab=c0b}
C {lab_pin.sym} 6340 1040 0 1 {name=l353 lab=c0ib}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 6300 1170 0 0 {name=Xc1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 6240 1150 0 0 {name=l354 lab=WB}
C {lab_pin.sym} 6240 1190 0 0 {name=l355 lab=XB}
C {lab_pin.sym} 6360 1170 0 1 {name=l356 lab=c1b}
T {feedback caps exchanged} 6450 1150 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 6300 1300 0 0 {name=Xc1ib VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 6260 1300 0 0 {name=l357 lab=c1b}
C {lab_pin.sym} 6340 1300 0 1 {name=l358 lab=c1ib}
T {bank B capacitors} 7000 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 7000 0 0 0 {name=Cs1pb model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 -30 0 0 {name=l359 lab=csp_tb}
C {lab_pin.sym} 7000 30 0 0 {name=l360 lab=csp_bb}
T {Cs1 1.0 pF, sets k1 = Cs1/Cf1 = 0.4} 7150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 7000 130 0 0 {name=Cs1nb model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 100 0 0 {name=l361 lab=csn_tb}
C {lab_pin.sym} 7000 160 0 0 {name=l362 lab=csn_bb}
T {Cs1, N side} 7150 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 7000 260 0 0 {name=Ctpb model=cap_cmim w=15.22u l=15.22u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 230 0 0 {name=l363 lab=ctp_tb}
C {lab_pin.sym} 7000 290 0 0 {name=l364 lab=ctp_bb}
T {Ct 0.35 Cs1, tone at -6.1 dBFS} 7150 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 7000 390 0 0 {name=Ctnb model=cap_cmim w=15.22u l=15.22u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 360 0 0 {name=l365 lab=ctn_tb}
C {lab_pin.sym} 7000 420 0 0 {name=l366 lab=ctn_bb}
T {Ct, N side} 7150 370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 7000 520 0 0 {name=Cf1xb model=cap_cmim w=40.77u l=40.77u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 490 0 0 {name=l367 lab=cfx_ob}
C {lab_pin.sym} 7000 550 0 0 {name=l368 lab=cfx_sb}
T {Cf1 2.5 pF, top plate on an output} 7150 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 7000 650 0 0 {name=Cf1yb model=cap_cmim w=40.77u l=40.77u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 620 0 0 {name=l369 lab=cfy_ob}
C {lab_pin.sym} 7000 680 0 0 {name=l370 lab=cfy_sb}
T {Cf1, its exchange partner} 7150 630 0 0 0.25 0.25 {}
T {bank B sampling capacitor switches} 7700 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 0 0 0 {name=Mcptsb l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 -30 0 1 {name=l371 lab=csp_tb}
C {lab_pin.sym} 7680 0 0 0 {name=l372 lab=teb}
C {lab_pin.sym} 7720 30 0 1 {name=l373 lab=SUMN}
C {lab_pin.sym} 7720 0 0 1 {name=l374 lab=VSS}
T {top to SUMN, about 200 ohm in transfer} 7850 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 130 0 0 {name=Mcptvb l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 100 0 1 {name=l375 lab=csp_tb}
C {lab_pin.sym} 7680 130 0 0 {name=l376 lab=seb}
C {lab_pin.sym} 7720 160 0 1 {name=l377 lab=VCMI}
C {lab_pin.sym} 7720 130 0 1 {name=l378 lab=VSS}
T {top to VCMI, opens first} 7850 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 260 0 0 {name=Mcpbibn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 230 0 1 {name=l379 lab=csp_bb}
C {lab_pin.sym} 7680 260 0 0 {name=l380 lab=sinb}
C {lab_pin.sym} 7720 290 0 1 {name=l381 lab=VINP}
C {lab_pin.sym} 7720 260 0 1 {name=l382 lab=VSS}
T {input, 0.4 to 0.8 V} 7850 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7780 260 0 0 {name=Mcpbibp l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7800 290 0 1 {name=l383 lab=VINP}
C {lab_pin.sym} 7760 260 0 0 {name=l384 lab=sinib}
C {lab_pin.sym} 7800 230 0 1 {name=l385 lab=csp_bb}
C {lab_pin.sym} 7800 260 0 1 {name=l386 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 390 0 0 {name=Mcpbcbn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 360 0 1 {name=l387 lab=csp_bb}
C {lab_pin.sym} 7680 390 0 0 {name=l388 lab=scmb}
C {lab_pin.sym} 7720 420 0 1 {name=l389 lab=VCM}
C {lab_pin.sym} 7720 390 0 1 {name=l390 lab=VSS}
T {VCM in test mode} 7850 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7780 390 0 0 {name=Mcpbcbp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7800 420 0 1 {name=l391 lab=VCM}
C {lab_pin.sym} 7760 390 0 0 {name=l392 lab=scmib}
C {lab_pin.sym} 7800 360 0 1 {name=l393 lab=csp_bb}
C {lab_pin.sym} 7800 390 0 1 {name=l394 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 520 0 0 {name=Mcpbpbn l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 490 0 1 {name=l395 lab=csp_bb}
C {lab_pin.sym} 7680 520 0 0 {name=l396 lab=tdb}
C {lab_pin.sym} 7720 550 0 1 {name=l397 lab=VREFP}
C {lab_pin.sym} 7720 520 0 1 {name=l398 lab=VSS}
T {VREFP, PMOS does the work at 0.8 V} 7850 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7780 520 0 0 {name=Mcpbpbp l=0.3u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7800 550 0 1 {name=l399 lab=VREFP}
C {lab_pin.sym} 7760 520 0 0 {name=l400 lab=tdib}
C {lab_pin.sym} 7800 490 0 1 {name=l401 lab=csp_bb}
C {lab_pin.sym} 7800 520 0 1 {name=l402 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 650 0 0 {name=Mcpbnb l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 620 0 1 {name=l403 lab=csp_bb}
C {lab_pin.sym} 7680 650 0 0 {name=l404 lab=tdbb}
C {lab_pin.sym} 7720 680 0 1 {name=l405 lab=VREFN}
C {lab_pin.sym} 7720 650 0 1 {name=l406 lab=VSS}
T {VREFN, 0.4 V} 7850 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 780 0 0 {name=Mcntsb l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 750 0 1 {name=l407 lab=csn_tb}
C {lab_pin.sym} 7680 780 0 0 {name=l408 lab=teb}
C {lab_pin.sym} 7720 810 0 1 {name=l409 lab=SUMP}
C {lab_pin.sym} 7720 780 0 1 {name=l410 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 910 0 0 {name=Mcntvb l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 880 0 1 {name=l411 lab=csn_tb}
C {lab_pin.sym} 7680 910 0 0 {name=l412 lab=seb}
C {lab_pin.sym} 7720 940 0 1 {name=l413 lab=VCMI}
C {lab_pin.sym} 7720 910 0 1 {name=l414 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 1040 0 0 {name=Mcnbibn l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 1010 0 1 {name=l415 lab=csn_bb}
C {lab_pin.sym} 7680 1040 0 0 {name=l416 lab=sinb}
C {lab_pin.sym} 7720 1070 0 1 {name=l417 lab=VINN}
C {lab_pin.sym} 7720 1040 0 1 {name=l418 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7780 1040 0 0 {name=Mcnbibp l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7800 1070 0 1 {name=l419 lab=VINN}
C {lab_pin.sym} 7760 1040 0 0 {name=l420 lab=sinib}
C {lab_pin.sym} 7800 1010 0 1 {name=l421 lab=csn_bb}
C {lab_pin.sym} 7800 1040 0 1 {name=l422 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 1170 0 0 {name=Mcnbcbn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 1140 0 1 {name=l423 lab=csn_bb}
C {lab_pin.sym} 7680 1170 0 0 {name=l424 lab=scmb}
C {lab_pin.sym} 7720 1200 0 1 {name=l425 lab=VCM}
C {lab_pin.sym} 7720 1170 0 1 {name=l426 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7780 1170 0 0 {name=Mcnbcbp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7800 1200 0 1 {name=l427 lab=VCM}
C {lab_pin.sym} 7760 1170 0 0 {name=l428 lab=scmib}
C {lab_pin.sym} 7800 1140 0 1 {name=l429 lab=csn_bb}
C {lab_pin.sym} 7800 1170 0 1 {name=l430 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 1300 0 0 {name=Mcnbpbn l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 1270 0 1 {name=l431 lab=csn_bb}
C {lab_pin.sym} 7680 1300 0 0 {name=l432 lab=tdbb}
C {lab_pin.sym} 7720 1330 0 1 {name=l433 lab=VREFP}
C {lab_pin.sym} 7720 1300 0 1 {name=l434 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7780 1300 0 0 {name=Mcnbpbp l=0.3u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7800 1330 0 1 {name=l435 lab=VREFP}
C {lab_pin.sym} 7760 1300 0 0 {name=l436 lab=tdbib}
C {lab_pin.sym} 7800 1270 0 1 {name=l437 lab=csn_bb}
C {lab_pin.sym} 7800 1300 0 1 {name=l438 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 1430 0 0 {name=Mcnbnb l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 1400 0 1 {name=l439 lab=csn_bb}
C {lab_pin.sym} 7680 1430 0 0 {name=l440 lab=tdb}
C {lab_pin.sym} 7720 1460 0 1 {name=l441 lab=VREFN}
C {lab_pin.sym} 7720 1430 0 1 {name=l442 lab=VSS}
T {bank B test capacitor switches} 8400 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 0 0 0 {name=Mtptsb l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 -30 0 1 {name=l443 lab=ctp_tb}
C {lab_pin.sym} 8380 0 0 0 {name=l444 lab=ctsb}
C {lab_pin.sym} 8420 30 0 1 {name=l445 lab=SUMN}
C {lab_pin.sym} 8420 0 0 1 {name=l446 lab=VSS}
T {off the summing node in normal mode} 8550 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 130 0 0 {name=Mtptvb l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 100 0 1 {name=l447 lab=ctp_tb}
C {lab_pin.sym} 8380 130 0 0 {name=l448 lab=ctvb}
C {lab_pin.sym} 8420 160 0 1 {name=l449 lab=VCMI}
C {lab_pin.sym} 8420 130 0 1 {name=l450 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 260 0 0 {name=Mtpbcbn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 230 0 1 {name=l451 lab=ctp_bb}
C {lab_pin.sym} 8380 260 0 0 {name=l452 lab=ctbb}
C {lab_pin.sym} 8420 290 0 1 {name=l453 lab=VCM}
C {lab_pin.sym} 8420 260 0 1 {name=l454 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8480 260 0 0 {name=Mtpbcbp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8500 290 0 1 {name=l455 lab=VCM}
C {lab_pin.sym} 8460 260 0 0 {name=l456 lab=ctbib}
C {lab_pin.sym} 8500 230 0 1 {name=l457 lab=ctp_bb}
C {lab_pin.sym} 8500 260 0 1 {name=l458 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 390 0 0 {name=Mtpbpbn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 360 0 1 {name=l459 lab=ctp_bb}
C {lab_pin.sym} 8380 390 0 0 {name=l460 lab=stpb}
C {lab_pin.sym} 8420 420 0 1 {name=l461 lab=VREFP}
C {lab_pin.sym} 8420 390 0 1 {name=l462 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8480 390 0 0 {name=Mtpbpbp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8500 420 0 1 {name=l463 lab=VREFP}
C {lab_pin.sym} 8460 390 0 0 {name=l464 lab=stpib}
C {lab_pin.sym} 8500 360 0 1 {name=l465 lab=ctp_bb}
C {lab_pin.sym} 8500 390 0 1 {name=l466 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 520 0 0 {name=Mtpbnb l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 490 0 1 {name=l467 lab=ctp_bb}
C {lab_pin.sym} 8380 520 0 0 {name=l468 lab=stnb}
C {lab_pin.sym} 8420 550 0 1 {name=l469 lab=VREFN}
C {lab_pin.sym} 8420 520 0 1 {name=l470 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 650 0 0 {name=Mtntsb l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 620 0 1 {name=l471 lab=ctn_tb}
C {lab_pin.sym} 8380 650 0 0 {name=l472 lab=ctsb}
C {lab_pin.sym} 8420 680 0 1 {name=l473 lab=SUMP}
C {lab_pin.sym} 8420 650 0 1 {name=l474 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 780 0 0 {name=Mtntvb l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 750 0 1 {name=l475 lab=ctn_tb}
C {lab_pin.sym} 8380 780 0 0 {name=l476 lab=ctvb}
C {lab_pin.sym} 8420 810 0 1 {name=l477 lab=VCMI}
C {lab_pin.sym} 8420 780 0 1 {name=l478 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 910 0 0 {name=Mtnbcbn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 880 0 1 {name=l479 lab=ctn_bb}
C {lab_pin.sym} 8380 910 0 0 {name=l480 lab=ctbb}
C {lab_pin.sym} 8420 940 0 1 {name=l481 lab=VCM}
C {lab_pin.sym} 8420 910 0 1 {name=l482 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8480 910 0 0 {name=Mtnbcbp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8500 940 0 1 {name=l483 lab=VCM}
C {lab_pin.sym} 8460 910 0 0 {name=l484 lab=ctbib}
C {lab_pin.sym} 8500 880 0 1 {name=l485 lab=ctn_bb}
C {lab_pin.sym} 8500 910 0 1 {name=l486 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 1040 0 0 {name=Mtnbpbn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 1010 0 1 {name=l487 lab=ctn_bb}
C {lab_pin.sym} 8380 1040 0 0 {name=l488 lab=stnb}
C {lab_pin.sym} 8420 1070 0 1 {name=l489 lab=VREFP}
C {lab_pin.sym} 8420 1040 0 1 {name=l490 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8480 1040 0 0 {name=Mtnbpbp l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8500 1070 0 1 {name=l491 lab=VREFP}
C {lab_pin.sym} 8460 1040 0 0 {name=l492 lab=stnib}
C {lab_pin.sym} 8500 1010 0 1 {name=l493 lab=ctn_bb}
C {lab_pin.sym} 8500 1040 0 1 {name=l494 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 1170 0 0 {name=Mtnbnb l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 1140 0 1 {name=l495 lab=ctn_bb}
C {lab_pin.sym} 8380 1170 0 0 {name=l496 lab=stpb}
C {lab_pin.sym} 8420 1200 0 1 {name=l497 lab=VREFN}
C {lab_pin.sym} 8420 1170 0 1 {name=l498 lab=VSS}
T {bank B feedback capacitor exchange} 9100 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 0 0 0 {name=Mfxo0bn l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9120 -30 0 1 {name=l499 lab=cfx_ob}
C {lab_pin.sym} 9080 0 0 0 {name=l500 lab=c0b}
C {lab_pin.sym} 9120 30 0 1 {name=l501 lab=OUTP}
C {lab_pin.sym} 9120 0 0 1 {name=l502 lab=VSS}
T {to OUTP straight, mid-rail so NMOS-weighted and long} 9250 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9180 0 0 0 {name=Mfxo0bp l=0.3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9200 30 0 1 {name=l503 lab=OUTP}
C {lab_pin.sym} 9160 0 0 0 {name=l504 lab=c0ib}
C {lab_pin.sym} 9200 -30 0 1 {name=l505 lab=cfx_ob}
C {lab_pin.sym} 9200 0 0 1 {name=l506 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 130 0 0 {name=Mfxs0b l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9120 100 0 1 {name=l507 lab=cfx_sb}
C {lab_pin.sym} 9080 130 0 0 {name=l508 lab=c0b}
C {lab_pin.sym} 9120 160 0 1 {name=l509 lab=SUMN}
C {lab_pin.sym} 9120 130 0 1 {name=l510 lab=VSS}
T {to SUMN straight} 9250 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 260 0 0 {name=Mfxo1bn l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9120 230 0 1 {name=l511 lab=cfx_ob}
C {lab_pin.sym} 9080 260 0 0 {name=l512 lab=c1b}
C {lab_pin.sym} 9120 290 0 1 {name=l513 lab=OUTN}
C {lab_pin.sym} 9120 260 0 1 {name=l514 lab=VSS}
T {to OUTN exchanged} 9250 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9180 260 0 0 {name=Mfxo1bp l=0.3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9200 290 0 1 {name=l515 lab=OUTN}
C {lab_pin.sym} 9160 260 0 0 {name=l516 lab=c1ib}
C {lab_pin.sym} 9200 230 0 1 {name=l517 lab=cfx_ob}
C {lab_pin.sym} 9200 260 0 1 {name=l518 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 390 0 0 {name=Mfxs1b l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9120 360 0 1 {name=l519 lab=cfx_sb}
C {lab_pin.sym} 9080 390 0 0 {name=l520 lab=c1b}
C {lab_pin.sym} 9120 420 0 1 {name=l521 lab=SUMP}
C {lab_pin.sym} 9120 390 0 1 {name=l522 lab=VSS}
T {to SUMP exchanged} 9250 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 520 0 0 {name=Mfyo0bn l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9120 490 0 1 {name=l523 lab=cfy_ob}
C {lab_pin.sym} 9080 520 0 0 {name=l524 lab=c0b}
C {lab_pin.sym} 9120 550 0 1 {name=l525 lab=OUTN}
C {lab_pin.sym} 9120 520 0 1 {name=l526 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9180 520 0 0 {name=Mfyo0bp l=0.3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9200 550 0 1 {name=l527 lab=OUTN}
C {lab_pin.sym} 9160 520 0 0 {name=l528 lab=c0ib}
C {lab_pin.sym} 9200 490 0 1 {name=l529 lab=cfy_ob}
C {lab_pin.sym} 9200 520 0 1 {name=l530 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 650 0 0 {name=Mfys0b l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9120 620 0 1 {name=l531 lab=cfy_sb}
C {lab_pin.sym} 9080 650 0 0 {name=l532 lab=c0b}
C {lab_pin.sym} 9120 680 0 1 {name=l533 lab=SUMP}
C {lab_pin.sym} 9120 650 0 1 {name=l534 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 780 0 0 {name=Mfyo1bn l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9120 750 0 1 {name=l535 lab=cfy_ob}
C {lab_pin.sym} 9080 780 0 0 {name=l536 lab=c1b}
C {lab_pin.sym} 9120 810 0 1 {name=l537 lab=OUTP}
C {lab_pin.sym} 9120 780 0 1 {name=l538 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9180 780 0 0 {name=Mfyo1bp l=0.3u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9200 810 0 1 {name=l539 lab=OUTP}
C {lab_pin.sym} 9160 780 0 0 {name=l540 lab=c1ib}
C {lab_pin.sym} 9200 750 0 1 {name=l541 lab=cfy_ob}
C {lab_pin.sym} 9200 780 0 1 {name=l542 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 910 0 0 {name=Mfys1b l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9120 880 0 1 {name=l543 lab=cfy_sb}
C {lab_pin.sym} 9080 910 0 0 {name=l544 lab=c1b}
C {lab_pin.sym} 9120 940 0 1 {name=l545 lab=SUMN}
C {lab_pin.sym} 9120 910 0 1 {name=l546 lab=VSS}
