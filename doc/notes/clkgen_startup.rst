======================================
Clock Generator Start-Up in Simulation
======================================

1. Failure
==========

At slow_cold the operating point of the clock generator testbench did not
converge. Gmin and source stepping failed and the transient stopped with
"timestep too small" before its first point.

2. Cause
========

The window and exchange latches are cross-coupled gates with no defined state
before the first clock edge, and the solver finds no single operating point
for them at ss and -20 C.

3. Fix
======

The testbench ramps the supply from zero in 0.5 ns and starts the transient
from zero (``uic``), with RST_N low for the first two clock periods. Every
latch is then defined by the reset or by the first clock period. A testbench
that contains the clock generator must start the same way.
