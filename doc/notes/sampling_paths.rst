.. ===========================================================================
.. sampling_paths.rst          Sampling paths sized at a mid-rail input
.. ===========================================================================

==================================
Sampling Paths at a Mid-Rail Input
==================================

1. Failure
==========

At the slow corners the tone came out 1.7 to 1.8 dB low, and in test mode
PASS never rose at typ. The settle bench had driven the input at 0.4 and
0.8 V, where one device of each transmission gate is strong, so the weak
mid-rail case was never simulated.

2. Cause
========

bank1's input gates (6 and 12 um) and VCM gates (2 and 4 um) left 10 to 12%
of the previous DAC level on Cs1 at a mid-rail input, which raises the DAC
gain at fs/4. Ct's gates (1 to 4 um) and bank2's y1 gates (3 and 6 um, with
a 1 um top-plate switch) were slower still.

3. Fix
======

Every sampling path was sized from the device sweep for a time constant of
at most 0.6 ns at 0.6 V, counting the source, the gates and the top-plate
switch. The sampling bench drives each path at mid-rail from the opposite
level and holds the residue and time constant to rows of their own. Its
first run still showed Ct's tone gates at 0.92 ns (two 16 um PMOS gates in
series at 0.8 V), so those became 32 um.

======================  ============================  ===================
Path                    Gates                         Time constant
======================  ============================  ===================
input to Cs1            40 um NMOS, 80 um PMOS        0.47 ns at slow_hot
VCM to Cs1 (test)       as the input                  0.30 ns at slow_hot
VREFP to Ct (test)      two 32 um PMOS in series      0.53 ns at slow_hot
y1 to Cs2               12 um NMOS, 24 um PMOS        0.35 ns at slow_hot
top plates to VCMI      24 um (Cs1), 12 um (Ct),      included above
                        8 um (Cs2)
======================  ============================  ===================

The figures are from the sampling bench on the schematics (``signoff sim
signoff/ifdsm.toml sampling --corner slow_hot`` with bank1 on its
schematic).

4. Drawn Plates
===============

With bank1 drawn and extracted, its plates carry 80 to 200 fF of routing
each (design note on bank1's routing), and the input path reached 0.65 ns
and Ct's VREFP path 0.66 ns at slow_hot. The input gates are now 56 um
NMOS and 112 um PMOS, the VCM gates 48 um and 96 um, Cs1's top-plate
switch to VCMI 40 um, Ct's two tone gates in series 40 um PMOS and 5 um NMOS each,
and Ct's top-plate switch to VCMI 16 um. The sampling bench then gives
0.591 ns at slow_hot and 0.599 ns at slow_cold at worst, with bank1
extracted (``signoff sim signoff/ifdsm.toml sampling --corner slow_hot``,
and the clean-clone CI run for slow_cold). The margin at slow_cold is
under 1 ps.

After the drawn OTA was rewired and the feedback capacitors' output-side
lines were delayed, the clean-clone CI run gave 0.601 ns at slow_cold. The
input gates are now 64 um NMOS and 128 um PMOS (eight and sixteen 8 um
fingers), and the sampling bench gives 0.594 ns at slow_cold at worst
(``signoff sim signoff/ifdsm.toml sampling --corner slow_cold``, bank1
extracted). bank1 still passes its own configuration.

For the image at slow_cold the input gates are now 112 um NMOS and 144 um
PMOS, the PMOS 0.6 um long, with faster turn-on edges from their NAND and
inverter (design note on pole and image of the resonators). The sampling
bench gives 0.585 ns at slow_cold with a residue of 0.031 % (``signoff sim
--corner slow_cold signoff/ifdsm.toml sampling``, bank1 extracted).
