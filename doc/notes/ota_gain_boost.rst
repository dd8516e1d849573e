================================
Folded-Cascode Gain Below Budget
================================

The first folded cascode, with a 0.9 mA tail, L = 1 um sinks and L = 0.5 um
cascodes, reached 45.8 dB of DC gain at typical, against the 60 dB of the
budget. The NMOS side sets the output resistance: at 0.25 to 0.4 V across
them the kit's NMOS devices show an intrinsic gain near 20 whatever their
length (21 at L = 0.5 um, 27 at 1 um, 33 at 4 um), and the folding node is
loaded by both the sink and the input pair. A second cascode does not fit in
the 0.37 V left below the lowest output at 1.14 V.

Each NMOS cascode is now regulated by its own booster: a PMOS-input folded
amplifier that compares the folding node with a reference level (M13, M14) and
drives the cascode gate. The DC gain at mid-swing is 61.6 dB at typical and
58.8 dB at slow_hot.
