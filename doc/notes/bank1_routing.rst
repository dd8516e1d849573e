.. ===========================================================================
.. bank1_routing.rst           Routing capacitance of the drawn bank1
.. ===========================================================================

======================================
Routing Capacitance of the Drawn bank1
======================================

1. Failure
==========

The first layout of bank1 passed DRC, LVS and its bank_ratio row, but its
wiring loaded the first resonator far beyond the schematic's estimate. The
table gives the capacitance of each group of nets (extracted layout), summed
over every C element that touches the net in the netlist written by
``signoff run signoff/bank1.toml``. A capacitor's coupling between its own
plates counts on both of its nets.

=======================================  ====================
Nets                                     First layout
=======================================  ====================
cfx_o*, cfy_o* (Cf1, output side)        514 to 538 fF
cfx_s*, cfy_s* (Cf1, summing side)       517 to 528 fF
csp_t*, csn_t* (Cs1 top plate)           394 to 409 fF
ctp_t*, ctn_t* (Ct top plate)            176 to 183 fF
csp_b*, csn_b* (Cs1 bottom plate)        475 to 517 fF
ctp_b*, ctn_b* (Ct bottom plate)         206 to 214 fF
SUMP, SUMN                               223 to 224 fF
OUTP, OUTN                               252 to 291 fF
=======================================  ====================

With this bank1 the first resonator's loop crossed over at 150 MHz instead
of 273 MHz at slow_hot, its settling error rose from 0.008 % to 1.44 %
against the specification's 0.1 % in 5 ns, and the input sampling time
constant rose from 0.53 ns to 0.77 ns against the project's 0.6 ns
(extracted layout, the commands of section 4).

2. Cause
========

Every row of the array ran a Metal3 lane at 0.5 um pitch for each net that
had a unit in it, across the full width of the row and out to the spines,
with a VSS shield between any two plates. The scattered plan gave each Cf1
net units in ten rows, so it had about 1.3 mm of such lanes, each coupled
to its neighbours over 0.3 um. The spines all ran the full height, and the
crossing lanes for the summing nodes and outputs ran at 0.5 um pitch above
and below the whole cell.

Part of the load cannot be routed away. In Magic's extraction a unit MIM
carries about 1.3 fF on its top plate and 1.6 fF on its bottom plate before
any wire is drawn (a strapped column of eight units measured on its own),
so a 50-unit Cf1 starts near 65 fF on its output side and 80 fF on its
summing side, and a 20-unit Cs1 near 27 fF and 32 fF. Couplings to VINP,
VCM, VREFP and VREFN, mostly in the input gates' own fingers, add about
64 fF to each Cs1 bottom plate.

3. Attempts
===========

The array was redrawn as vertical runs of units. A run's bottom plates share
one Metal5 plate and its top plates one TopMetal1 strap, so the units carry
the net themselves and each run needs one pair of stubs at its end. Cf1
and Ct runs end on a routing channel along the horizontal axis, Cs1 runs
on channels beyond the ring. The attempts below were each extracted with
``signoff extract signoff/bank1.toml bank1`` (extracted layout) and
simulated with the settle and stability command of section 4.

=====  ==========================================================
Step   Change
=====  ==========================================================
A      Runs and a centre channel with one lane per net
B      One lane per net in each half of the channel
C      Plan solved again on the 7.6 um row pitch, Ct runs stacked
D      Switch spines at 0.5 um with 5 um slots for SUMP, SUMN,
       OUTP and OUTN, which alternate with quieter lanes, and
       Cf1's switches next to the spines
E      The fix of section 4, with the rows reordered so that both
       halves of each transmission gate lie in neighbouring rows
=====  ==========================================================

Step A did not match the schematic. A column's run above the axis and its
mirror image below it put their stubs at the same x, so stubs that crossed
the axis shorted bank A's nets to bank B's. Every Cf1 and Ct net therefore
has one lane in each half of the channel, and bank B's lanes mirror bank
A's.

Step B failed DRC (two TopVia1 of the centre column's ring dummies 0.16 um
apart) and bank_ratio with 292 ppm. The channel had moved the rows off the
pitch that the plan's sums assume, so Cf1's and Ct's centroids lay 1.2 um
and 4.1 um off centre. The plan of step C was solved with nine empty rows
in place of the channel. Ct's seven units cannot be balanced by runs that
all touch the channel at that height, so its two middle columns stack
three runs each, whose stubs pass under the runs below them.

The next table gives each step's capacitance (extracted layout) and the
first resonator's figures at slow_hot (extracted layout).

========  ==========  ==========  ==========  ==========
Nets      Step B      Step C      Step D      Step E
========  ==========  ==========  ==========  ==========
cf*_o*    181-184 fF  177-180 fF  160-164 fF  153-159 fF
cf*_s*    149-155 fF  144-150 fF  136-143 fF  128-136 fF
cs*_t*    121-122 fF  125-127 fF  117-118 fF  115-117 fF
ct*_t*    90-95 fF    91-96 fF    82-88 fF    80-88 fF
cs*_b*    200-204 fF  205-210 fF  193-197 fF  191-196 fF
ct*_b*    111 fF      115-117 fF  103-107 fF  101-106 fF
SUMP/N    143-151 fF  139-146 fF  86-89 fF    93-94 fF
OUTP/N    182-189 fF  177-185 fF  119-120 fF  114-115 fF
Settling  0.244 %     0.244 %     0.221 %     0.242 %
Loop fu   207.5 MHz   208.1 MHz   222.4 MHz   222.2 MHz
========  ==========  ==========  ==========  ==========

Step E lowered the outputs and Ct's series node (ctp_b_r*, 43 to 46 fF
against 48 to 53 fF) but raised the summing nodes, and its input sampling
time constant came out at 0.668 ns against 0.651 ns without the reorder.
Crossing the summing nodes and outputs on the axis saved them 2 fF, and a
wider outer channel saved Cs1 nothing (both in a direct Magic extraction),
so neither was kept.

4. Fix
======

The layout keeps step D's arrangement with a narrow Metal5 joint between
the bottom plates of a run, on the stub side only, and with the centre
channel's tracks at 2.1 um. A full joint under the TopMetal1 strap had
added 0.13 fF per unit between the two plates. The
ring of dummies meets VSS at its top and bottom rows. Cs1's runs end on the
outer channels, and every capacitor still sums to zero in x, in y and in
x*y about the centre, with both banks interleaved.

The table gives the result (extracted layout, ``signoff run
signoff/bank1.toml``), which passes DRC and LVS (464 devices and 42 ports).

=======================================  ==============  ==============
Nets                                     First layout    Fix
=======================================  ==============  ==============
cfx_o*, cfy_o*                           514 to 538 fF   154 to 158 fF
cfx_s*, cfy_s*                           517 to 528 fF   128 to 135 fF
csp_t*, csn_t*                           394 to 409 fF   115 to 117 fF
ctp_t*, ctn_t*                           176 to 183 fF   81 to 87 fF
csp_b*, csn_b*                           475 to 517 fF   191 to 196 fF
ctp_b*, ctn_b*                           206 to 214 fF   102 to 106 fF
SUMP, SUMN                               223 to 224 fF   86 to 89 fF
OUTP, OUTN                               252 to 291 fF   119 to 120 fF
=======================================  ==============  ==============

bank_ratio is 137.9 ppm at fast_hot against its 200 ppm limit, and the
planted centroid fault still fails it with 4205 ppm. The first resonator's
figures at slow_hot (extracted layout) come from ``signoff sim --out
build/helper_bank1/ext_settle --corner slow_hot -j 2 signoff/ifdsm.toml
settle stability`` and ``signoff sim --out build/helper_bank1/ext_sampling
--corner slow_hot signoff/ifdsm.toml sampling``.

===========================  ============  ============  ===========
Figure                       First layout  Fix           Limit
===========================  ============  ============  ===========
Settling error (R1)          1.44 %        0.213 %       0.1 %
Loop unity-gain frequency    150 MHz       222.4 MHz
Phase margin                               63.9 deg      60 deg
Sampling time constant       0.77 ns       0.661 ns      0.6 ns
Sampling residue                           0.033 %       0.1 %
===========================  ============  ============  ===========

5. Open Points
==============

Settling and the sampling time constant still miss their limits. The Cf1
nets and the Cs1 bottom plates remain above the 100 fF and 150 fF aimed at.
A large part of what is left is the MIM units' own fringe and the switch
fingers named in section 2, which no routing change removes.

The sampling time constant was closed afterwards by wider switches rather
than routing (design note on the sampling paths). Settling is taken up in
the design note on settling of the drawn first resonator.
