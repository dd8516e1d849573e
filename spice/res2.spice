* ============================================================================
* res2.spice                   Second double-delay resonator (R2)
* ============================================================================
* The OTA transfers in P2 and holds its output in P1, where the comparator
* has latched it and R1's next output is sampled.

.subckt res2 INP INN OUTP OUTN VREFP VREFN VCM VCMI P1 P1E P2 P2E WA WB XA XB
+ D DB VBP VBPC VBNC VBN VDD VSS

xbank INP INN sump sumn OUTP OUTN VREFP VREFN VCM VCMI P1 P1E P2 P2E WA WB XA XB
+ D DB VDD VSS bank2

xota sump sumn OUTP OUTN VCM P2 P1 VBP VBPC VBNC VBN VDD VSS ota2

.ends res2
