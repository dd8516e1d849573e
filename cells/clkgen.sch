v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* clkgen.sch                  Two-phase clock, bank windows and exchange
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -1200 0 0 {name=p1 lab=CLK}
C {iopin.sym} -800 -1160 0 0 {name=p2 lab=RST_N}
C {iopin.sym} -800 -1120 0 0 {name=p3 lab=P1}
C {iopin.sym} -800 -1080 0 0 {name=p4 lab=P1E}
C {iopin.sym} -800 -1040 0 0 {name=p5 lab=P2}
C {iopin.sym} -800 -1000 0 0 {name=p6 lab=P2E}
C {iopin.sym} -800 -960 0 0 {name=p7 lab=W1A}
C {iopin.sym} -800 -920 0 0 {name=p8 lab=W1B}
C {iopin.sym} -800 -880 0 0 {name=p9 lab=W2A}
C {iopin.sym} -800 -840 0 0 {name=p10 lab=W2B}
C {iopin.sym} -800 -800 0 0 {name=p11 lab=XA}
C {iopin.sym} -800 -760 0 0 {name=p12 lab=XB}
C {iopin.sym} -800 -720 0 0 {name=p13 lab=LAT}
C {iopin.sym} -800 -680 0 0 {name=p14 lab=VDD}
C {iopin.sym} -800 -640 0 0 {name=p15 lab=VSS}
T {clock input} 0 -1340 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 -1250 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -1250 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 40 -1250 0 1 {name=l2 lab=CLKB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 -1250 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 -1250 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} 340 -1250 0 1 {name=l4 lab=CLKI}
T {P1 and P1E} 0 -1140 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 -1050 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -1050 0 0 {name=l5 lab=P2}
C {lab_pin.sym} 40 -1050 0 1 {name=l6 lab=P2D}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 300 -1050 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 -1050 0 0 {name=l7 lab=P2D}
C {lab_pin.sym} 340 -1050 0 1 {name=l8 lab=P2DD}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 600 -1050 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 -1070 0 0 {name=l9 lab=CLKB}
C {lab_pin.sym} 540 -1030 0 0 {name=l10 lab=P2DD}
C {lab_pin.sym} 660 -1050 0 1 {name=l11 lab=N1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 900 -1050 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 -1050 0 0 {name=l12 lab=N1}
C {lab_pin.sym} 940 -1050 0 1 {name=l13 lab=N1D1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1200 -1050 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 -1050 0 0 {name=l14 lab=N1D1}
C {lab_pin.sym} 1240 -1050 0 1 {name=l15 lab=N1D}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 0 -900 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -920 0 0 {name=l16 lab=N1}
C {lab_pin.sym} -60 -880 0 0 {name=l17 lab=N1D}
C {lab_pin.sym} 60 -900 0 1 {name=l18 lab=P1I}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 300 -900 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 -920 0 0 {name=l19 lab=N1}
C {lab_pin.sym} 240 -880 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 360 -900 0 1 {name=l21 lab=P1EI}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 600 -900 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 -900 0 0 {name=l22 lab=P1I}
C {lab_pin.sym} 640 -900 0 1 {name=l23 lab=P1}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 900 -900 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 -900 0 0 {name=l24 lab=P1EI}
C {lab_pin.sym} 940 -900 0 1 {name=l25 lab=P1E}
T {P2D sets the boundary gap and the R1 window gap, P2DD lets the window lead P1} 1600 -1060 0 0 0.2 0.2 {}
T {two delay cells hold the P1E lead above 0.15 ns at fast_hot} 1600 -1020 0 0 0.2 0.2 {}
T {P1E passes an OR with a grounded input, so P1E and P1 rise through equal paths} 1600 -910 0 0 0.2 0.2 {}
T {buf_16 keeps each 110 fF line under 100 ps (10 to 90 %) at slow_cold, or2_2 drives its input} 1600 -870 0 0 0.2 0.2 {}
T {P2, P2E and LAT} 0 -790 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 -700 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -700 0 0 {name=l26 lab=P1}
C {lab_pin.sym} 40 -700 0 1 {name=l27 lab=P1D}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 300 -700 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 -700 0 0 {name=l28 lab=P1D}
C {lab_pin.sym} 340 -700 0 1 {name=l29 lab=P1DD}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 600 -700 0 0 {name=x22 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 -740 0 0 {name=l30 lab=CLKI}
C {lab_pin.sym} 540 -700 0 0 {name=l31 lab=P1DD}
C {lab_pin.sym} 540 -660 0 0 {name=l32 lab=BUSY}
C {lab_pin.sym} 660 -700 0 1 {name=l33 lab=N2}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 900 -700 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 -700 0 0 {name=l34 lab=N2}
C {lab_pin.sym} 940 -700 0 1 {name=l35 lab=N2D1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1200 -700 0 0 {name=x24 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 -700 0 0 {name=l36 lab=N2D1}
C {lab_pin.sym} 1240 -700 0 1 {name=l37 lab=N2D}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 0 -550 0 0 {name=x25 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -570 0 0 {name=l38 lab=N2}
C {lab_pin.sym} -60 -530 0 0 {name=l39 lab=N2D}
C {lab_pin.sym} 60 -550 0 1 {name=l40 lab=P2I}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 300 -550 0 0 {name=x26 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 -570 0 0 {name=l41 lab=N2}
C {lab_pin.sym} 240 -530 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 360 -550 0 1 {name=l43 lab=P2EI}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 600 -550 0 0 {name=x27 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 -550 0 0 {name=l44 lab=P2I}
C {lab_pin.sym} 640 -550 0 1 {name=l45 lab=P2}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 900 -550 0 0 {name=x28 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 -550 0 0 {name=l46 lab=P2EI}
C {lab_pin.sym} 940 -550 0 1 {name=l47 lab=P2E}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1200 -550 0 0 {name=x29 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 -550 0 0 {name=l48 lab=P2}
C {lab_pin.sym} 1240 -550 0 1 {name=l49 lab=LAT}
T {BUSY holds the rise of P2 until the exchange line of the ending bank has moved} 1600 -710 0 0 0.2 0.2 {}
T {LAT is taken from the P2 line, so the comparator latches after P2 has fallen} 1600 -560 0 0 0.2 0.2 {}
T {period parity} 0 -440 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -350 0 0 {name=x30 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -370 0 0 {name=l50 lab=CLKI}
C {lab_pin.sym} -90 -350 0 0 {name=l51 lab=EB}
C {lab_pin.sym} -90 -330 0 0 {name=l52 lab=RST_N}
C {lab_pin.sym} 90 -370 0 1 {name=l53 lab=E}
C {lab_pin.sym} 90 -350 0 1 {name=l54 lab=EB}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 -350 0 0 {name=x31 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 -370 0 0 {name=l55 lab=CLKB}
C {lab_pin.sym} 310 -350 0 0 {name=l56 lab=E}
C {lab_pin.sym} 310 -330 0 0 {name=l57 lab=RST_N}
C {lab_pin.sym} 490 -370 0 1 {name=l58 lab=E2}
C {lab_pin.sym} 490 -350 0 1 {name=l59 lab=E2B}
T {E is high in even periods. E2 is E moved to the falling clock edge for the R2 windows} 1600 -360 0 0 0.2 0.2 {}
T {R1 bank windows} 0 -240 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -150 0 0 {name=x40 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -150 0 0 {name=l60 lab=P2D}
C {lab_pin.sym} 40 -150 0 1 {name=l61 lab=P2DN}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 300 -150 0 0 {name=x41 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 -170 0 0 {name=l62 lab=E}
C {lab_pin.sym} 240 -130 0 0 {name=l63 lab=P2DN}
C {lab_pin.sym} 360 -150 0 1 {name=l64 lab=H1A}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 600 -150 0 0 {name=x42 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 -170 0 0 {name=l65 lab=EB}
C {lab_pin.sym} 540 -130 0 0 {name=l66 lab=P2DN}
C {lab_pin.sym} 660 -150 0 1 {name=l67 lab=H1B}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -150 0 0 {name=x36 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 -170 0 0 {name=l68 lab=P2I}
C {lab_pin.sym} 840 -130 0 0 {name=l69 lab=H1A}
C {lab_pin.sym} 960 -150 0 1 {name=l70 lab=R1A}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 -150 0 0 {name=x37 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 -170 0 0 {name=l71 lab=P2I}
C {lab_pin.sym} 1140 -130 0 0 {name=l72 lab=H1B}
C {lab_pin.sym} 1260 -150 0 1 {name=l73 lab=R1B}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1500 -150 0 0 {name=x43 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1440 -170 0 0 {name=l74 lab=CLKB}
C {lab_pin.sym} 1440 -130 0 0 {name=l75 lab=EB}
C {lab_pin.sym} 1560 -150 0 1 {name=l76 lab=G1A}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1800 -150 0 0 {name=x44 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1740 -170 0 0 {name=l77 lab=CLKB}
C {lab_pin.sym} 1740 -130 0 0 {name=l78 lab=E}
C {lab_pin.sym} 1860 -150 0 1 {name=l79 lab=G1B}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2100 -150 0 0 {name=x45 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2040 -170 0 0 {name=l80 lab=P2D}
C {lab_pin.sym} 2040 -130 0 0 {name=l81 lab=G1A}
C {lab_pin.sym} 2160 -150 0 1 {name=l82 lab=S1A}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2400 -150 0 0 {name=x46 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 -170 0 0 {name=l83 lab=P2D}
C {lab_pin.sym} 2340 -130 0 0 {name=l84 lab=G1B}
C {lab_pin.sym} 2460 -150 0 1 {name=l85 lab=S1B}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 0 0 0 0 {name=x47 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -20 0 0 {name=l86 lab=R1A}
C {lab_pin.sym} -60 20 0 0 {name=l87 lab=W1AN}
C {lab_pin.sym} 60 0 0 1 {name=l88 lab=W1AQ}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 0 0 0 {name=x48 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 -20 0 0 {name=l89 lab=S1A}
C {lab_pin.sym} 240 20 0 0 {name=l90 lab=W1AQ}
C {lab_pin.sym} 360 0 0 1 {name=l91 lab=W1AN}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 600 0 0 0 {name=x49 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 0 0 0 {name=l92 lab=W1AQ}
C {lab_pin.sym} 640 0 0 1 {name=l93 lab=W1A}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 900 0 0 0 {name=x50 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 -20 0 0 {name=l94 lab=R1B}
C {lab_pin.sym} 840 20 0 0 {name=l95 lab=W1BN}
C {lab_pin.sym} 960 0 0 1 {name=l96 lab=W1BQ}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 0 0 0 {name=x51 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 -20 0 0 {name=l97 lab=S1B}
C {lab_pin.sym} 1140 20 0 0 {name=l98 lab=W1BQ}
C {lab_pin.sym} 1260 0 0 1 {name=l99 lab=W1BN}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1500 0 0 0 {name=x52 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 0 0 0 {name=l100 lab=W1BQ}
C {lab_pin.sym} 1540 0 0 1 {name=l101 lab=W1B}
T {the reset of the ending window runs from the fall of P2I to the fall of P2D, so it falls after P2} 1600 -160 0 0 0.2 0.2 {}
T {the set is steered by E and never waits for that reset} 1600 -120 0 0 0.2 0.2 {}
T {nor2_2 where a latch output drives a buf_16 input} 1600 -80 0 0 0.2 0.2 {}
T {R2 bank windows} 0 110 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=x53 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 200 0 0 {name=l102 lab=P1D}
C {lab_pin.sym} 40 200 0 1 {name=l103 lab=P1DN}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 300 200 0 0 {name=x54 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 180 0 0 {name=l104 lab=E2}
C {lab_pin.sym} 240 220 0 0 {name=l105 lab=P1DN}
C {lab_pin.sym} 360 200 0 1 {name=l106 lab=H2A}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 600 200 0 0 {name=x55 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 180 0 0 {name=l107 lab=E2B}
C {lab_pin.sym} 540 220 0 0 {name=l108 lab=P1DN}
C {lab_pin.sym} 660 200 0 1 {name=l109 lab=H2B}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 200 0 0 {name=x38 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 180 0 0 {name=l110 lab=P1I}
C {lab_pin.sym} 840 220 0 0 {name=l111 lab=H2A}
C {lab_pin.sym} 960 200 0 1 {name=l112 lab=R2A}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 200 0 0 {name=x39 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 180 0 0 {name=l113 lab=P1I}
C {lab_pin.sym} 1140 220 0 0 {name=l114 lab=H2B}
C {lab_pin.sym} 1260 200 0 1 {name=l115 lab=R2B}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1500 200 0 0 {name=x56 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1440 180 0 0 {name=l116 lab=CLKI}
C {lab_pin.sym} 1440 220 0 0 {name=l117 lab=E2B}
C {lab_pin.sym} 1560 200 0 1 {name=l118 lab=G2A}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1800 200 0 0 {name=x57 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1740 180 0 0 {name=l119 lab=CLKI}
C {lab_pin.sym} 1740 220 0 0 {name=l120 lab=E2}
C {lab_pin.sym} 1860 200 0 1 {name=l121 lab=G2B}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2100 200 0 0 {name=x58 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2040 180 0 0 {name=l122 lab=P1D}
C {lab_pin.sym} 2040 220 0 0 {name=l123 lab=G2A}
C {lab_pin.sym} 2160 200 0 1 {name=l124 lab=S2A}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2400 200 0 0 {name=x59 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 180 0 0 {name=l125 lab=P1D}
C {lab_pin.sym} 2340 220 0 0 {name=l126 lab=G2B}
C {lab_pin.sym} 2460 200 0 1 {name=l127 lab=S2B}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 0 350 0 0 {name=x70 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 330 0 0 {name=l128 lab=R2A}
C {lab_pin.sym} -60 370 0 0 {name=l129 lab=W2AN}
C {lab_pin.sym} 60 350 0 1 {name=l130 lab=W2AQ}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 350 0 0 {name=x71 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 330 0 0 {name=l131 lab=S2A}
C {lab_pin.sym} 240 370 0 0 {name=l132 lab=W2AQ}
C {lab_pin.sym} 360 350 0 1 {name=l133 lab=W2AN}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 600 350 0 0 {name=x72 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 350 0 0 {name=l134 lab=W2AQ}
C {lab_pin.sym} 640 350 0 1 {name=l135 lab=W2A}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 900 350 0 0 {name=x73 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 330 0 0 {name=l136 lab=R2B}
C {lab_pin.sym} 840 370 0 0 {name=l137 lab=W2BN}
C {lab_pin.sym} 960 350 0 1 {name=l138 lab=W2BQ}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 350 0 0 {name=x74 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 330 0 0 {name=l139 lab=S2B}
C {lab_pin.sym} 1140 370 0 0 {name=l140 lab=W2BQ}
C {lab_pin.sym} 1260 350 0 1 {name=l141 lab=W2BN}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1500 350 0 0 {name=x75 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 350 0 0 {name=l142 lab=W2BQ}
C {lab_pin.sym} 1540 350 0 1 {name=l143 lab=W2B}
T {exchange state} 0 460 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 550 0 0 {name=x60 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 530 0 0 {name=l144 lab=EB}
C {lab_pin.sym} -90 550 0 0 {name=l145 lab=NEXTAN}
C {lab_pin.sym} -90 570 0 0 {name=l146 lab=RST_N}
C {lab_pin.sym} 90 530 0 1 {name=l147 lab=NEXTA}
C {lab_pin.sym} 90 550 0 1 {name=l148 lab=NEXTAN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 550 0 0 {name=x61 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 310 530 0 0 {name=l149 lab=E}
C {lab_pin.sym} 310 550 0 0 {name=l150 lab=NEXTBN}
C {lab_pin.sym} 310 570 0 0 {name=l151 lab=RST_N}
C {lab_pin.sym} 490 530 0 1 {name=l152 lab=NEXTB}
C {lab_pin.sym} 490 550 0 1 {name=l153 lab=NEXTBN}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 700 0 0 {name=x62 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 680 0 0 {name=l154 lab=W2AQ}
C {lab_pin.sym} -60 720 0 0 {name=l155 lab=NEXTAN}
C {lab_pin.sym} 60 700 0 1 {name=l156 lab=SXA}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 300 700 0 0 {name=x63 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 220 660 0 0 {name=l157 lab=W2AQ}
C {lab_pin.sym} 220 700 0 0 {name=l158 lab=NEXTA}
C {lab_pin.sym} 220 740 0 0 {name=l159 lab=RST_N}
C {lab_pin.sym} 380 700 0 1 {name=l160 lab=RXA}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 600 700 0 0 {name=x64 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 680 0 0 {name=l161 lab=RXA}
C {lab_pin.sym} 540 720 0 0 {name=l162 lab=XAN}
C {lab_pin.sym} 660 700 0 1 {name=l163 lab=XAQ}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 700 0 0 {name=x65 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 680 0 0 {name=l164 lab=SXA}
C {lab_pin.sym} 840 720 0 0 {name=l165 lab=XAQ}
C {lab_pin.sym} 960 700 0 1 {name=l166 lab=XAN}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1200 700 0 0 {name=x66 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 700 0 0 {name=l167 lab=XAQ}
C {lab_pin.sym} 1240 700 0 1 {name=l168 lab=XA}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 800 0 0 {name=x76 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 780 0 0 {name=l169 lab=W2BQ}
C {lab_pin.sym} -60 820 0 0 {name=l170 lab=NEXTBN}
C {lab_pin.sym} 60 800 0 1 {name=l171 lab=SXB}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 300 800 0 0 {name=x77 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 220 760 0 0 {name=l172 lab=W2BQ}
C {lab_pin.sym} 220 800 0 0 {name=l173 lab=NEXTB}
C {lab_pin.sym} 220 840 0 0 {name=l174 lab=RST_N}
C {lab_pin.sym} 380 800 0 1 {name=l175 lab=RXB}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 600 800 0 0 {name=x78 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 780 0 0 {name=l176 lab=RXB}
C {lab_pin.sym} 540 820 0 0 {name=l177 lab=XBN}
C {lab_pin.sym} 660 800 0 1 {name=l178 lab=XBQ}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 800 0 0 {name=x79 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 780 0 0 {name=l179 lab=SXB}
C {lab_pin.sym} 840 820 0 0 {name=l180 lab=XBQ}
C {lab_pin.sym} 960 800 0 1 {name=l181 lab=XBN}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1200 800 0 0 {name=x80 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 800 0 0 {name=l182 lab=XBQ}
C {lab_pin.sym} 1240 800 0 1 {name=l183 lab=XB}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 0 920 0 0 {name=x67 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -80 860 0 0 {name=l184 lab=NEXTA}
C {lab_pin.sym} -80 900 0 0 {name=l185 lab=XAN}
C {lab_pin.sym} -80 940 0 0 {name=l186 lab=NEXTAN}
C {lab_pin.sym} -80 980 0 0 {name=l187 lab=XAQ}
C {lab_pin.sym} 80 920 0 1 {name=l188 lab=DONEA}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 300 920 0 0 {name=x68 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 220 860 0 0 {name=l189 lab=NEXTB}
C {lab_pin.sym} 220 900 0 0 {name=l190 lab=XBN}
C {lab_pin.sym} 220 940 0 0 {name=l191 lab=NEXTBN}
C {lab_pin.sym} 220 980 0 0 {name=l192 lab=XBQ}
C {lab_pin.sym} 380 920 0 1 {name=l193 lab=DONEB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 920 0 0 {name=x69 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 900 0 0 {name=l194 lab=DONEA}
C {lab_pin.sym} 540 940 0 0 {name=l195 lab=DONEB}
C {lab_pin.sym} 660 920 0 1 {name=l196 lab=BUSY}
T {NEXTA toggles as each odd period starts. XA takes it when W2A falls, in the odd mid gap} 1600 540 0 0 0.2 0.2 {}
T {XA follows NEXTA only while W2A is low, and RST_N clears it} 1600 690 0 0 0.2 0.2 {}
T {DONEA is low while XA still differs from NEXTA} 1600 910 0 0 0.2 0.2 {}
T {wire load estimates} 0 1010 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1110 0 0 {name=C1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 0 1080 0 1 {name=l197 lab=P1}
C {lab_pin.sym} 0 1140 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 1110 0 0 {name=C2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 120 1080 0 1 {name=l199 lab=P1E}
C {lab_pin.sym} 120 1140 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1110 0 0 {name=C3 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 240 1080 0 1 {name=l201 lab=P2}
C {lab_pin.sym} 240 1140 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 1110 0 0 {name=C4 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 360 1080 0 1 {name=l203 lab=P2E}
C {lab_pin.sym} 360 1140 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1110 0 0 {name=C5 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 480 1080 0 1 {name=l205 lab=W1A}
C {lab_pin.sym} 480 1140 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1110 0 0 {name=C6 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 600 1080 0 1 {name=l207 lab=W1B}
C {lab_pin.sym} 600 1140 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1110 0 0 {name=C7 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 720 1080 0 1 {name=l209 lab=W2A}
C {lab_pin.sym} 720 1140 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 1110 0 0 {name=C8 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 840 1080 0 1 {name=l211 lab=W2B}
C {lab_pin.sym} 840 1140 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1110 0 0 {name=C9 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 960 1080 0 1 {name=l213 lab=XA}
C {lab_pin.sym} 960 1140 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 1110 0 0 {name=C10 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1080 1080 0 1 {name=l215 lab=XB}
C {lab_pin.sym} 1080 1140 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1110 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1080 0 1 {name=l217 lab=LAT}
C {lab_pin.sym} 1200 1140 0 1 {name=l218 lab=VSS}
T {phase lines to both banks and the OTAs, LAT to the comparator} 0 1170 0 0 0.2 0.2 {}
