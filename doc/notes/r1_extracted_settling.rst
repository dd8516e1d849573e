.. ===========================================================================
.. r1_extracted_settling.rst   Settling of the drawn first resonator
.. ===========================================================================

=====================================
Settling of the Drawn First Resonator
=====================================

1. Failure
==========

With ota and bank1 extracted, the settle bench first gave R1 a settling
error of 0.21 to 0.24 % at slow_hot, against the specification's 0.1 % in
5 ns and 0.008 % on the schematics, and the first whole sign-off run with
both cells drawn gave 4.35 % at slow_cold, 1.38 % at typ and 0.74 % at
fast_hot. The stability bench put R1's loop at 222 MHz with 63.9 deg of
phase margin at slow_hot, against 273 MHz and 67.8 deg on the schematics,
and at 59.1 deg at slow_cold (``signoff sim signoff/ifdsm.toml settle
stability --corner CORNER``, extracted layout of ota and bank1).

2. Cause
========

Two causes were found. The first is capacitance. The extracted routing
adds about 130 fF to each summing-side plate net and 150 fF to each
output-side one (design note on bank1's routing), and the drawn OTA adds
184 fF to each folding node. The waveform of the largest step at slow_hot,
written from the same deck, shows the cost. The pair slews for 2.4 ns, the
output then overshoots by 8.2 % at 3.6 ns into the phase, rings to -1.3 %
at 5.6 ns and recovers with a time constant of about 1.5 ns (0.94 % at
6.6 ns, 0.07 % at 10.6 ns). The figure at 5 ns is taken where the ring
crosses zero, so the error envelope there is nearer 1 %.

The second was a coupling in the OTA's layout. The complement of HOLD ran
the full width of the cell beside cmref, the level that the common-mode
feedback refreshes its capacitors to, with 54 fF between them and 25 fF
more from REFRESH. Each phase edge kicked cmref, the refresh sampled the
kick, and the outputs settled 250 mV below VCM at fast_hot (start-up
bench). The large errors at slow_cold, typ and fast_hot came from this.
The phase lines now have tracks of their own (design note on the OTA's
layout), the common mode sits within 17 mV of VCM at fast_hot, and the
settle bench gives the figures below. The largest step at slow_hot still
overshoots by 8.6 % at 2.85 ns into the phase, rings to -0.29 %, and is
still 0.1 % off at 7.6 ns into it (waveform written from the settle deck of
the clean-clone CI run).

===========  ===============  ===============  ===========
Corner       R1 settling (%)  R2 settling (%)  R1 PM (deg)
===========  ===============  ===============  ===========
typ          0.039            0.033            66.4
slow_cold    0.111            0.055            59.1
slow_hot     0.240            0.037            64.0
fast_hot     0.031            0.017            67.8
===========  ===============  ===============  ===========

3. Attempts
===========

The table gives R1's settling error at slow_hot with both cells extracted
and the phase lines still beside cmref.

=================================================================  =============
Change                                                             Error at 5 ns
=================================================================  =============
First bank1 layout (0.4 to 0.54 pF on each plate net)              1.44 %
bank1 rerouted (design note on bank1's routing)                    0.21 %
As above, OTA tail, top sources and sinks 15 % larger              0.21 %
As above, input pair also 20 % wider                               0.57 %
bank1 rerouted, 25 fF on each booster output                       0.91 %
bank1 rerouted, booster tails and sinks 10 and 6 units             1.80 %
=================================================================  =============

More current moved the loop to 232 MHz but left the ring and the slow
tail as they were, and a wider pair loaded the folding nodes until the
phase margin fell to 58.4 deg. The two booster changes overshot by 9.0 and
9.5 % and left the same slow part (0.25 and 0.24 % at 8.6 ns), so the
figures at 5 ns differ only by where the ring stood. The slow part is
therefore not the boosters' doublet. Its time constant is close to that
of the common-mode loop (62 MHz at slow_hot), which the drawn cells' small
differences between the P and N sides would turn into a differential
error; that was not checked further. Switches of 0.2 um length in bank1's
feedback and sampling paths were also drawn, but Magic's extraction of
that layout did not finish within 10 minutes, so no figure exists for it.

4. Status
=========

The settling row stays open for R1 at the slow corners and the phase
margin row at slow_cold, 0.9 deg short. Closing them needs the
large-signal overshoot damped, which means less capacitance on the OTA's
folding nodes and on bank1's output-side and summing-side plates, rather
than more current.
