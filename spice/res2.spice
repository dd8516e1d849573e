* ============================================================================
* res2.spice                   Second double-delay resonator (R2)
* ============================================================================
* The OTA transfers in P2 and holds its output in P1, where the comparator
* has latched it and R1's next output is sampled.

.subckt res2 INP INN OUTP OUTN VREFP VREFN VCM VCMI P1 P2
+ P1A P1A_B P1B P1B_B P2A P2A_B P2B P2B_B P1EA P1EB P2EA P2EB
+ DPA DPA_B DNA DNA_B DPB DPB_B DNB DNB_B
+ WSA WSA_B WSB WSB_B WXA WXA_B WXB WXB_B
+ WSA_D WSB_D WXA_D WXB_D
+ VBP VBPC VBNC VBN VDD VSS

xbank INP INN sump sumn OUTP OUTN VREFP VREFN VCM VCMI
+ P1A P1A_B P1B P1B_B P2A P2A_B P2B P2B_B P1EA P1EB P2EA P2EB
+ DPA DPA_B DNA DNA_B DPB DPB_B DNB DNB_B
+ WSA WSA_B WSB WSB_B WXA WXA_B WXB WXB_B
+ WSA_D WSB_D WXA_D WXB_D
+ VDD VSS bank2

xota sump sumn OUTP OUTN VCM P2 P1 VBP VBPC VBNC VBN VDD VSS ota2

.ends res2
