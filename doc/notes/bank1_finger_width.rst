.. ===========================================================================
.. bank1_finger_width.rst      Wide single fingers in the bank switches
.. ===========================================================================

Wide single fingers in the bank switches
========================================

R1 settled to only 0.84% at typical in the first settle runs. Most of the
error came from bank1, whose VREFP DAC switches were drawn as single PMOS
fingers of 32 um and its feedback exchange switches as single fingers of
24 um. The kit's PMOS model carries far less current per micron in a single
finger that wide (about 11% of a 10 um finger's at 32 um), so those switches
were several times more resistive than sized. Every switch in bank1 and
bank2 is now split into fingers of at most 8 um. A scratch run with the
fingers split gave 0.12% at typical, which still misses the 0.1% limit, so
the settling row stays open.
