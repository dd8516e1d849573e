.. ===========================================================================
.. bias_input.rst              Decoupling of the bias input
.. ===========================================================================

======================
Bias Input Decoupling
======================

1. Failure
==========

Loop runs with the trapezoidal rule at slow_hot, with chgtol raised to
1e-13, and with a clock source without breakpoints each stopped with
"timestep too small", and each time ngspice named the node IBIAS.

2. Cause
========

IBIAS is the gate and drain of a 4 um diode fed by the 20 uA source, with
about 30 fF on it. The node is stiff and almost without charge, so the
integration rule rang on it once the steps grew.

3. Fix
======

A 0.6 pF MIM capacitor (CIB) decouples IBIAS to VSS in the bias cell. In
the product it also holds the bias input against coupling from the clock
lines that run beside it. The loop at slow_hot then ran to the end.

With ota and bank1 extracted, the loop at fast_hot stopped the same way at
463 ns, again at IBIAS (``signoff run signoff/ifdsm.toml``). CIB is now
2 pF (36 um square), which gives the node a time constant of about 10 ns,
and the start-up bench still settles within its row at fast_hot (3.3 mV).
