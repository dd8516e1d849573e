.. ===========================================================================
.. r1_settling_tail.rst        Slow settling tail of the first resonator
.. ===========================================================================

=========================================
Slow Settling Tail of the First Resonator
=========================================

1. Failure
==========

The settle bench read R1's error at one instant, 5.0 ns after an ideal P1
edge, with bench lines of 50 ps edges, and gave 0.092 % at slow_cold in
the clean-clone CI run of 941e700. At slow_cold that instant fell in a dip
of the ring. A copy of the same deck, read as the largest error from 5 ns
after the transfer's last switch (its DAC line, 0.7 ns after P1) to the
end of the held phase, gave 0.123 % (ota and bank1 extracted).

The settle bench now steps R1 inside the core, with the clock generator's
lines and a decided bit from a comparator at 1 mV, and reads the largest
error from 5 ns after the transfer's last switch. On the previous OTA it
gave 0.111 % at slow_cold, where the DAC line closes 2.31 ns after the
clock edge (``signoff sim signoff/ifdsm.toml settle --corner slow_cold``,
ota and bank1 extracted). The specification's limit is 0.1 %.

2. Cause
========

The runs of this section are copies of the previous settle deck with R1's
circuit alone, at slow_cold with ota and bank1 extracted and the extracted
OTA edited in place, read from 5 ns after the DAC line. The error there
is 1.0 mV 4.75 ns after the DAC line and then decays with a time constant
of about 1.1 ns. From 5.5 ns on, the differential booster outputs and
folding nodes stay within 0.13 mV of their final levels while the output
is still 0.6 mV off, so the tail is not the boosters' doublet.

===========================================================  ===============
Node held at its settled level by a source                   Error after 5 ns
===========================================================  ===============
None                                                         0.123 %
Booster outputs gp and gn (no gain boost)                    0.011 %
VBP                                                          0.073 %
Control node ctrl                                            0.122 %
Boosters' reference ref                                      0.146 %
VBP, VBPC, VBNC, VBN, ref and ctrl                           0.037 %
None, at a supply of 1.26 V                                  0.086 %
===========================================================  ===============

During slewing the tail node of the input pair falls by about 120 mV. It
moves the tail current through the drain conductance of M0 and kicks VBP
by about 4 mV through M0's gate-drain capacitance, so every transfer
starts with a common-mode disturbance of the OTA. The operating point at
the end of the largest step (outputs at 0.40 and 0.78 V, schematic OTA)
shows why it reaches the differential output. The folding nodes sit at
0.167 V, so the sinks M9 and M10 run at 0.167 V against a saturation
voltage of 0.170 V and M11 and M12 at 0.167 V against 0.146 V, and the
high side's PMOS cascode M6 has 0.179 V against 0.165 V. The two halves
then answer a common-mode disturbance differently, and the difference
decays with the slow shared nodes. An AC step at that operating point
shows a slow part of about 0.2 % at 5 ns that is absent with the outputs
balanced.

3. Attempts
===========

The table gives the error after 5 ns in the runs of section 2 (previous
deck) and, for the folding-node level, in copies of the new settle deck
at three corners. CP1 and CP2 are the sensing and refreshed capacitors of
the common-mode feedback, M13 the source follower that sets the boosters'
reference and so the folding nodes.

=======================================================  ==================================
Change                                                   Error after 5 ns
=======================================================  ==================================
Booster tails and sinks 1.5 or about 0.7 times           0.103 and 0.089 %
CGP and CGN 15 or 40 fF                                  0.128 and 0.110 %
Booster pair or mirror two thirds as wide                0.117 and 0.133 %
2, 4 or 16 pF from VBP to VDD                            0.117, 0.111 and 0.095 %
CP1 two or three times, M11 and M12 1.5 times            0.066 and 0.042 %, start-up row
                                                         18.5 and 64.7 mV at fast_hot
CP1 and CP2 both twice                                   0.157 %
M11 and M12 1.5 times                                    0.127 %
M13 3 times (folding nodes 0.167 to 0.218 V),            0.024, 0.136 and 0.209 %
new deck at slow_cold, slow_hot and fast_hot
M13 4, 4.5 or 5 um, new deck, same corners               0.068 / 0.062 / 0.046 %,
                                                         0.054 / 0.103 / 0.056 %,
                                                         0.043 / 0.135 / 0.077 %
M7 and M8 90 um with M13 4, 4.5 or 5 um, same corners    0.052 / 0.026 / 0.028 %,
                                                         0.042 / 0.062 / 0.038 %,
                                                         0.035 / 0.101 / 0.059 %
=======================================================  ==================================

The capacitor changes slowed the common-mode refresh, so the start-up row
failed. Raising the folding nodes saturates the sinks at slow_cold but
squeezes the cascodes M7 and M8 at the lowest output at the hot corners.
With M13 6 um wide the largest step at slow_hot overshoots by 7 % and is
still 0.14 % off 5 ns after its last switch. Wider
cascodes lower their saturation voltage and widen the window.

4. Fix
======

M13 is 4 um instead of 3 um, which lifts the folding nodes at slow_cold,
and the boosted cascodes M7 and M8 are 90 um instead of 60 um (12 fingers
of 7.5 um). The layout script places the wider devices in the same rows,
and the drawn OTA passes its DRC, LVS and phase-margin row
(``signoff run signoff/ota.toml``). The table gives the figures with ota
and bank1 extracted (``signoff sim signoff/ifdsm.toml BENCH --corner
CORNER``). The noise column comes from the noise bench of that revision,
which counted only the voltage across Cs1; the bench that counts the
charge kept on the feedback capacitors gives higher figures (design note
on the noise charge kept by the first resonator's banks).

==========  ===========  ===========  ===========  ===========  ==========
Corner      R1 settling  R2 settling  R1 PM        Start-up     Noise
==========  ===========  ===========  ===========  ===========  ==========
typ         0.031 %      0.027 %      68.8 deg     0.51 mV      28.1 uV
slow_cold   0.052 %      0.047 %      61.8 deg     0.55 mV      25.6 uV
slow_hot    0.027 %      0.038 %      66.2 deg     3.27 mV      30.1 uV
fast_hot    0.027 %      0.014 %      70.2 deg     4.21 mV      31.0 uV
==========  ===========  ===========  ===========  ===========  ==========

The start-up row was 3.89 mV at fast_hot before the change. The settle
bench, rerun alone at the eight crossed corners (``signoff sim
benches/crossed.toml settle``), meets the row at seven of them, 0.076 % at
worst (ss_low_hot_bcs), and its operating point fails at fs_high_cold.
The loop, resonator and test-mode benches are not in this table, and the
README's results give their figures from a whole CI run.
