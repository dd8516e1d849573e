* ============================================================================
* res1.spice                   First double-delay resonator (R1)
* ============================================================================
* The OTA transfers in P1 and holds its output across the active bank's
* feedback capacitors in P2, when its common-mode feedback is refreshed.

.subckt res1 VINP VINN OUTP OUTN VREFP VREFN VCM VCMI P1 P2
+ P1A P1A_B P1B P1B_B P2A P2A_B P2B P2B_B P1EA P1EB P2EA P2EB
+ DPA DPA_B DNA DNA_B DPB DPB_B DNB DNB_B
+ WSA WSA_B WSB WSB_B WXA WXA_B WXB WXB_B
+ WSA_D WSB_D WXA_D WXB_D
+ TEST_EN TONE VBP VBPC VBNC VBN VDD VSS

xbank VINP VINN sump sumn OUTP OUTN VREFP VREFN VCM VCMI
+ P1A P1A_B P1B P1B_B P2A P2A_B P2B P2B_B P1EA P1EB P2EA P2EB
+ DPA DPA_B DNA DNA_B DPB DPB_B DNB DNB_B
+ WSA WSA_B WSB WSB_B WXA WXA_B WXB WXB_B
+ WSA_D WSB_D WXA_D WXB_D
+ TEST_EN TONE VDD VSS bank1

xota sump sumn OUTP OUTN VCM P1 P2 VBP VBPC VBNC VBN VDD VSS ota

.ends res1
