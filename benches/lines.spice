* ============================================================================
* lines.spice                  Bank lines for block benches, from phases
* ============================================================================
* Block benches drive a resonator from a few stimulus phases: P1, P1E, P2,
* P2E, the two bank windows WA and WB, the exchange states XA and XB and the
* decided bit D, DB. These subcircuits form from them the lines that the
* clock generator gives the resonator, each through 50 ohm with the edges of
* its stimulus. lines1 serves R1, which transfers in P1 and samples in P2,
* and lines2 serves R2, which samples in P1 and transfers in P2. The
* output-side lines of the windows (_B and _D) follow the window by 30 ps,
* an RC delay and a threshold, because the clock generator forms them with
* one or two inverters after it. The clock generator's own lag is 61 to
* 515 ps over the corners, and the longer lag costs R1's image about 4 dB
* at slow_cold.

.subckt lines1 P1 P1E P2 P2E WA WB XA XB D DB
+ P1A P1A_B P1B P1B_B P2A P2A_B P2B P2B_B P1EA P1EB P2EA P2EB
+ DPA DPA_B DNA DNA_B DPB DPB_B DNB DNB_B
+ WSA WSA_B WSB WSB_B WXA WXA_B WXB WXB_B WSA_D WSB_D WXA_D WXB_D
b1  s1  0 v = v(P1)*v(WA)/vdd
b2  s2  0 v = vdd-v(P1)*v(WA)/vdd
b3  s3  0 v = v(P1)*v(WB)/vdd
b4  s4  0 v = vdd-v(P1)*v(WB)/vdd
b5  s5  0 v = v(P2)*v(WA)/vdd
b6  s6  0 v = vdd-v(P2)*v(WA)/vdd
b7  s7  0 v = v(P2)*v(WB)/vdd
b8  s8  0 v = vdd-v(P2)*v(WB)/vdd
b9  s9  0 v = v(P1E)*v(WA)/vdd
b10 s10 0 v = v(P1E)*v(WB)/vdd
b11 s11 0 v = v(P2E)*v(WA)/vdd
b12 s12 0 v = v(P2E)*v(WB)/vdd
b13 s13 0 v = v(P1)*v(WA)*v(D)/(vdd*vdd)
b14 s14 0 v = vdd-v(P1)*v(WA)*v(D)/(vdd*vdd)
b15 s15 0 v = v(P1)*v(WA)*v(DB)/(vdd*vdd)
b16 s16 0 v = vdd-v(P1)*v(WA)*v(DB)/(vdd*vdd)
b17 s17 0 v = v(P1)*v(WB)*v(D)/(vdd*vdd)
b18 s18 0 v = vdd-v(P1)*v(WB)*v(D)/(vdd*vdd)
b19 s19 0 v = v(P1)*v(WB)*v(DB)/(vdd*vdd)
b20 s20 0 v = vdd-v(P1)*v(WB)*v(DB)/(vdd*vdd)
b21 s21 0 v = v(WA)*(vdd-v(XA))/vdd
b22 s22 0 v = vdd/2*(1-tanh((v(d29)-vdd/2)/0.03))
b23 s23 0 v = v(WB)*(vdd-v(XB))/vdd
b24 s24 0 v = vdd/2*(1-tanh((v(d30)-vdd/2)/0.03))
b25 s25 0 v = v(WA)*v(XA)/vdd
b26 s26 0 v = vdd/2*(1-tanh((v(d31)-vdd/2)/0.03))
b27 s27 0 v = v(WB)*v(XB)/vdd
b28 s28 0 v = vdd/2*(1-tanh((v(d32)-vdd/2)/0.03))
r1  s1  P1A   50
r2  s2  P1A_B 50
r3  s3  P1B   50
r4  s4  P1B_B 50
r5  s5  P2A   50
r6  s6  P2A_B 50
r7  s7  P2B   50
r8  s8  P2B_B 50
r9  s9  P1EA  50
r10 s10 P1EB  50
r11 s11 P2EA  50
r12 s12 P2EB  50
r13 s13 DPA   50
r14 s14 DPA_B 50
r15 s15 DNA   50
r16 s16 DNA_B 50
r17 s17 DPB   50
r18 s18 DPB_B 50
r19 s19 DNB   50
r20 s20 DNB_B 50
r21 s21 WSA   50
r22 s22 WSA_B 50
r23 s23 WSB   50
r24 s24 WSB_B 50
r25 s25 WXA   50
r26 s26 WXA_B 50
r27 s27 WXB   50
r28 s28 WXB_B 50

* output-side delay
r29 s21 d29 50
r30 s23 d30 50
r31 s25 d31 50
r32 s27 d32 50
c29 d29 0 0.87p
c30 d30 0 0.87p
c31 d31 0 0.87p
c32 d32 0 0.87p
b29 s29 0 v = vdd/2*(1+tanh((v(d29)-vdd/2)/0.03))
b30 s30 0 v = vdd/2*(1+tanh((v(d30)-vdd/2)/0.03))
b31 s31 0 v = vdd/2*(1+tanh((v(d31)-vdd/2)/0.03))
b32 s32 0 v = vdd/2*(1+tanh((v(d32)-vdd/2)/0.03))
r33 s29 WSA_D 50
r34 s30 WSB_D 50
r35 s31 WXA_D 50
r36 s32 WXB_D 50
.ends lines1

* R2's bank A samples in the P1 of its window and transfers in the P2, so
* its sampling lines are the resonator's P1B lines and its DAC lines DPB and
* DNB, while bank B takes the A lines.
.subckt lines2 P1 P1E P2 P2E WA WB XA XB D DB
+ P1A P1A_B P1B P1B_B P2A P2A_B P2B P2B_B P1EA P1EB P2EA P2EB
+ DPA DPA_B DNA DNA_B DPB DPB_B DNB DNB_B
+ WSA WSA_B WSB WSB_B WXA WXA_B WXB WXB_B WSA_D WSB_D WXA_D WXB_D
xl P1 P1E P2 P2E WB WA XA XB D DB
+ P1A P1A_B P1B P1B_B n1 n2 n3 n4 P1EA P1EB n5 n6
+ DPA DPA_B DNA DNA_B DPB DPB_B DNB DNB_B
+ n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 lines1
xm P1 P1E P2 P2E WA WB XA XB D DB
+ m1 m2 m3 m4 P2A P2A_B P2B P2B_B m5 m6 P2EA P2EB
+ m7 m8 m9 m10 m11 m12 m13 m14
+ WSA WSA_B WSB WSB_B WXA WXA_B WXB WXB_B WSA_D WSB_D WXA_D WXB_D lines1
.ends lines2
