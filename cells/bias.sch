v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* bias.sch                    OTA bias lines mirrored from IBIAS
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VBP}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VBPC}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=VBNC}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VBN}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=VSS}
T {Every line is mirrored from the 20 uA at IBIAS and nothing here is self-biased,
so the cell needs no start-up circuit. Mirror devices use the same finger width
as their OTA counterparts (VBP 5 um, VBN 4 um).} -400 -460 0 0 0.25 0.25 {}
T {input} 640 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 720 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 680 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 720 0 0 1 {name=l4 lab=VSS}
T {takes the 20 uA, one VBN unit} 770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 130 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 100 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 720 160 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 680 130 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 720 130 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l9 lab=VBPC}
C {lab_pin.sym} 720 290 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 680 260 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 720 260 0 1 {name=l12 lab=VSS}
T {PMOS lines} 1340 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M4 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l13 lab=p1}
C {lab_pin.sym} 1420 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=VDD}
T {two VBP units of 5 um: 10 uA per finger} 1470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 130 0 0 {name=M5 l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 160 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} 1420 100 0 1 {name=l18 lab=p1}
C {lab_pin.sym} 1380 130 0 0 {name=l19 lab=VBPC}
C {lab_pin.sym} 1420 130 0 1 {name=l20 lab=VDD}
T {cascode puts M4 at the voltage of the OTA sources} 1470 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=M6 l=0.5u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l21 lab=VBPC}
C {lab_pin.sym} 1420 230 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1380 260 0 0 {name=l23 lab=VBPC}
C {lab_pin.sym} 1420 260 0 1 {name=l24 lab=VDD}
T {narrow: leaves about 0.2 V across the top sources} 1470 250 0 0 0.2 0.2 {}
T {NMOS lines} 2040 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M7 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l25 lab=p2}
C {lab_pin.sym} 2120 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 2120 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 130 0 0 {name=M8 l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 160 0 1 {name=l29 lab=VBN}
C {lab_pin.sym} 2120 100 0 1 {name=l30 lab=p2}
C {lab_pin.sym} 2080 130 0 0 {name=l31 lab=VBPC}
C {lab_pin.sym} 2120 130 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=M9 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l33 lab=VBN}
C {lab_pin.sym} 2120 290 0 1 {name=l34 lab=n2}
C {lab_pin.sym} 2080 260 0 0 {name=l35 lab=VBNC}
C {lab_pin.sym} 2120 260 0 1 {name=l36 lab=VSS}
T {cascode puts M10 at the folding-node voltage} 2170 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 390 0 0 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 360 0 1 {name=l37 lab=n2}
C {lab_pin.sym} 2120 420 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 2080 390 0 0 {name=l39 lab=VBN}
C {lab_pin.sym} 2120 390 0 1 {name=l40 lab=VSS}
T {one VBN unit of 4 um: 20 uA per finger} 2170 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=M11 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l41 lab=VBNC}
C {lab_pin.sym} 2120 490 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2080 520 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 2120 520 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 650 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 620 0 1 {name=l45 lab=VBNC}
C {lab_pin.sym} 2120 680 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2080 650 0 0 {name=l47 lab=VBNC}
C {lab_pin.sym} 2120 650 0 1 {name=l48 lab=VSS}
T {narrow: sets the folding nodes near 0.21 V} 2170 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 780 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l49 lab=VBP}
C {lab_pin.sym} 2100 810 0 1 {name=l50 lab=VSS}
T {estimate, line to both OTAs} 2170 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 910 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2100 880 0 1 {name=l51 lab=VBPC}
C {lab_pin.sym} 2100 940 0 1 {name=l52 lab=VSS}
T {estimate, line to both OTAs} 2170 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1040 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 1 {name=l53 lab=VBNC}
C {lab_pin.sym} 2100 1070 0 1 {name=l54 lab=VSS}
T {estimate, line to both OTAs} 2170 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1170 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2100 1140 0 1 {name=l55 lab=VBN}
C {lab_pin.sym} 2100 1200 0 1 {name=l56 lab=VSS}
T {estimate, line to both OTAs} 2170 1160 0 0 0.2 0.2 {}
T {decoupling} 640 700 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 700 810 0 0 {name=CIB model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 700 780 0 0 {name=l57 lab=IBIAS}
C {lab_pin.sym} 700 840 0 0 {name=l58 lab=VSS}
T {2 pF holds the bias input against coupling from the clock lines, and keeps the trapezoidal rule from ringing on it} 770 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 940 0 0 {name=CBNC model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 700 910 0 0 {name=l59 lab=VBNC}
C {lab_pin.sym} 700 970 0 0 {name=l60 lab=VSS}
T {2 pF: the 1 um diode leaves VBNC near 9 kOhm with only gate load, and each HOLD edge kicked it and the boosters' reference by about 20 mV} 770 930 0 0 0.2 0.2 {}
