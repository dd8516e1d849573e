.. ===========================================================================
.. resonator_pole.rst          Pole and image of the resonators
.. ===========================================================================

=================================
Pole and Image of the Resonators
=================================

1. Bench
========

The resonator bench runs R1 and R2 together for 18 periods from a preset
state, with R2's input taken from R1's output, the phases, windows and
exchange lines of the settle bench through 50 ohm, and a random bit
sequence of its own for each resonator. It fits each bank's held outputs
to the loop equations with one coefficient per exchange state, and prints
each resonator's pole radius error, the input and DAC gains of each bank,
R2's y1 coefficient against its DAC coefficient, the bank-to-bank gain
mismatch and sampling skew, and the image that they give at fs/4 - 1 MHz.
A run costs about 3 million PSP evaluations (33 s at typ).

2. Failure
==========

Every row of the bench is missed. On the schematics at typ, with no
mismatch, the poles of R1 and R2 lie 0.51 and 0.55 % outside the unit
circle (radius 1.0046 to 1.0055), with a y[n-1] term of about -1 %, and
the image is -74 dBc. With 8 mismatch samples the pole errors are 0.47 to
0.67 % and 0.53 to 0.58 %, and the image -81 to -54 dBc. With ota and
bank1 extracted, the 32 runs (4 corners, 8 samples) give pole errors of
0.61 to 1.39 % and 0.53 to 1.27 % and images of -60.4 to -38.9 dBc, and
the first sample at typ gives R2's y1 coefficient 0.88 % off its DAC
coefficient (``signoff run signoff/ifdsm.toml``, extracted layout).

3. Cause
========

A copy of the netlist with the output-side window and exchange switches
of bank1 at a quarter of their width roughly halved R1's excess feedback
coefficient (0.0085 to 0.004) and its y[n-1] term (-0.009 to -0.003). The
main cause on the schematics is therefore signal-dependent charge from
those switches, which lands on the feedback capacitors' floating plates
when they open. With the first drawn OTA, the held output of R1 also moved during
the hold phase (about 6 % at 1.2 ns into it, then 3.6 % above its value at
the end of the transfer), and R2's y1 coefficient was 3 to 4 % off. That
layout coupled the phase lines onto the common-mode feedback's reference
(design note on the OTA's layout); with that mended the y1 coefficient is
0.88 % off at typ, and the hold phase was not looked at again. The extraction of the earlier bank1
layout also showed unequal couplings onto the summing nodes; those of the
present one were not examined one by one.

4. Status
=========

The rows stay open. Opening the summing-side switches before the
output-side ones, as the early phases already do for sampling, is the
first change to try.
