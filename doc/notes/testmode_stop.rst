.. ===========================================================================
.. testmode_stop.rst           End of the test-mode run
.. ===========================================================================

========================
End of the Test-Mode Run
========================

1. Failure
==========

The testmode bench at slow_cold found no rise of PASS, although DONE rose
after the full window and the tone correlated from DOUT with the test
logic's weights lay 0.024 dB from nominal (schematic, ``signoff sim
signoff/ifdsm.toml testmode --corner slow_cold``), well inside the 1 dB
window.

2. Cause
========

The test logic raises PASS and DONE on the same clock edge, and both reach
the analog side through one bridge with equal edges. The run stopped once
DONE passed 0.5 V, but PASS is measured at half the supply, 0.57 V at
slow_cold. The stop came at a time point where both lines lay between the
two levels, so the measure never saw PASS cross. At the corners where PASS was
found, the time point of the stop happened to lie above the measure level.

3. Fix
======

The run now stops once DONE passes 90 % of the supply, which PASS has then
also passed on its identical edge.
