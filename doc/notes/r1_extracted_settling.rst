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

4. Causes in the OTA's Wiring
=============================

The waveform of the largest step at slow_hot was written from a copy of
the settle deck, and single groups of the extracted OTA's wiring
capacitance were removed from copies of that deck. The common mode of R1's
outputs fell by about 18 mV during the step and came back with a time
constant of about 2 ns, but the differential tail did not follow it. The
tail was still there with the wiring of ctrl, cmref and the refreshed
capacitors removed, and it vanished when only the 5.2 fF between HOLD and
VBNC was removed. The slow part was therefore not the common-mode loop.
Three couplings were found, each with its own fix.

- The boosters' reference (ref) ran the full width of three channels
  between the lanes of fp and fn, with 36 fF from each. The folding nodes'
  swing after the step moved the reference of both boosters.
- The lanes of fp, gp and the boosters' internal nodes ran from narrow rows
  out to spines at the edge of the widest row. These lanes were most of
  the load on gp (77 fF) and on the boosters' nodes, which slowed the
  boosters and cost phase margin.
- Each HOLD edge kicked VBNC through 5.2 fF. VBNC is set by a 1 um diode
  and carried only some 300 fF of gate and wiring load, so the kick was
  estimated at 20 mV, with a recovery of about 2 ns. The reference ref
  follows VBNC through M13.

The table gives the error at 5 ns and at 7 ns into the phase with each
group removed (settle deck copy, slow_hot, extracted layout). The first
three rows use the OTA as it stood before section 5, the others the OTA
with the local spines of section 5.

===========================================================  ========  ========
Capacitance removed                                          5 ns (%)  7 ns (%)
===========================================================  ========  ========
None (before section 5)                                      0.240     -0.120
fp and fn to ref (72.6 fF)                                   0.035     -0.080
fp and fn to cs (134 fF)                                     0.151     -0.109
None (local spines)                                          0.106     -0.059
All wiring of the OTA                                        0.105     0.003
All wiring of VBNC (29.6 fF)                                 0.080     0.003
Phase lines to VBNC and VBPC (11 fF)                         0.082     0.001
All wiring of VBP, of VBN or of VBPC                         0.105 to  -0.055 to
                                                             0.124     -0.061
===========================================================  ========  ========

With the OTA's schematic and bank1 extracted the same deck gave 0.112 %
at 5 ns and 0.006 % at 7 ns, and with the OTA extracted and bank1's
schematic it gave 0.368 %.

5. Attempts on the Drawn OTA
============================

The table gives R1's settling error from the settle bench and its phase
margin from the stability bench, with ota and bank1 extracted, for each
change kept in turn (``signoff sim signoff/ifdsm.toml settle --corner
CORNER`` and ``stability --corner slow_cold``).

======================================================================  ========  =========  =========
Change                                                                  slow_hot  slow_cold  PM at
                                                                        (%)       (%)        slow_cold
======================================================================  ========  =========  =========
None                                                                    0.240     0.111      59.1 deg
ref two empty tracks from fp and fn (36.5 to 8.1 fF each)               0.084     0.041      59.4 deg
Spines of fp, gp and the boosters' nodes beside their devices           0.106     0.114      60.9 deg
Phase-line spines outermost, 2 pF from VBNC to VSS in the bias cell     0.107     0.106      60.9 deg
CGP and CGN 50 to 25 fF                                                 0.012     0.083      61.1 deg
======================================================================  ========  =========  =========

The slow_cold figure of the first row is the one of section 2. The local
spines took gp from 77 to 34 fF and fp from 160 to 137 fF.

The spines beside the devices removed the ring, so the figure at 5 ns no
longer fell where the ring crossed zero, and a slow tail set it at both
corners. Decoupling VBNC removed that tail at
slow_hot, which left the recovery from the overshoot as the figure there.
The 25 fF booster capacitors shortened that recovery.

The variants below were not kept. The first four were run on copies of
the settle deck with the layout of the row before the last one, the others
with the final layout (slow_cold unless marked).

===============================================  ==================================
Variant                                          Error at 5 ns
===============================================  ==================================
2 pF on VBP or on VBN as well                    0.090 and 0.085 %
2 pF on VBPC as well                             0.178 %
CGP and CGN 35 fF                                0.082 %, and 0.044 % at slow_hot
CGP and CGN removed                              0.143 %
1 pF from ref to VSS                             0.124 %
M13 and M14 three times as wide                  0.089 %
Booster tails 90 uA, booster sinks 120 uA        0.561 % (1.01 % at 5.5 ns)
M11 and M12 1.5 times as wide                    0.009 % (0.083 % at 5.75 ns)
===============================================  ==================================

6. Status
=========

R1 now meets the settling row at every corner and the phase margin row at
slow_cold, with ota and bank1 extracted. The table gives the figures of
the final layout (``signoff sim signoff/ifdsm.toml BENCH --corner
CORNER``). The noise and start-up figures were taken with the 25 fF
capacitors drawn before their strap was moved inside the plate, which
changes no net by more than 1 fF.

==========  ===========  ===========  ===========  ===========
Corner      Bench        R1           R2           Limit
==========  ===========  ===========  ===========  ===========
slow_hot    settle       0.012 %      0.030 %      0.1 %
slow_cold   settle       0.083 %      0.045 %      0.1 %
typ         settle       0.040 %      0.031 %      0.1 %
fast_hot    settle       0.004 %      0.015 %      0.1 %
slow_cold   stability    61.1 deg     63.8 deg     60 deg
slow_hot    stability    65.7 deg     68.9 deg     60 deg
fast_hot    stability    69.8 deg     71.0 deg     60 deg
==========  ===========  ===========  ===========  ===========

The noise bench gives 26.7 uVrms in band at slow_cold (at most 40), and the
start-up bench a largest common-mode error of 3.9 mV at fast_hot (at most
5 mV), against 4.6 mV before these changes.

The settle bench was also run at four of the crossed corners (``signoff sim
benches/crossed.toml settle --corner CORNER``). The table gives R1's error
there.

===============  ==============  ===============
Corner           Before (%)      Final (%)
===============  ==============  ===============
sf_low_hot       0.31            0.010
fs_low_hot       0.20            0.007
ff_low_hot                       0.034
ss_low_hot_bcs   0.52            0.132
===============  ==============  ===============

The figures before are those of the crossed-corner run with R1 extracted,
which gives only the worse of the two resonators at ff_low_hot (0.094 %).
At ss_low_hot_bcs R1 still misses the row.

No PSP device was added and no bias current changed. The loop bench was
not rerun for these changes alone, and its cost at slow_cold rose later
(design note on the loop's CPU time). The headroom row was not rerun
either. In the clean-clone CI run of the present core, after the later
changes to the banks and the clock generator, R1 settled to 0.092 % at
slow_cold and kept 61.0 deg of phase margin there, and the loop bench
gave 0.314 V of headroom. The margin at slow_cold is small. The error
there still has a hump of about 0.1 % between 5 and 5.75 ns that then
decays with a time constant of about 1.3 ns. About half of it remains with
all of the OTA's wiring removed, so it lies in the circuit rather than in
the layout. It grew tenfold with more booster current and did not move with
a stiffer ref.
Read over the whole held phase from the transfer's last switch, that tail
missed the row, and its cause and fix are in the design note on the slow
settling tail of the first resonator.
