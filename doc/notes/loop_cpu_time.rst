.. ===========================================================================
.. loop_cpu_time.rst           CPU time of the transistor loop
.. ===========================================================================

CPU time of the transistor loop
===============================

1. Failure
==========

The first transistor loop cost about 1.2 million PSP evaluations a clock:
1,117 devices and about 1,100 Newton iterations a clock. One corner took 78
CPU-minutes, and a sign-off run could not finish within two hours on two
cores. Printing at 0.5 ns with the same maximum step, KLU, reltol 1e-3 and
trtol 10 had already been taken.

2. Cause
========

ngspice evaluates every PSP device at every iteration, and 74% of the
devices were logic: the clock generator (452) and the gating of each bank
(356), which formed the same lines twice. Accepted points gathered in the
two nanoseconds after each clock edge, where the edges of about forty gate
stages followed one another, at about 85 points a half period.

3. Fix
======

The clock generator was rebuilt to form each bank line once for both
resonators (design note on the latch ring), with no gating left in the
banks: 671 devices. That alone gave 744 iterations a clock, 498,000
evaluations. The loop and test-mode benches then moved from gear to the
trapezoidal rule, damped with xmu = 0.4, at the same tolerances. The
trapezoidal rule has the smaller error constant, so it takes longer steps
for the same truncation error: 536 iterations a clock, about 360,000
evaluations.

At typ the two methods give tones of -5.965 and -5.960 dBFS (loop bench,
schematic). Two other changes were tried and rejected. Raising chgtol to
1e-13 halved the iterations but stopped a slow_hot run with "timestep too
small", and a smooth clock source without breakpoints stopped the same way;
both failed at the bias input, which now has its own decoupling (design
note on the bias input).

The loop now settles for 32 clocks before the 256 that it records, where
it had 64. In the loop bench's DOUT of the clean-clone sign-off run of
89a0a22 with ota and bank1 extracted, the tone over 256 clocks started after 16, 24,
32, 48 or 64 settling clocks moved by at most 0.003 dB at each of the four
corners. The cost a clock does not depend on the settling clocks: at
slow_cold with the clock generator's delayed lines (685 devices), 64 and
32 settling clocks gave 595.6 and 595.7 iterations a clock (407,994 and
408,031 evaluations). Starting the bias lines at the bias cell's own
operating point (uic with initial conditions, supply up from the start)
gave 597.3, so the bias lines' power-up is not what costs either.

With 50 ps clock edges the cost was over the project's 400,000 at slow_cold (section 6 gives the fix), where the earlier
core took 577.2 iterations a clock with 669 devices (386,129). The eight
inverters of the delayed lines add 2.4 % of devices, and the iterations a
clock rose by 3.2 % at slow_cold between the two runs, which also differ
in the drawn OTA's wiring and the VBNC decoupling (design note on settling
of the drawn first resonator). At typ the iterations stayed at 551.5
against 549.5. A run without the VBNC capacitor gave 596.9 iterations a
clock at slow_cold, so the capacitor is not the cause. Whether the delayed
lines or the OTA's wiring raised them was not traced. With the wider
input gates of bank1 and rshunt in the loop (design notes on the sampling
paths and on convergence of the whole-core benches), slow_cold took 602.4
iterations a clock, 412,661 evaluations.

The clock generator bench moved to the loop's options (trapezoidal rule,
xmu = 0.4, trtol = 10), which halved its run time at slow_cold (285 to
149 s). Its gap, early lead and window gap moved by 0.7, 1.8 and 5.3 ps,
and its phase order stayed at 0. The start-up bench ran 40 % faster with
the same options at slow_cold, but at the crossed corner fs_high_cold its
operating point then failed ("timestep too small" in the transient
operating point, which gear had passed), so it keeps the default rule.

4. Cost
=======

The table below gives the loop bench's own figures at each corner, from
``signoff run signoff/ifdsm.toml`` with ota and bank1 extracted and their
fingers merged. The CPU column is wall-clock time with 8 to 12 runs
sharing eight cores.

=========  ===========  ====================  =====================  =========
Corner     PSP devices  Iterations a clock    Evaluations a clock    CPU (s)
=========  ===========  ====================  =====================  =========
typ        669          549.5                 367,582                1,755
slow_cold  669          577.2                 386,129                1,921
slow_hot   669          544.4                 364,177                1,758
fast_hot   669          520.9                 348,503                1,644
=========  ===========  ====================  =====================  =========

5. Test-Mode and Start-Up Benches
=================================

5.1 Test mode
-------------

The testmode bench runs the loop bench's core (685 PSP devices) under the
same options, with two kit buffer cells (8 devices) and tone_check
co-simulated in d_cosim. Counted with ``rusage all`` after the run, it
took 562 iterations, 99.8 accepted and 21.0 rejected time points a clock
at typ over the 215.5 clocks that it simulates, against the loop's 551.5
iterations (section 3). At slow_cold it took 605 iterations a clock,
against the loop's 602.4. Its cost a clock is therefore the loop's
(389,000 PSP evaluations a clock at typ with the buffers). The bench is
long because tone_check's schedule needs 207 clocks from TEST_EN to DONE,
and TEST_EN rises 8 clocks after the supply. The CI run's times are
wall-clock times with the cores shared. Single runs took 1,028 s of CPU at
typ and 1,110 s at slow_cold.

The event side costs little. With the bridges and d_cosim replaced by a
pulse source on TONE, a copy of the typ deck took 9,045 iterations and
1,623 accepted time points from clock 12 to clock 28, against 9,063 and
1,599 with the co-simulation, and 4 % less CPU time. The bridges' and
d_cosim's events therefore force no extra time points, xtrtol holds trtol
at 10, and the time spent in Icarus is small. The kit buffers add 1.2 % of
the devices.

Two cuts kept the pass clocks at 207 but moved the correlated tone, so
neither was kept. Releasing RST_N and TEST_EN after 2 and 3 periods
instead of 4 and 8 saved 1.8 % of the iterations and moved the tone at typ
from 0.200 to 0.177 dB. Stopping the core's clock two clocks after the
last DOUT that the window uses, with tone_check on its own clock, saved
4.1 % and left the tone at slow_cold at 0.165 dB, but moved it at typ to
0.247 dB. The loop's bits change with small changes of the run's
arithmetic, so the correlated tone moves by a few hundredths of a decibel
under changes that leave the circuit as it was. A cheaper test-mode run
needs fewer clocks in tone_check's schedule or a cheaper core.

5.2 Start-up
------------

The startup bench runs four resonator circuits (688 PSP devices) for 32
periods. It took 1,038 iterations, 267 accepted and 40 rejected time
points a period at slow_cold under gear with the default trtol, about
714,000 PSP evaluations a period, twice the loop's a clock. The ideal
phases place about 25 breakpoints in each period, and each one cuts the
step and the order. Factoring the matrix took 113 s of the transient's
415 s under the default solver. Gmin and source stepping fail on this
deck, so its operating point comes from ngspice's transient operating
point, which took a further 4,782 iterations.

Under KLU that operating point had not finished after 10 CPU minutes at
slow_cold. With rshunt = 1e12 added it finished, and KLU with trtol = 10
took 11 % fewer iterations and a third less CPU time at slow_cold, mostly
in factoring. At typ, however, KLU with rshunt moved every error by 0.5 to
1.3 mV (worst 0.488 to 1.572 mV), with trtol at its default as well. The
cause was not traced, and KLU and rshunt were not tried apart. The
trapezoidal rule (xmu = 0.4) with KLU and rshunt passed its operating
point at the crossed corner fs_high_cold and took 23,645 iterations at
slow_cold, but it moved the errors at typ in the same way. The deck
therefore keeps gear and the default solver and takes trtol = 10 only,
which saved 11 % of the transient iterations at slow_cold, 10 % at typ
and 10 % at fast_hot and moved no error by more than 0.05 mV. At fast_hot,
the row's worst corner, the worst error stayed at 3.91 mV.

The operating point is also what decides the errors. Skipping the failing
gmin and source stepping (``optran 0 0 0 100n 10u 0``) saved 2,950 of its
3,950 iterations at typ, but moved the errors by up to 0.67 mV, so it was
not kept either. The charge that the operating point leaves on the nodes
that float between phases is likely what the 32 periods still settle, and
a cheaper start-up bench needs those nodes set explicitly first.

The four circuits stay in one deck. The two circuits released from 0 V,
run alone, took 30,701 iterations, more than the 29,519 of all four,
because the time points follow the phase edges that the four share. Their
errors also moved from 0.317 and 0.088 mV to 0.159 and 0.011 mV, since the
four load the same references through 10 ohm and share one bias cell.

5.3 Runs
--------

Every run below had ota and bank1 extracted and every other block on its
schematic. "sim" is ``signoff sim signoff/ifdsm.toml BENCH --corner
CORNER``, "crossed" is the same with ``benches/crossed.toml``, and "hand"
is a copy of a sim run's deck, changed as stated and run by hand with
ngspice. The runs of the unchanged start-up deck at typ and fast_hot were
made after the change, from the deck as it was before, under another bench
name. Iterations are those of the transient, without its operating point.
CPU is ngspice's total analysis time, which varied by up to 37 %
between identical runs under different loads on the machine, so the
iterations are the measure to compare. The testmode figures are the pass
clocks and the correlated tone, and the startup figure is the worst
common-mode error.

The table below gives every run of this section.

=========  ========================================  ============  =======  ========  ==========  ========  ========  ================
Bench      Change                                    Corner        Run      CPU (s)   Iterations  Accepted  Rejected  Figure
=========  ========================================  ============  =======  ========  ==========  ========  ========  ================
testmode   none                                      typ           sim      1,028     121,103     21,516    4,530     207, 0.200 dB
testmode   none                                      slow_cold     sim      1,110     130,488     21,287    5,147     207, 0.165 dB
testmode   none, clocks 12 to 28 only                typ           hand     79.4      9,063       1,599     340
testmode   pulse source on TONE, clocks 12 to 28     typ           hand     75.9      9,045       1,623     340
testmode   RST_N, TEST_EN at 2 and 3 periods         typ           sim      1,038     118,955     21,118    4,331     207, 0.177 dB
testmode   core clock stops after clock 203          typ           sim      921       116,106     20,926    4,303     207, 0.247 dB
testmode   core clock stops after clock 203          slow_cold     sim      999       125,169     20,690    4,898     207, 0.165 dB
startup    none                                      slow_cold     sim      481       33,220      8,548     1,273     0.338 mV
startup    none                                      typ           sim      542       33,745      8,687     1,302     0.488 mV
startup    KLU, trtol 10                             slow_cold     hand     over 600                                  none
startup    KLU, rshunt, trtol 10                     slow_cold     hand     316       29,519      7,647     960       0.327 mV
startup    KLU, rshunt, trtol 10                     typ           sim      265       30,312      7,872     1,044     1.584 mV
startup    KLU, rshunt                               typ           hand     357       33,857      8,705     1,313     1.572 mV
startup    trap, KLU, rshunt, trtol 10               slow_cold     hand     205       23,645      6,353     544       0.401 mV
startup    trap, KLU, rshunt, trtol 10               slow_cold     sim      282       23,645      6,353     544       0.401 mV
startup    trap, KLU, rshunt, trtol 10               typ           sim      238       24,028      6,480     505       1.606 mV
startup    trap, KLU, rshunt, trtol 10               fs_high_cold  crossed  281       24,878      6,569     622       1.012 mV
startup    KLU, rshunt, trtol 10, circuits a only    slow_cold     hand     154       30,701      7,932     1,144     0.159 mV
startup    trtol 10                                  typ           hand     398       30,437      7,862     1,072     0.449 mV
startup    trtol 10, no gmin or source stepping      typ           hand     402       30,332      7,862     1,051     0.712 mV
startup    trtol 10 (kept)                           slow_cold     sim      387       29,604      7,655     978       0.332 mV
startup    trtol 10 (kept)                           typ           sim      536       30,437      7,862     1,072     0.449 mV
startup    none                                      fast_hot      sim      553       34,825      8,901     1,445     3.908 mV
startup    trtol 10 (kept)                           fast_hot      sim      492       31,169      8,026     1,202     3.911 mV
=========  ========================================  ============  =======  ========  ==========  ========  ========  ================

6. Clock Edges
==============

6.1 Where the Steps Go
----------------------

The accepted time points of a copy of the slow_cold loop deck of the
clean-clone run of 7ad3575 (50 clocks, schematic timing of clkgen, ota and
bank1 extracted) were binned over the clock period. Of 96.6 accepted points
a clock, 11.7 fall in the 0.25 ns after the clock's rising edge and 11.8 in
the 0.25 ns after its falling edge, against 2 to 3 in each later quarter
nanosecond while the banks switch and 0.5 to 0.8 while the amplifiers
settle. ngspice restarts with first order and a step of a tenth of the
last one at each corner of the pulse source, so every 50 ps edge costs
about a dozen steps that the circuit does not need.

6.2 Attempts
------------

The changes below were made to that copy and run by hand for 50 clocks at
slow_cold, and the ones that ran through were then run for the whole
record. A clock source without corners (a B source, half VDD times one
plus the tanh of 109 times a sine, 40 ps from 10 to 90 %) and a charge
tolerance ten times looser both stopped with "timestep too small" at
IBIAS, with the trapezoidal rule and with gear, without the bench's 2 pF
on IBIAS, and with the MIM capacitors' 55 mohm series resistance taken out
of a copy of the kit's model. The runs go through only with the pulse
source's corners, which restart the step small and at first order every
half period, and the cause of the stops at IBIAS is not traced. Neither change is kept. The
iteration limit a time point (itl4) and the current tolerance do not set
the cost. Slower clock edges do, and the clock now has 200 ps edges (160
ps from 10 to 90 %), as a clock buffer outside the IP would give at 80 MHz.

The table below gives every run. "50 clocks" rows are the hand runs, the
others are the whole 290 clocks of the loop bench, "hand" on the copy of
the 7ad3575 deck and "sim" from ``signoff sim --corner slow_cold
signoff/ifdsm.toml loop`` with bank1's present input gates (design note on
the sampling paths). The tone is the loop's tone in dBFS.

=========================================  =========  =========  ==========  ========  ========  ========================
Change                                     Run        Corner     Iterations  Accepted  Rejected  Result
=========================================  =========  =========  ==========  ========  ========  ========================
none                                       50 clocks  slow_cold  30,259      4,879     1,171
abstol 1e-10                               50 clocks  slow_cold  30,121      4,879     1,161
itl4 5, and itl4 20                        50 clocks  slow_cold  30,259      4,879     1,171     no change
maximum step 1 ns                          50 clocks  slow_cold  29,907      4,763     1,186
chgtol 1e-13                               50 clocks  slow_cold  24,744      2,910     321
chgtol 1e-13                               hand       slow_cold  92,816                          stopped at 1.14 us
chgtol 1e-13                               hand       typ        32,830                          stopped at 0.42 us
clock without corners                      50 clocks  slow_cold  5,632       175       66        stopped at 31 ns
as above, gear                             50 clocks  slow_cold  18,618      1,098     459       stopped at 100 ns
as above, xmu 0.25                         50 clocks  slow_cold  18,812      791       266       stopped at 125 ns
as above, no 2 pF on IBIAS                 50 clocks  slow_cold  49,398      2,133     741       stopped at 400 ns
as above, MIM series resistance removed    50 clocks  slow_cold  7,002       243       91        stopped at 43 ns
clock edges 100 ps                         50 clocks  slow_cold  29,604      4,759     1,153
clock edges 200 ps                         50 clocks  slow_cold  28,545      4,596     1,118
clock edges 200 ps                         hand       slow_cold  167,889                         396,565 a clock
clock edges 200 ps                         hand       typ        151,465                         357,771 a clock
clock edges 200 ps, present input gates    sim        slow_cold  167,135                         394,784 a clock
as above, 0.5 um window delay              sim        slow_cold  168,489                         397,983 a clock
=========================================  =========  =========  ==========  ========  ========  ========================

With 200 ps edges the whole record at slow_cold took 578.9 iterations a
clock against 602.4, and at typ 522.3 against 552.3. The tone at slow_cold
moved from -6.088 to -6.086 dBFS. With bank1's present input gates the loop bench gives
576.3 iterations a clock at slow_cold, 394,784 PSP evaluations, a tone
error of 0.072 dB, 0.311 V of headroom and 5.01 mW. With the clock generator's
longer window delay (design note on the latch ring, section 4) it gives
581.0 iterations a clock, 397,983 evaluations, 0.071 dB and 0.324 V. The clock generator
bench, also moved to 200 ps edges, gives a least gap of 0.813 ns, an early
lead of 0.265 ns and a window gap of 0.318 ns at slow_cold against 0.802,
0.265 and 0.308 ns with 50 ps edges, and 0.440, 0.218 and 0.189 ns at
fast_hot with the present input gates, with no order error. The test-mode
bench takes the same clock. At the crossed corner ff_high_cold_wcs the
slower edges narrowed the window gap from 0.166 to 0.145 ns, and the
clock generator's window delay was lengthened to restore it (design note
on the latch ring, section 4).
