.. ===========================================================================
.. r2_coefficient.rst          R2's input coefficient against bank1's k1
.. ===========================================================================

=====================================
R2's Input Coefficient
=====================================

1. Failure
==========

The ratio bench gave R2's y1 coefficient 2.03 % off its DAC coefficient
at fast_hot, against the project's 2 % (``signoff sim signoff/ifdsm.toml
ratio --corner fast_hot``, bank1 extracted, with the feedback capacitors'
delayed output-side lines), and 1.73 to 1.87 % at the other corners. At the
crossed corners ff_low_hot and ss_low_hot_bcs it also exceeded 2 %.

2. Cause
========

Cs2 was drawn at Cd2 Cf1/Cs1, for k1 = 0.4. The drawn bank1 has a k1 of
0.407 to 0.409, because the wiring between each Cs1's top and bottom plate
nets adds about 27 fF to its 1 pF, so R2's y1 coefficient came out about
2 % high against its DAC coefficient.

3. Fix
======

Cs2 is now 14.29 um square (0.309 pF), 1.2 % under Cd2 Cf1/Cs1, which
leaves R2's coefficient at 0.47 to 0.76 % from its DAC coefficient at the
four corners (ratio bench, bank1 extracted). The resonator bench, which
measures both coefficients in operation, read 0.38 to 0.93 % at typ before
the change.
