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

The cost is over the project's 400,000 at slow_cold, where the earlier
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
