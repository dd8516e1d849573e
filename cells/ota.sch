v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* ota.sch                     Folded-cascode OTA of the first resonator
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VCM}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=HOLD}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=REFRESH}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=VBP}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=VBPC}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=VBNC}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VBN}
C {iopin.sym} -400 20 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p13 lab=VSS}
T {Phases: the first resonator ties HOLD to P1 (its transfer phase) and REFRESH to P2,
the second ties HOLD to P2 and REFRESH to P1. During HOLD the refreshed capacitors
sit across outputs and control node, during REFRESH they charge between VCM and cmref.} -400 -460 0 0 0.25 0.25 {}
T {The control node holds charge only, so a bench must give it an initial level.
PMOS fingers stay at 10 um or less: the kit model loses current in wider PMOS fingers.} -400 -390 0 0 0.25 0.25 {}
T {input pair and tail} 640 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M0 l=0.5u w=480u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l1 lab=cs}
C {lab_pin.sym} 720 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 720 0 0 1 {name=l4 lab=VDD}
T {tail, 96 fingers of the VBP unit (10 uA each): slews the largest step of Cs1 and Cd1 with 1 ns left to settle} 770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 130 0 0 {name=M1 l=0.2u w=250u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 160 0 1 {name=l5 lab=fn}
C {lab_pin.sym} 720 100 0 1 {name=l6 lab=cs}
C {lab_pin.sym} 680 130 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 720 130 0 1 {name=l8 lab=cs}
T {input pair at 0.25 V common mode, 10 um fingers: gm for about 300 MHz crossover at slow_hot} 770 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=M2 l=0.2u w=250u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l9 lab=fp}
C {lab_pin.sym} 720 230 0 1 {name=l10 lab=cs}
C {lab_pin.sym} 680 260 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 720 260 0 1 {name=l12 lab=cs}
T {matched to M1} 770 250 0 0 0.2 0.2 {}
T {folded cascode} 1340 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M3 l=0.5u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l13 lab=tp}
C {lab_pin.sym} 1420 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=VDD}
T {top source, 60 VBP units: 600 uA so the folded branch never starves while the pair slews} 1470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 130 0 0 {name=M4 l=0.5u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 160 0 1 {name=l17 lab=tn}
C {lab_pin.sym} 1420 100 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1380 130 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 1420 130 0 1 {name=l20 lab=VDD}
T {matched to M3} 1470 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=M5 l=0.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 1420 230 0 1 {name=l22 lab=tp}
C {lab_pin.sym} 1380 260 0 0 {name=l23 lab=VBPC}
C {lab_pin.sym} 1420 260 0 1 {name=l24 lab=VDD}
T {wide for a low saturation voltage at 0.83 V out, 10 um fingers} 1470 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 390 0 0 {name=M6 l=0.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 1 {name=l25 lab=OUTN}
C {lab_pin.sym} 1420 360 0 1 {name=l26 lab=tn}
C {lab_pin.sym} 1380 390 0 0 {name=l27 lab=VBPC}
C {lab_pin.sym} 1420 390 0 1 {name=l28 lab=VDD}
T {matched to M5} 1470 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=M7 l=0.3u w=90u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 1420 550 0 1 {name=l30 lab=fp}
C {lab_pin.sym} 1380 520 0 0 {name=l31 lab=gp}
C {lab_pin.sym} 1420 520 0 1 {name=l32 lab=VSS}
T {boosted cascode, L 0.3 keeps the booster load small, 90 um keeps it saturated at the lowest output at slow_hot} 1470 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 650 0 0 {name=M8 l=0.3u w=90u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 620 0 1 {name=l33 lab=OUTN}
C {lab_pin.sym} 1420 680 0 1 {name=l34 lab=fn}
C {lab_pin.sym} 1380 650 0 0 {name=l35 lab=gn}
C {lab_pin.sym} 1420 650 0 1 {name=l36 lab=VSS}
T {matched to M7} 1470 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 780 0 0 {name=M9 l=1u w=168u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l37 lab=fp}
C {lab_pin.sym} 1420 810 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1380 780 0 0 {name=l39 lab=VBN}
C {lab_pin.sym} 1420 780 0 1 {name=l40 lab=VSS}
T {fixed sink, 42 VBN units (20 uA each): the top current plus half the tail, less the controlled sink} 1470 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 910 0 0 {name=M10 l=1u w=168u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 880 0 1 {name=l41 lab=fn}
C {lab_pin.sym} 1420 940 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1380 910 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} 1420 910 0 1 {name=l44 lab=VSS}
T {matched to M9} 1470 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1040 0 0 {name=M11 l=0.5u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 1 {name=l45 lab=fp}
C {lab_pin.sym} 1420 1070 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1380 1040 0 0 {name=l47 lab=ctrl}
C {lab_pin.sym} 1420 1040 0 1 {name=l48 lab=VSS}
T {sink under common-mode control, L 0.5 keeps the control node light} 1470 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1170 0 0 {name=M12 l=0.5u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1140 0 1 {name=l49 lab=fn}
C {lab_pin.sym} 1420 1200 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1380 1170 0 0 {name=l51 lab=ctrl}
C {lab_pin.sym} 1420 1170 0 1 {name=l52 lab=VSS}
T {matched to M11} 1470 1160 0 0 0.2 0.2 {}
T {booster reference} 2040 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M13 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l54 lab=ref}
C {lab_pin.sym} 2080 0 0 0 {name=l55 lab=VBNC}
C {lab_pin.sym} 2120 0 0 1 {name=l56 lab=VSS}
T {below M7's current density, so the sinks stay saturated at slow_cold} 2170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 130 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 100 0 1 {name=l57 lab=ref}
C {lab_pin.sym} 2120 160 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2080 130 0 0 {name=l59 lab=VBN}
C {lab_pin.sym} 2120 130 0 1 {name=l60 lab=VSS}
T {one VBN unit} 2170 120 0 0 0.2 0.2 {}
T {booster of M7} 2740 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MBP1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l61 lab=btp}
C {lab_pin.sym} 2820 -30 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l63 lab=VBP}
C {lab_pin.sym} 2820 0 0 1 {name=l64 lab=VDD}
T {booster tail 60 uA: recovers from slewing well inside the 1 ns left after it} 2870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 130 0 0 {name=MBP2 l=0.2u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 160 0 1 {name=l65 lab=bap}
C {lab_pin.sym} 2820 100 0 1 {name=l66 lab=btp}
C {lab_pin.sym} 2780 130 0 0 {name=l67 lab=fp}
C {lab_pin.sym} 2820 130 0 1 {name=l68 lab=btp}
T {PMOS input at the 0.2 V folding node} 2870 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 260 0 0 {name=MBP3 l=0.2u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l69 lab=bbp}
C {lab_pin.sym} 2820 230 0 1 {name=l70 lab=btp}
C {lab_pin.sym} 2780 260 0 0 {name=l71 lab=ref}
C {lab_pin.sym} 2820 260 0 1 {name=l72 lab=btp}
T {reference input, matched to MBP2} 2870 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 390 0 0 {name=MBP4 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 360 0 1 {name=l73 lab=bap}
C {lab_pin.sym} 2820 420 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 2780 390 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 2820 390 0 1 {name=l76 lab=VSS}
T {4 VBN units, 80 uA: 50 uA left for the folded branch} 2870 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 520 0 0 {name=MBP5 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l77 lab=bbp}
C {lab_pin.sym} 2820 550 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2780 520 0 0 {name=l79 lab=VBN}
C {lab_pin.sym} 2820 520 0 1 {name=l80 lab=VSS}
T {matched to MBP4} 2870 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 650 0 0 {name=MBP6 l=0.3u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 620 0 1 {name=l81 lab=gp}
C {lab_pin.sym} 2820 680 0 1 {name=l82 lab=bap}
C {lab_pin.sym} 2780 650 0 0 {name=l83 lab=VBNC}
C {lab_pin.sym} 2820 650 0 1 {name=l84 lab=VSS}
T {folded so the output reaches the cascode gate near 0.65 V} 2870 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 780 0 0 {name=MBP7 l=0.3u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=l85 lab=bmp}
C {lab_pin.sym} 2820 810 0 1 {name=l86 lab=bbp}
C {lab_pin.sym} 2780 780 0 0 {name=l87 lab=VBNC}
C {lab_pin.sym} 2820 780 0 1 {name=l88 lab=VSS}
T {matched to MBP6} 2870 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 910 0 0 {name=MBP8 l=0.2u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 940 0 1 {name=l89 lab=bmp}
C {lab_pin.sym} 2820 880 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 2780 910 0 0 {name=l91 lab=bmp}
C {lab_pin.sym} 2820 910 0 1 {name=l92 lab=VDD}
T {short mirror keeps its pole above 1 GHz} 2870 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1040 0 0 {name=MBP9 l=0.2u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 1 {name=l93 lab=gp}
C {lab_pin.sym} 2820 1010 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2780 1040 0 0 {name=l95 lab=bmp}
C {lab_pin.sym} 2820 1040 0 1 {name=l96 lab=VDD}
T {mirror output drives the cascode gate} 2870 1030 0 0 0.2 0.2 {}
T {booster of M8, sized as that of M7} 3440 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MBN1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=l97 lab=btn}
C {lab_pin.sym} 3520 -30 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 3480 0 0 0 {name=l99 lab=VBP}
C {lab_pin.sym} 3520 0 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 130 0 0 {name=MBN2 l=0.2u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 160 0 1 {name=l101 lab=ban}
C {lab_pin.sym} 3520 100 0 1 {name=l102 lab=btn}
C {lab_pin.sym} 3480 130 0 0 {name=l103 lab=fn}
C {lab_pin.sym} 3520 130 0 1 {name=l104 lab=btn}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 260 0 0 {name=MBN3 l=0.2u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 290 0 1 {name=l105 lab=bbn}
C {lab_pin.sym} 3520 230 0 1 {name=l106 lab=btn}
C {lab_pin.sym} 3480 260 0 0 {name=l107 lab=ref}
C {lab_pin.sym} 3520 260 0 1 {name=l108 lab=btn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 390 0 0 {name=MBN4 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 360 0 1 {name=l109 lab=ban}
C {lab_pin.sym} 3520 420 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 3480 390 0 0 {name=l111 lab=VBN}
C {lab_pin.sym} 3520 390 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 520 0 0 {name=MBN5 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 490 0 1 {name=l113 lab=bbn}
C {lab_pin.sym} 3520 550 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 3480 520 0 0 {name=l115 lab=VBN}
C {lab_pin.sym} 3520 520 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 650 0 0 {name=MBN6 l=0.3u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 620 0 1 {name=l117 lab=gn}
C {lab_pin.sym} 3520 680 0 1 {name=l118 lab=ban}
C {lab_pin.sym} 3480 650 0 0 {name=l119 lab=VBNC}
C {lab_pin.sym} 3520 650 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 780 0 0 {name=MBN7 l=0.3u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 750 0 1 {name=l121 lab=bmn}
C {lab_pin.sym} 3520 810 0 1 {name=l122 lab=bbn}
C {lab_pin.sym} 3480 780 0 0 {name=l123 lab=VBNC}
C {lab_pin.sym} 3520 780 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 910 0 0 {name=MBN8 l=0.2u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 940 0 1 {name=l125 lab=bmn}
C {lab_pin.sym} 3520 880 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 3480 910 0 0 {name=l127 lab=bmn}
C {lab_pin.sym} 3520 910 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1040 0 0 {name=MBN9 l=0.2u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1070 0 1 {name=l129 lab=gn}
C {lab_pin.sym} 3520 1010 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 3480 1040 0 0 {name=l131 lab=bmn}
C {lab_pin.sym} 3520 1040 0 1 {name=l132 lab=VDD}
T {common-mode feedback} 4140 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=M15 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l133 lab=q1}
C {lab_pin.sym} 4220 -30 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 4180 0 0 0 {name=l135 lab=VBP}
C {lab_pin.sym} 4220 0 0 1 {name=l136 lab=VDD}
T {two VBP units} 4270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 130 0 0 {name=M16 l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 160 0 1 {name=l137 lab=cmref}
C {lab_pin.sym} 4220 100 0 1 {name=l138 lab=q1}
C {lab_pin.sym} 4180 130 0 0 {name=l139 lab=VBPC}
C {lab_pin.sym} 4220 130 0 1 {name=l140 lab=VDD}
T {keeps M15 at the voltage of M3} 4270 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 260 0 0 {name=M17 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 230 0 1 {name=l141 lab=cmref}
C {lab_pin.sym} 4220 290 0 1 {name=l142 lab=q3}
C {lab_pin.sym} 4180 260 0 0 {name=l143 lab=VBNC}
C {lab_pin.sym} 4220 260 0 1 {name=l144 lab=VSS}
T {keeps M18 near the voltage of M11} 4270 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 390 0 0 {name=M18 l=0.5u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 360 0 1 {name=l145 lab=q3}
C {lab_pin.sym} 4220 420 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 4180 390 0 0 {name=l147 lab=cmref}
C {lab_pin.sym} 4220 390 0 1 {name=l148 lab=VSS}
T {replica of M11: its gate is the level the refresh restores, so the outputs sit at VCM} 4270 380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4200 520 0 0 {name=X1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4160 520 0 0 {name=l149 lab=HOLD}
C {lab_pin.sym} 4240 520 0 1 {name=l150 lab=holdb}
T {phase complements for the transmission gates} 4270 510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4200 650 0 0 {name=X2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4160 650 0 0 {name=l151 lab=REFRESH}
C {lab_pin.sym} 4240 650 0 1 {name=l152 lab=refreshb}
C {sg13g2_pr/cap_cmim.sym} 4200 780 0 0 {name=CP1 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 750 0 1 {name=l153 lab=OUTP}
C {lab_pin.sym} 4200 810 0 1 {name=l154 lab=ctrl}
T {sense capacitor, always across} 4270 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 910 0 0 {name=CP2 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 880 0 1 {name=l155 lab=ap}
C {lab_pin.sym} 4200 940 0 1 {name=l156 lab=bp}
T {refreshed between VCM and the replica level} 4270 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1040 0 0 {name=MSP1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1010 0 1 {name=l157 lab=ap}
C {lab_pin.sym} 4220 1070 0 1 {name=l158 lab=OUTP}
C {lab_pin.sym} 4180 1040 0 0 {name=l159 lab=HOLD}
C {lab_pin.sym} 4220 1040 0 1 {name=l160 lab=VSS}
T {transmission gates at mid-rail, L 0.3} 4270 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1170 0 0 {name=MSP2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1200 0 1 {name=l161 lab=OUTP}
C {lab_pin.sym} 4220 1140 0 1 {name=l162 lab=ap}
C {lab_pin.sym} 4180 1170 0 0 {name=l163 lab=holdb}
C {lab_pin.sym} 4220 1170 0 1 {name=l164 lab=VDD}
T {PMOS twice as wide for the weaker mobility} 4270 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1300 0 0 {name=MSP3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1270 0 1 {name=l165 lab=bp}
C {lab_pin.sym} 4220 1330 0 1 {name=l166 lab=ctrl}
C {lab_pin.sym} 4180 1300 0 0 {name=l167 lab=HOLD}
C {lab_pin.sym} 4220 1300 0 1 {name=l168 lab=VSS}
T {NMOS alone: the control node sits near 0.45 V} 4270 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1430 0 0 {name=MSP4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1400 0 1 {name=l169 lab=ap}
C {lab_pin.sym} 4220 1460 0 1 {name=l170 lab=VCM}
C {lab_pin.sym} 4180 1430 0 0 {name=l171 lab=REFRESH}
C {lab_pin.sym} 4220 1430 0 1 {name=l172 lab=VSS}
T {50 fF refreshed in half a period: 1 um is ample} 4270 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1560 0 0 {name=MSP5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1590 0 1 {name=l173 lab=VCM}
C {lab_pin.sym} 4220 1530 0 1 {name=l174 lab=ap}
C {lab_pin.sym} 4180 1560 0 0 {name=l175 lab=refreshb}
C {lab_pin.sym} 4220 1560 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1690 0 0 {name=MSP6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1660 0 1 {name=l177 lab=bp}
C {lab_pin.sym} 4220 1720 0 1 {name=l178 lab=cmref}
C {lab_pin.sym} 4180 1690 0 0 {name=l179 lab=REFRESH}
C {lab_pin.sym} 4220 1690 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4200 1820 0 0 {name=CN1 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1790 0 1 {name=l181 lab=OUTN}
C {lab_pin.sym} 4200 1850 0 1 {name=l182 lab=ctrl}
C {sg13g2_pr/cap_cmim.sym} 4200 1950 0 0 {name=CN2 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1920 0 1 {name=l183 lab=an}
C {lab_pin.sym} 4200 1980 0 1 {name=l184 lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2080 0 0 {name=MSN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2050 0 1 {name=l185 lab=an}
C {lab_pin.sym} 4220 2110 0 1 {name=l186 lab=OUTN}
C {lab_pin.sym} 4180 2080 0 0 {name=l187 lab=HOLD}
C {lab_pin.sym} 4220 2080 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2210 0 0 {name=MSN2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2240 0 1 {name=l189 lab=OUTN}
C {lab_pin.sym} 4220 2180 0 1 {name=l190 lab=an}
C {lab_pin.sym} 4180 2210 0 0 {name=l191 lab=holdb}
C {lab_pin.sym} 4220 2210 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2340 0 0 {name=MSN3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2310 0 1 {name=l193 lab=bn}
C {lab_pin.sym} 4220 2370 0 1 {name=l194 lab=ctrl}
C {lab_pin.sym} 4180 2340 0 0 {name=l195 lab=HOLD}
C {lab_pin.sym} 4220 2340 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2470 0 0 {name=MSN4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2440 0 1 {name=l197 lab=an}
C {lab_pin.sym} 4220 2500 0 1 {name=l198 lab=VCM}
C {lab_pin.sym} 4180 2470 0 0 {name=l199 lab=REFRESH}
C {lab_pin.sym} 4220 2470 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2600 0 0 {name=MSN5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2630 0 1 {name=l201 lab=VCM}
C {lab_pin.sym} 4220 2570 0 1 {name=l202 lab=an}
C {lab_pin.sym} 4180 2600 0 0 {name=l203 lab=refreshb}
C {lab_pin.sym} 4220 2600 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2730 0 0 {name=MSN6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2700 0 1 {name=l205 lab=bn}
C {lab_pin.sym} 4220 2760 0 1 {name=l206 lab=cmref}
C {lab_pin.sym} 4180 2730 0 0 {name=l207 lab=REFRESH}
C {lab_pin.sym} 4220 2730 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4200 3120 0 0 {name=CGP model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 3090 0 1 {name=l213 lab=gp}
C {lab_pin.sym} 4200 3150 0 1 {name=l214 lab=VSS}
T {25 fF on the booster output damps its loop after slewing. The drawn gp adds 34 fF of wiring, and 50 fF here left a slow tail} 4270 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 3250 0 0 {name=CGN model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 3220 0 1 {name=l215 lab=gn}
C {lab_pin.sym} 4200 3280 0 1 {name=l216 lab=VSS}
T {matched to CGP} 4270 3240 0 0 0.2 0.2 {}
