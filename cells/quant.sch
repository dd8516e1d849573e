v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* quant.sch                   StrongARM comparator and output latch
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=INN}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=CLK}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=DP}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=DN}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=Q}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=QB}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VSS}
T {StrongARM core} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -510 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -480 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 180 -480 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 220 -510 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -480 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -480 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -450 0 1 {name=l9 lab=XP}
C {lab_pin.sym} 380 -480 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 420 -510 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -480 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -480 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -450 0 1 {name=l13 lab=XN}
C {lab_pin.sym} 580 -480 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 620 -510 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -480 0 1 {name=l16 lab=VDD}
T {precharge, 6 ns available, gate at full swing} 700 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} -20 -320 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} 20 -350 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 -320 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 180 -320 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 220 -350 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 220 -320 0 1 {name=l24 lab=VDD}
T {rail-to-rail gates, so minimum length} 260 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} -20 -180 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 20 -150 0 1 {name=l27 lab=XP}
C {lab_pin.sym} 20 -180 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -180 0 0 {name=M4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 180 -180 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 220 -150 0 1 {name=l31 lab=XN}
C {lab_pin.sym} 220 -180 0 1 {name=l32 lab=VSS}
T {sources start at VDD with body bias, L 0.3 um turns on 0.13 V earlier} 260 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M1 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l33 lab=XP}
C {lab_pin.sym} -20 -40 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 20 -10 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 20 -40 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 0 {name=M2 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l37 lab=XN}
C {lab_pin.sym} 180 -40 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 220 -10 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 220 -40 0 1 {name=l40 lab=VSS}
T {L 0.5 um puts the threshold at 0.35 V at slow_cold, 6 um2 each against offset} 260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MT l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 80 100 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 120 130 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l44 lab=VSS}
T {clock switch at full swing, 8 um for the 0.7 ns decision at slow corners} 160 90 0 0 0.2 0.2 {}
T {decided outputs and SR latch} 1000 -360 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 -280 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 -280 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 1040 -280 0 1 {name=l46 lab=DP}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 -160 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 -160 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 1040 -160 0 1 {name=l48 lab=DN}
T {each drives 8 gates in the banks} 1100 -230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 -280 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 -280 0 0 {name=l49 lab=DP}
C {lab_pin.sym} 1340 -280 0 1 {name=l50 lab=SET_N}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 -160 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 -160 0 0 {name=l51 lab=DN}
C {lab_pin.sym} 1340 -160 0 1 {name=l52 lab=RESET_N}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 -280 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 -300 0 0 {name=l53 lab=SET_N}
C {lab_pin.sym} 1540 -260 0 0 {name=l54 lab=QB}
C {lab_pin.sym} 1660 -280 0 1 {name=l55 lab=Q}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 -160 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 -180 0 0 {name=l56 lab=RESET_N}
C {lab_pin.sym} 1540 -140 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 1660 -160 0 1 {name=l58 lab=QB}
T {holds the last decision through precharge} 1500 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -280 0 0 {name=C1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1900 -310 0 1 {name=l59 lab=DP}
C {lab_pin.sym} 1900 -250 0 1 {name=l60 lab=VSS}
T {wire estimate to bank1 and bank2} 1930 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -280 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2000 -310 0 1 {name=l61 lab=DN}
C {lab_pin.sym} 2000 -250 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 -120 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 -150 0 1 {name=l63 lab=Q}
C {lab_pin.sym} 1900 -90 0 1 {name=l64 lab=VSS}
T {wire estimate to DOUT and test logic} 1930 -130 0 0 0.2 0.2 {}
