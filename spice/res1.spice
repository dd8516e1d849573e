* ============================================================================
* res1.spice                   First double-delay resonator (R1)
* ============================================================================
* The OTA transfers in P1 and holds its output across the active bank's
* feedback capacitors in P2, when its common-mode feedback is refreshed.

.subckt res1 VINP VINN OUTP OUTN VREFP VREFN VCM VCMI P1 P1E P2 P2E WA WB XA XB
+ D DB TEST_EN TONE VBP VBPC VBNC VBN VDD VSS

xbank VINP VINN sump sumn OUTP OUTN VREFP VREFN VCM VCMI P1 P1E P2 P2E WA WB XA XB
+ D DB TEST_EN TONE VDD VSS bank1

xota sump sumn OUTP OUTN VCM P1 P2 VBP VBPC VBNC VBN VDD VSS ota

.ends res1
