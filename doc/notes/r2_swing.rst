.. ===========================================================================
.. r2_swing.rst                Swing of the second resonator
.. ===========================================================================

==============================
Swing of the Second Resonator
==============================

1. Failure
==========

Once bank2's sampling gates were sized for a 0.6 ns time constant, the loop
bench at slow_hot gave a headroom of 0.294 V against 0.30 V, and 0.301 V at
slow_cold (schematic, trapezoidal rule). The least distance was y2p's peak
of 0.846 V below VDD = 1.14 V.

2. Cause
========

The slow y1 path had captured only 90 to 95% of y1, so R2's y1 term had
been that much too small and its output that much smaller than the loop
equations give. With the full term, R2 swings about 0.25 V per side at
-6 dBFS, more than the plan's 0.18 V.

3. Fix
======

The comparator takes only the sign of y2, so the loop is the same for any
scale of R2's two terms. Cf2 is now 0.625 pF, which makes k2 = Cd2/Cf2 =
0.2 and Cs2/Cf2 = 0.5, keeping Cs2/Cd2 = 1/k1 = 2.5 and therefore the
r2_ratio row. R2's swing falls by a fifth, and the loop bench gives 0.345 V
at slow_hot and 0.329 V at slow_cold, with tone errors of 0.057 and
0.041 dB. The real-number model must take k2 from the bank2 netlist.
