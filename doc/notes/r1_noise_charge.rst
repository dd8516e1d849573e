.. ===========================================================================
.. r1_noise_charge.rst         Noise charge kept by the first resonator's banks
.. ===========================================================================

================================================
Noise Charge Kept by the First Resonator's Banks
================================================

1. Failure
==========

The noise bench counted the voltage across the transferring bank's Cs1,
on the reasoning that the resonator keeps the charge that Cs1 takes from
the summing node, and gave 31.0 uVrms at fast_hot at worst in the
clean-clone CI run of f6b7739. Counted as the charge that bank A keeps on
its two feedback capacitors, referred to the input through Cs1, with the
kT/C term unchanged, it gives the figures below against the
specification's 40 uVrms (``signoff sim signoff/ifdsm.toml noise --corner
CORNER``, ota and bank1 extracted).

==========  ==========  ==========  ==========
Corner      OTA share   kT/C        In band
==========  ==========  ==========  ==========
typ         37.1 uV     20.4 uV     42.3 uV
slow_cold   31.8 uV     18.7 uV     36.9 uV
slow_hot    36.5 uV     22.2 uV     42.8 uV
fast_hot    43.7 uV     22.2 uV     49.1 uV
==========  ==========  ==========  ==========

2. Cause
========

The banks leave the OTA in turn. During a transfer the OTA's input noise
puts a charge of (Cs1 + Cp) times that noise on the bank's Cf1, where Cp
is the summing node's own capacitance (the input pair's gates, the
switches' junctions and the wiring). The charge on Cp stays with the OTA,
so the bank keeps all of it, and the old bench counted only the Cs1 part.

With 22.2 uV of kT/C at fast_hot, the OTA share must fall to 33.3 uV
there, a 42 % cut in noise power. The folded spectrum at fast_hot is 92 %
below 800 MHz, inside the loop's bandwidth. Split by device, the input
pair gives 14 % of the OTA share's power, the top sources M3 and M4 12 %,
the sinks M9 and M10 9 %, M11 and M12 3 %, the boosters' pairs, sinks and
mirrors 44 % (through the folding nodes' capacitance, which turns the
boosters' noise at fp and fn into current), and the bank's switches 13 %.

3. Attempts
===========

Each attempt edited the extracted OTA of a copy of the noise deck and of
the settle deck at each corner. The noise figures are in band, with the
kT/C term as the bench counts it.

=================================================  =======================  =======================
Change                                             Noise, typ / slow_hot /  R1 settling, slow_cold
                                                   fast_hot                 / slow_hot / fast_hot
=================================================  =======================  =======================
None                                               42.3 / 42.8 / 49.1       0.052 / 0.027 / 0.027 %
1. Input pair 150 um instead of 250 um (Cp)        40.0 / 40.8 / 45.8       0.037 / 0.143 / 0.045 %
2. Pair 200 um, booster tails and sinks twice,     38.8 / 39.6 / 44.7       0.050 / 0.067 / 0.033 %
   CGP and CGN 100 fF
3. Pair 200 um, CGP and CGN 100, 150 or 200 fF     39.1 / 39.9 / 45.0,      0.107 / 0.056 / 0.036 %,
                                                   38.3 / 39.2 / 44.1,      0.160 / 0.080 / 0.051 %,
                                                   37.7 / 38.7 / 43.4       0.182 / 0.165 / 0.055 %
=================================================  =======================  =======================

Attempt 2 adds 320 uA of booster current, about 0.38 mW at typ against
the 0.39 mW left under the power row (not simulated). Smaller changes
gave less. With a 150 um pair, twice the booster current and 100 fF CGP,
300 fF more on each output took the OTA share at fast_hot only from 37.5
to 36.0 uV, and twice the booster current alone took it from 43.7 to
43.0 uV.

4. Status
=========

The row stays unmet at fast_hot and is listed in ``signoff/pending``. The
smaller pair and the slower boosters that cut the noise both slow R1's
settling, and the rest of the OTA share is the folded cascode's own
noise, set by the gm of its sinks and top sources, which the 1.14 V
supply keeps in moderate inversion. A cut of 42 % at fast_hot would need
larger capacitors in bank1 and an OTA scaled to drive them within the
power row, and that was not attempted. The circuit is unchanged.
