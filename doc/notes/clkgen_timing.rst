==============================
Clock Generator Timing Repairs
==============================

1. Failures
===========

The first cuts of the clock generator failed the order checks of its
testbench in the ways listed below. All times are VDD/2 crossings.

================================  ==========================================  ===========================================
Failure                           Cause                                       Fix
================================  ==========================================  ===========================================
W1 rose 40 ps after P1 (typ)      One reset pulse cleared both windows, so    Resets are steered by the period parity,
                                  the set of the new window waited for it     and P1 starts one delay cell after the set
P2 rose ahead of its gate         The exchange completion term gated N2       The completion term (BUSY) enters the NOR
(slow_cold)                       only, and the delayed copy N2D bypassed it  that forms N2, ahead of both P2 paths
P1E lead 0.13 ns (typ)            One delay cell in the early path            Two delay cells, 0.20 ns at fast_hot
LAT late by 0.104 ns (slow_cold)  inv_4 on the P2 line                        inv_8
Edges of 135 ps (slow_cold)       buf_8 on about 110 fF                       buf_16, under 100 ps from 10 to 90 %
================================  ==========================================  ===========================================

2. Gaps and Phase Widths
========================

The mid gap holds, in sequence, the fall of the ending R2 window, the move of
that bank's exchange line and the completion gate, so it is longer than the
boundary gap. The table below gives both gaps and the phase widths from the
clock generator testbench, with the loads of that testbench.

==========  =================  ============  ============  ============
Corner      Boundary gap (ns)  Mid gap (ns)  P1 (ns)       P2 (ns)
==========  =================  ============  ============  ============
typ         0.58               0.65 - 0.69   5.63          5.60 - 5.64
slow_cold   0.80               0.89 - 0.94   5.40          5.36 - 5.41
slow_hot    0.81               0.91 - 0.96   5.38          5.34 - 5.40
fast_hot    0.44               0.49 - 0.53   5.77          5.76 - 5.79
==========  =================  ============  ============  ============

The comparator clock LAT rises at most 0.055 ns after P2 falls, so with the
comparator's decision time the bit is ready before P1 rises at every corner.
