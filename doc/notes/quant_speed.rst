================================
Comparator Decision Time at 1 mV
================================

1. Failure
==========

The first sizing of the quantiser (input pair 4 um / 0.3 um, latch NMOS at
0.13 um, clock switch 4 um) decided a 1 mV input in 0.79 ns at slow_cold,
above the 0.7 ns limit.

2. Cause
========

At slow_cold the 0.6 V input common mode leaves the input pair little
overdrive, so the internal nodes discharge slowly. The latch NMOS have their
sources at VDD when the evaluation starts, and at 0.13 um their threshold with
0.6 V of source-body bias is 0.59 V, so regeneration starts late.

3. Fix
======

The input pair is 12 um / 0.5 um in four fingers, the latch NMOS are 0.3 um
long (threshold 0.47 V with the same bias) and the clock switch is 8 um. The
decision time at 1 mV is now 0.57 ns at slow_cold and 0.58 ns at slow_hot.
