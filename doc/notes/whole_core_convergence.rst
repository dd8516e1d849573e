.. ===========================================================================
.. whole_core_convergence.rst  Convergence of the whole-core benches
.. ===========================================================================

=====================================
Convergence of the Whole-Core Benches
=====================================

1. Failure
==========

In the clean-clone CI run after R2's Cs2 was resized, the loop bench at typ
stopped at about 1.4 us after 1,313 iterations on one time point, and the
test-mode bench at fast_hot stopped at 1.93 us with "timestep too small",
ngspice naming no node. The same loop at typ had run to its end before the
resize, and the test-mode bench had not been run with the drawn OTA's
rewiring and the delayed output-side lines before that CI run.

2. Cause
========

The cause was not shown. The likely one is that the banks' capacitor
plates float between their phases and the clock generator's latches hold
their state on gates only, so those nodes have no conductance to any fixed
level while they float, and a small change of the circuit moves where a
step fails. The waveforms before the stops were not examined.

3. Fix
======

The loop and test-mode benches now set rshunt = 1e12, as the ratio and
stability benches already did: 1 Tohm from every node to ground, which
drains a 1 pF plate with a time constant of 1 s and so leaves every held
charge as it was over a run of 4 us.

With it the loop and test-mode benches ran to their ends at the four
corners, in single runs and in the next clean-clone CI run.
