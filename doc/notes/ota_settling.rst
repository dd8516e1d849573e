.. ===========================================================================
.. ota_settling.rst            Settling of the first resonator's OTA
.. ===========================================================================

=====================================
Settling of the First Resonator's OTA
=====================================

1. Failure
==========

With the sampling paths sized and k2 = 0.2, the settle bench gave R1 a
settling error of 1.16 % at slow_hot against the specification's 0.1 % in
5 ns, and 0.14 to 0.68 % at every crossed corner of ``make crossed``
(schematic). R2 settled to 0.038 %.

2. Cause
========

The OTA's loop crossed over at 215 MHz at slow_hot and 249 MHz at
slow_cold in the integrating configuration (stability bench). After the
largest step the pair slews for about 2.5 ns, which leaves some 2.5 ns of
linear settling, and 0.1 % needs about 7 time constants in that time. The
gain boosters made it worse: with 10 uA tails they slewed along with the
main pair and took longer to recover than the main loop, and the error
tail seen at the booster outputs (gp, gn) set the final figure.

3. Attempts
===========

Each attempt was run with the settle bench at slow_cold and slow_hot
(schematic), and the chosen one at all four corners with the settle and
stability benches and at slow_cold with the noise bench. The table gives the range of settling errors
over the variants of each kind. Booster sizes are multiples of the old
booster (5 um inputs, 10 uA tail).

=====================================================================  ================  ================
Change                                                                 slow_cold         slow_hot
=====================================================================  ================  ================
None (104 tail units, 36 top units, boosters 1x)                       0.24 %            1.16 %
Boosters 5x alone                                                      1.56 %            1.37 %
Top sources 60 to 80 units, sinks to match, boosters 3x to 5x          0.034 to 0.12 %   0.019 to 0.064 %
As above with tail 80 or 88 units, boosters 6x                         0.008 to 0.046 %  0.104 to 0.211 %
Boosters 12x, tail 96 or 104 units                                     0.009 to 0.067 %  0.080 to 0.124 %
Tail 96, top 60, boosters 6x, pair 250 um                              0.045 %           0.004 %
As above with 50 fF on each booster output                             0.050 %           0.008 %
=====================================================================  ================  ================

The top-current changes moved the crossover to about 300 MHz. A smaller
tail slewed too long at slow_hot, and larger boosters alone made the main
loop ring. The last two rows differ in the error's swing around the 5 ns
instant: without the 50 fF capacitors it still swung by 0.136 % at
slow_hot, so the figure at 5 ns depended on where the ring crossed zero.
With 50 fF the swing fell to 0.053 % (with 25, 80 and 120 fF the error at
5 ns was 0.021, 0.063 and 0.135 %).

4. Fix
======

The OTA now has a 96-unit tail (960 uA), 60-unit top sources (600 uA per
side), 250 um input devices, booster tails of 60 uA with 80 uA sinks, and
50 fF on each booster output. It draws 2.88 mA at typ. The settle bench
gives 0.055 % at slow_cold and the stability bench 63.6 deg of phase
margin there (schematic, ``signoff sim signoff/ifdsm.toml settle stability
noise --corner slow_cold``).
