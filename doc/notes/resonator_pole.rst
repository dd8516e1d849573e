.. ===========================================================================
.. resonator_pole.rst          Pole and image of the resonators
.. ===========================================================================

=================================
Pole and Image of the Resonators
=================================

1. Bench
========

The resonator bench runs R1 and R2 together for 38 periods from a preset
state, with R2's input taken from R1's output, the phases, windows and
exchange lines of the settle bench through 50 ohm, and a random bit
sequence of its own for each resonator. It fits each bank's held outputs
to the loop equations with a feedback coefficient and an offset per
exchange state, and R1's also with a sampling lag that grows with the
square of the input (section 7). It prints each resonator's pole radius
error, the input and DAC gains of each bank, R2's y1 coefficient against
its DAC coefficient, the bank-to-bank gain mismatch and sampling skew, the
image that they give at fs/4 - 1 MHz, the offsets and the fit's
residuals. A run costs 6.7 to 7.1 million PSP evaluations (64 to 128 s
of CPU with ota and bank1 extracted, three runs at a time).

2. Failure
==========

Every row of the bench was missed. On the schematics at typ, with no
mismatch, the poles of R1 and R2 lay 0.51 and 0.55 % outside the unit
circle (radius 1.0046 to 1.0055), with a y[n-1] term of about -1 %, and
the image was -74 dBc. With 8 mismatch samples the pole errors were 0.47 to
0.67 % and 0.53 to 0.58 %, and the image -81 to -54 dBc. With ota and
bank1 extracted, the 32 runs (4 corners, 8 samples) gave pole errors of
0.61 to 1.39 % and 0.53 to 1.27 % and images of -60.4 to -38.9 dBc, and
the first sample at typ gave R2's y1 coefficient 0.88 % off its DAC
coefficient (``signoff run signoff/ifdsm.toml``, extracted layout).

3. Cause
========

A copy of the netlist with the output-side window and exchange switches
of bank1 at a quarter of their width roughly halved R1's excess feedback
coefficient (0.0085 to 0.004) and its y[n-1] term (-0.009 to -0.003). The
main cause on the schematics is therefore signal-dependent charge from
those switches, which lands on the feedback capacitors' floating plates
when they open. One window line drove both sides of each feedback
capacitor, and the output-side NMOS, whose source sits near 0.6 V, turns
off earlier in the falling edge than the summing-side NMOS at VCMI, so the
output side opened first.

With the first drawn OTA, the held output of R1 also moved during the hold
phase (about 6 % at 1.2 ns into it, then 3.6 % above its value at the end
of the transfer), and R2's y1 coefficient was 3 to 4 % off. That layout
coupled the phase lines onto the common-mode feedback's reference (design
note on the OTA's layout). With that mended the y1 coefficient is 0.88 %
off at typ, and the hold phase was not looked at again.

4. Bottom-Plate Order
=====================

The summing-side switches of each feedback capacitor stay on the window
lines (S straight, X exchanged), and the output-side NMOS switches take a
delayed window line (_D) of their own. The clock generator forms each _D
line with one inverter from the window's complement, which already drives
the output-side PMOS switches. An ending window therefore opens its
summing side first, then the output-side PMOS and NMOS, so the charge
injected on the output side cannot change the capacitor's differential
charge, and the summing side injects at the common mode of VCMI. No line
closes again after it has opened, because each output-side line follows
its own window through inverters.

The new ports are listed below. bank2 has the same four, and the clock
generator gives W1SA_D to W1XB_D to R1 and W2SA_D to W2XB_D to R2.

===========  =================================================================
Port         Drives
===========  =================================================================
WSA_D        output-side NMOS of both feedback capacitors of bank A, straight
WSB_D        output-side NMOS of both feedback capacitors of bank B, straight
WXA_D        output-side NMOS of both feedback capacitors of bank A, exchanged
WXB_D        output-side NMOS of both feedback capacitors of bank B, exchanged
===========  =================================================================

The clock generator grows from 292 to 308 PSP devices (eight inverters),
and the loop from 669 to 685. The window lines lost the output-side NMOS
gates and fell sooner, so R2's window fell 9 ps before P1 at fast_hot. The
NMOS of R2's window NOR that the latch drives was narrowed from 4.44 to
2.96 um to keep that fall after P1, and R1's complement inverters were
doubled to speed its _D lines.

The lags below are VDD/2 crossings of bank A's straight windows in a copy
of the clock generator testbench's deck with the window lines saved (R1
extracted). The output-side lines of an ending window cross VDD/2 61 to
515 ps after the window. At the start of a window, R1's _D line crosses
VDD/2 up to 55 ps after P1A has risen, while the output-side PMOS is
already on.

=========  ==========  ==========  ==========  ===================
Corner     Resonator   W to W_B    W to W_D    P1A or P2A to W_D
                       (fall, ps)  (fall, ps)  (rise, ps)
=========  ==========  ==========  ==========  ===================
fast_hot   R1          125         289         11
fast_hot   R2          61          137         -124
slow_cold  R1          239         515         55
slow_cold  R2          116         242         -193
=========  ==========  ==========  ==========  ===================

Block benches model the output-side lines (_B and _D) as the window
delayed by 30 ps, half the least lag in the table. Lags of 30 ps and
60 ps gave the same pole radius on the schematics (section 5).

The lag does move the figures at slow_cold, where the clock generator
gives R1 515 ps. With the output-side lines 500 ps late in the bench's
lines (their RC raised from 0.87 to 14.5 pF), the resonator bench at
slow_cold without mismatch (34 periods, ota and bank1 extracted, input
gates of 112 and 144 um) gave the figures below. The block benches are not
yet driven with the clock generator's own lags, so their image figure at
slow_cold is about 4 dB optimistic.

=========================  ==========  ==========
Figure                     30 ps       500 ps
=========================  ==========  ==========
R1 pole (%)                0.175       0.134
R2 pole (%)                0.126       0.113
R2 ratio error (%)         0.61        0.28
R1 skew (ps)               2.6         3.1
Image (dBc)                -66.3       -62.3
=========================  ==========  ==========

5. Attempts
===========

The attempts are listed below. Each names its resonator bench run
(``signoff sim --corner C signoff/ifdsm.toml resonator``), on the
schematics without mismatch (``--schematic --samples 0``), on the
schematics with 8 mismatch samples, or with ota and bank1 extracted and
8 samples. Attempts 1 to 3 used copies of the netlists in which only the
bench's lines were changed.

Attempts 6 to 26 concern the image at slow_cold (section 8) and run
without mismatch unless the netlist column gives 8 samples. Their ratio
column is R1's input-to-DAC gain ratio of bank A less that of bank B, in
percent of the mean. Input gates are given as the NMOS and PMOS width of
one gate pair, 0.3 um long unless stated, and NAND and inverter are the
gates that drive them. Attempts 7 to 9 used copies of the bench with
another stimulus seed or a longer record, and attempt 11 a copy of its
deck. Attempts 10 and 12 to 16, and attempt 17 on the schematics at
slow_cold, changed copies of the schematic netlists. Attempts 18 to 26,
except those marked drawn, changed the input gates and their drivers in
a copy of attempt 17's extracted netlist. Attempt 28 changes the fit
only (section 7).

===  ====================================================  =========  ===============  ===============  ===============  =================  ==========
No.  Change                                                Corner     Netlist          R1 pole (%)      R2 pole (%)      Image (dBc)        Ratio (%)
===  ====================================================  =========  ===============  ===============  ===============  =================  ==========
0    none                                                  typ        schematic        0.570            0.561            -78.9              not kept
0    none                                                  typ        extracted, 8     0.61 to 1.11     0.83 to 1.27     -56.3 to -45.6     not kept
1    summing side on its own lines, opened at the fall     typ        schematic        0.088            0.228            -60.2              not kept
     of P2E (R1) or P1E (R2)
1    as 1                                                  typ        extracted, 8     0.42 to 0.92     0.24 to 0.56     -56.2 to -45.5     not kept
2    summing side on the window, both output-side lines    typ        schematic        0.095            0.234            -60.5              not kept
     60 ps later
3    as 2 with 30 ps                                       typ        schematic        0.091            0.238            -61.3              not kept
4    output-side NMOS on _D (30 ps), PMOS on the window's  typ        schematic        0.223            0.149            -61.6              not kept
     complement without lag in the bench
5    as 4 with the complement also 30 ps late, as the      typ        schematic        0.097            0.249            -61.6              not kept
     clock generator gives it
5    as 5                                                  typ        schematic, 8     0.09 to 0.24     0.16 to 0.29     -69.6 to -55.0     not kept
5    as 5                                                  typ        extracted, 8     0.35 to 0.99     0.16 to 0.66     -54.4 to -44.2     not kept
6    none, input gates 64 um NMOS and 128 um PMOS          slow_cold  schematic        0.208            0.129            -52.65             +0.45
6    as 6                                                  slow_cold  extracted        0.110            0.107            -51.48             +0.52
7    as 6, stimulus seed 12                                slow_cold  schematic        0.513            0.147            -53.39             +0.40
8    as 6, stimulus seed 13                                slow_cold  schematic        0.315            0.103            -55.47             -0.28
9    as 6, 66 periods                                      slow_cold  schematic        0.303            0.138            -48.25             +0.74
10   summing-side switches of Cs1 and Cf1 three times      slow_cold  schematic        0.223            0.108            -52.19             +0.47
     wider
11   bias current 26 uA in place of 20 uA                  slow_cold  schematic        0.202            0.122            -53.20             +0.42
12   input gates 256 and 512 um                            slow_cold  schematic        0.261            0.129            -51.56             +0.52
13   input gates 88 and 128 um                             slow_cold  schematic        0.103            0.122            -56.88             +0.28
14   input gates 96 and 128 um                             slow_cold  schematic        0.089            0.133            -57.54             +0.26
15   input gates 112 and 128 um                            slow_cold  schematic        0.089            0.123            -60.49             +0.19
16   input gates 128 and 128 um                            slow_cold  schematic        0.085            0.120            -64.53             +0.12
17   input gates 96 and 96 um                              slow_cold  schematic        0.071            0.121            -67.74             +0.08
17   as 17                                                 slow_cold  extracted        0.164            0.111            -61.38             +0.16
17   as 17                                                 typ        schematic        0.116            0.118            -81.77             -0.02
17   as 17                                                 typ        extracted        0.157            0.133            -82.18             +0.01
18   input gates 96 and 80 um                              slow_cold  extracted        0.214            0.107            -69.68             +0.05
19   input gates 112 and 96 um                             slow_cold  extracted        0.208            0.113            -69.87             +0.05
20   input gates 112 and 80 um                             slow_cold  extracted        0.289            0.114            -66.68             -0.07
19   as 19, drawn                                          slow_cold  extracted, 8     0.160 to 0.222   0.114 to 0.153   -81.67 to -61.76   -0.04 to +0.14
19   as 19, drawn                                          typ        extracted, 8     0.152 to 0.160   0.120 to 0.163   -81.31 to -71.74   -0.04 to 0.00
21   as 19, inverter to the NMOS gates twice as wide       slow_cold  extracted, 8     0.171 to 0.257   0.115 to 0.151   -82.92 to -63.26   -0.09 to +0.12
22   input gates 112 and 128 um, PMOS 0.5 um long          slow_cold  extracted        0.127            0.109            -71.14             +0.04
23   as 22 with 144 um of PMOS, NAND twice as wide         slow_cold  extracted        0.130            0.121            -63.43             +0.12
24   as 23 with 128 and 160 um                             slow_cold  extracted        0.113            0.124            -59.38             +0.21
25   as 23 with the PMOS 0.6 um long                       slow_cold  extracted        0.187            0.125            -67.89             +0.07
26   as 25, NAND three times and inverter twice as         slow_cold  extracted        0.152            0.134            -62.48             +0.12
     wide
26   as 26, drawn                                          slow_cold  extracted, 8     0.089 to 0.210   0.128 to 0.178   -60.64 to -53.34   +0.14 to +0.39
27   input gates as 25, NAND pull-down three times and     slow_cold  extracted        0.180            0.124            -68.98             +0.05
     inverter pull-up twice as wide, NAND pull-up and
     inverter pull-down as before
27   as 27, drawn                                          slow_cold  extracted, 8     0.143 to 0.225   0.121 to 0.160   -74.09 to -56.96   0.00 to +0.24
27   as 27, drawn                                          typ        extracted, 8     0.141 to 0.180   0.111 to 0.165   -81.34 to -68.59   -0.03 to +0.03
28   as 27, R1 fitted with the square lag, 38 periods      slow_cold  extracted, 8     0.189 to 0.269   0.136 to 0.165   -75.73 to -58.09   +0.03 to +0.20
28   as 28                                                 typ        extracted, 8     0.132 to 0.158   0.109 to 0.172   -74.64 to -67.58   -0.01 to +0.03
28   as 28                                                 slow_hot   extracted, 8     0.149 to 0.168   0.122 to 0.151   -68.48 to -61.16   +0.01 to +0.12
28   as 28                                                 fast_hot   extracted, 8     0.107 to 0.123   0.167 to 0.177   -64.52 to -62.26   +0.05 to +0.10
===  ====================================================  =========  ===============  ===============  ===============  =================  ==========

In attempts 1 to 5 the y[n-1] term fell from about -1 % to +0.1 % on the
schematics, and the same gain came whether the summing side opened 30 ps
or 0.2 ns ahead. On the schematic without mismatch the image rose from
-78.9 to about -61 dBc, because R1's bank A input gain rose by 0.3 %
against bank B (input mismatch 0.07 to 0.19 %). The two banks are drawn
alike in the schematic. The difference came from the fit of 8 equations
to 7 unknowns a bank (section 7).

6. Other Rows
=============

The rows of the benches that the change touches are given below (``signoff
sim --corner C signoff/ifdsm.toml BENCH``, ota and bank1 extracted).
bank1 passes its own configuration after the change (``signoff run
signoff/bank1.toml``, SIGNOFF PASS, 6 passed).

==========  =========  ===========================  =============  =============
Bench       Corner     Row                          Before         After
==========  =========  ===========================  =============  =============
clkgen      slow_cold  phase_gap (ns)               0.816          0.787
clkgen      slow_cold  early_lead (ns)              0.266          0.265
clkgen      slow_cold  window_gap (ns)              0.335          0.303
clkgen      slow_cold  phase_order (count)          1              1
clkgen      fast_hot   phase_gap (ns)               0.446          0.431
clkgen      fast_hot   early_lead (ns)              0.214          0.213
clkgen      fast_hot   window_gap (ns)              0.214          0.194
clkgen      fast_hot   phase_order (count)          0              0
settle      slow_hot   settling, R1 and R2 (%)      0.240, 0.037   0.242, 0.046
sampling    slow_hot   residue (%), tau (ns)        not run        0.024, 0.593
==========  =========  ===========================  =============  =============

The phase-order error at slow_cold is the same before and after the change.
It is the period in which neither DAC line has risen by the middle of P1,
because the comparator has not decided.

The loop bench at typ stopped at 3.763 us of 4.025 us with "timestep too
small" at IBIAS, the node of the design note on the bias input. With 2 pF
on the bias pin in the bench's stimulus, as a pad and its wiring would
give, it ran to the end. The table gives that run (loop bench, typ, ota
and bank1 extracted). Scaled from the 577.2 iterations a clock of
slow_cold before the change, the worst corner comes to about 395,400
evaluations a clock. The pin capacitance was run at typ only.

==============================  =============  =============
Figure                          Before         After
==============================  =============  =============
PSP devices                     669            685
Iterations a clock              549.5          549.4
Evaluations a clock             367,582        376,322
Tone error (dB)                 not run        0.029
Headroom (V)                    not run        0.348
Power (mW)                      not run        5.534
==============================  =============  =============

7. Fit
======

Each bank is fitted to the equation below, in which s is the exchange state
of the transfer, x the resonator's input (u for R1, y1 for R2) and d the
DAC level. The slope term r, the input's slope at the sampling instant, is
fitted for R1 only, and it gives each bank's sampling time. The square
term, with q the lag per square volt of input, is fitted for R1 only.

::

    y[n] = -a(s) y[n-2] + p y[n-1] + g x[n-k] + g t r[n-k] + g q x[n-k]^2 r[n-k]
           + c d[n-j] + o(s)

R1 uses k = 2 and j = 1, and R2 uses k = 1 and j = 2. The pole of each
state remains the square root of a(s). The offset o(s) is fitted per state
because the charge that a bank's switches inject depends on its exchange
state, and one offset for both states would show that difference as a pole
error. A bank therefore has 9 unknowns in R1 and 7 in R2. The fit fails
unless a bank holds at least twice as many equations as unknowns and each
of its exchange states at least 4, so that a term that the model lacks
shows in the residual instead of in the coefficients.

With 18 periods a bank had 8 equations, as many as R1's unknowns. The bench
ran 34 periods (16 equations a bank) until the square lag was added, and
now runs 38 (18 equations a bank). It prints the offsets per bank and
state in mV (``r1_offset_mv_a0`` to ``r2_offset_mv_b1``), and for each
resonator the largest residual of its two banks (``r1_residual_mv``), the
residual's rms over the degrees of freedom (``r1_rms_mv``) and the least
equation count of a bank (``r1_equations``).

The held outputs of the 8 extracted runs at typ were fitted again with the
first 18, 26 or 34 periods, with one offset for both states or one per
state. The table gives the ranges (resonator bench, typ, ota and bank1
extracted, 8 samples, 34 periods). The first 18 periods are the stimulus
of the former bench, because the sequence is drawn period by period from
the same seed.

=======  ===========  ===============  ===============  ===================
Periods  Offsets      R1 pole (%)      R2 pole (%)      Residual R1, R2
                                                        (mV)
=======  ===========  ===============  ===============  ===================
18       one          0.48 to 1.13     0.14 to 0.67     0.26, 0.64
26       one          0.12 to 0.18     0.10 to 0.17     0.37, 0.66
26       per state    0.13 to 0.15     0.08 to 0.13     0.25, 0.56
34       one          0.12 to 0.18     0.12 to 0.18     0.32, 0.70
34       per state    0.11 to 0.12     0.10 to 0.17     0.26, 0.56
=======  ===========  ===============  ===============  ===================

The former pole errors therefore came from the near-square fit, which
mapped the residual of the model into the feedback coefficients. The offsets
of the two states of a bank differ by 0.6 mV at most in the 32 extracted
runs, and fitting them apart narrows R1's spread. The offsets themselves
reach 20 mV with mismatch.

The residual of R2 has a pattern that repeats from run to run. A term in
y1[n-3] of -0.0008 to -0.0038 (+0.0016 on the schematic) reduces the
largest residual of R2's bank B at typ from 0.56 to 0.10 mV, and moves its
pole by less than 0.04 %. It is the term of a residue of the previous
sample on Cs2, and it is not fitted, to keep the equation count. At
slow_cold R1's residual grows to 0.85 mV, and no single further term
explains it.

The figures before and after the change are listed below. Every column is
a resonator bench run at typ, on the schematics without mismatch or with
ota and bank1 extracted and 8 mismatch samples. The extracted run with 18
periods is that of attempt 5 (section 5), and the other three were made on
the present cells.

=========================  ================  ================  ================  ==============
Figure                     Schematic,        Schematic,        Extracted,        Extracted,
                           18 periods        34 periods        18 periods        34 periods
=========================  ================  ================  ================  ==============
R1 pole (%)                0.090             0.086             0.35 to 0.99      0.11 to 0.12
R2 pole (%)                0.450             0.118             0.16 to 0.66      0.10 to 0.17
Image (dBc)                -61.8             -72.8             -54.4 to -44.2    -63.5 to -61.1
R1 input mismatch (%)      0.184             0.035             not kept          0.03 to 0.62
R1 offsets (mV)            one offset        -0.04 to 0.02     one offset        -17.3 to 7.2
R2 offsets (mV)            one offset        -0.08 to 0.10     one offset        -11.8 to 8.4
Residual R1, R2 (mV)       0.25 (largest)    0.06, 0.24        not kept          0.26, 0.56
Equations a bank           8                 16                8                 16
PSP evaluations            3.39 million      6.31 million      about 3 million   6.2 million
CPU time (s)               45                65                about 33          83 to 102
=========================  ================  ================  ================  ==============

The CPU times were taken with other simulations on the machine, and the
extracted runs three at a time. The bench is about twice its former cost.
The equation count is set by R1's 8 unknowns, because a bank is used every
other period. A bench of 26 periods (4.9 million evaluations, 12
equations a bank, with the fit accepting half again as many equations as
unknowns) gave R1 0.48 to 0.53 % and an image of -44.3 to -43.3 dBc at
slow_cold (extracted, 8 samples), against 0.10 to 0.15 % and -50.5 to
-49.0 dBc with 34 periods, so the bench keeps 34.

The square term is the sampling lag of R1's input gates, which grows with
the square of the input at slow_cold (section 8). The bench prints q per
bank in ps per square volt of differential input (``r1_lag_square_ps_v2_a``
and ``r1_lag_square_ps_v2_b``), and R1's ratio difference
(``r1_ratio_difference_pct``), bank A's input-to-DAC gain ratio less bank
B's in percent of their mean. A lag of the same q in both banks distorts
the input but gives no image, so only the linear sampling time t enters
the skew and the image. With 9 unknowns a bank the fit needs 18 equations.
Equations start at period 2 and a bank is used every other period, so 38
periods is the least record that gives them.

The held outputs of the extracted runs of attempt 28 were fitted again with
and without the square term, over the first 34 or all 38 periods. The table
gives the ranges over the 8 samples (resonator bench, ota and bank1
extracted). The rows with the term over 38 periods are the bench's own
figures, and the others were refitted from its printed held outputs, which
are rounded to 1 uV. A fit with the term over 34 periods has 16 equations
a bank, below the rule, and is given for comparison only.

=========  =======  ===========  ==================  ===================  =======
Corner     Periods  Square term  Ratio (%)           Image (dBc)          Outside
=========  =======  ===========  ==================  ===================  =======
slow_cold  34       without      -0.008 to +0.232    -73.40 to -57.16     2
slow_cold  34       with         -0.041 to +0.192    -79.07 to -58.56     1
slow_cold  38       without      +0.082 to +0.251    -66.98 to -56.49     6
slow_cold  38       with         +0.028 to +0.202    -75.73 to -58.09     4
typ        34       without      -0.023 to +0.029    -82.09 to -69.07     0
typ        34       with         +0.025 to +0.066    -68.62 to -64.21     0
typ        38       without      -0.054 to -0.012    -79.98 to -68.41     0
typ        38       with         -0.012 to +0.028    -74.64 to -67.58     0
slow_hot   34       without      -0.236 to -0.092    -66.34 to -57.73     6
slow_hot   34       with         -0.022 to +0.097    -70.86 to -62.68     0
slow_hot   38       without      -0.183 to -0.051    -70.71 to -59.64     1
slow_hot   38       with         +0.011 to +0.124    -68.48 to -61.16     0
fast_hot   34       without      +0.002 to +0.073    -84.73 to -66.18     0
fast_hot   34       with         +0.064 to +0.117    -63.92 to -61.09     0
fast_hot   38       without      +0.002 to +0.062    -82.59 to -66.82     0
fast_hot   38       with         +0.054 to +0.096    -64.52 to -62.26     0
=========  =======  ===========  ==================  ===================  =======

With the present input gates the term matters much less than in the trial
of section 8. At slow_cold q is 24 to 140 ps/V^2 in bank A and 17 to 72 ps/V^2
in bank B. The term lowers the ratio difference by about 0.05 % at either
length and leaves R1's residual rms at 0.16 to 0.19 mV, so it is not what
remains of the miss. The four added periods raise the ratio difference by
about as much, as the longer record of attempt 9 did, and the image at
slow_cold misses -60 dBc in 4 samples against 2 before the change.

At typ q reads +72 to +104 ps/V^2 in bank A and -176 to -116 ps/V^2 in
bank B, with the same sign in every sample, and the skew moves from -1.8
to +1.6 ps without the term to -4.9 to -1.1 ps with it. Over the bench's
uniform input the square term correlates with the slope term (0.75), and
with 18 equations a bank the fit trades one for the other. The image at
typ stays within -67.6 dBc. At slow_hot q is +32 to +72 ps/V^2 in bank A
and -567 to -457 ps/V^2 in bank B, the term lowers bank B's residual rms
from 0.17 to 0.19 mV to 0.10 to 0.13 mV, and it brings the image there
within -60 dBc at either length, where the fit without it misses in 6
samples over 34 periods and in 1 over 38.

At fast_hot, where the input gates have the most overdrive, q reads +236
to +297 ps/V^2 in bank A and -319 to -257 ps/V^2 in bank B, and the skew
moves to -9.1 to -5.6 ps, which sets the image at -64.5 to -62.3 dBc
against -82.6 to -66.8 dBc without the term. Banks of opposite q at the
corner with the least lag show that 18 equations a bank do not separate
the square lag from the sampling time. The linear sampling time is that
of a zero input. Taken instead at the record's mean square input (0.017
V^2, the same for both banks), the skew is -0.4 to +2.5 ps at typ, +0.8
to +3.2 ps at slow_cold, +4.5 to +6.9 ps at slow_hot and +0.9 to +3.4 ps
at fast_hot, and the image -68.8, -58.1, -60.4 and -63.3 dBc at worst.
The bench keeps the sampling time of a zero input.

In the same records at slow_cold, a tenth term beside the square lag, the
input times its slope (x[n-2] r[n-2]), brought every sample within -60 dBc
(-87.2 to -61.4 dBc, ratio -0.001 to +0.144 %), and one in abs(x[n-2])
r[n-2] just did (-60.04 dBc at worst). Terms in x^2, x^3, r^2, x d and
u[n-1] did not. Those fits have 10 unknowns for 18 equations, below the
rule. A lag linear in the input cancels between the two sides of a
symmetric input, so that term is not fitted until a cause for it in the
circuit is found, and a fit with it would need 42 periods.

8. Image at Slow_cold
=====================

The image row at slow_cold is missed on the schematics as well as with
bank1 extracted, by nearly the same gain ratio difference (attempt 6), so
the difference does not come from the layout. The two banks are alike in
the schematic. With another stimulus seed the difference was +0.40 or
-0.28 %, and with 66 periods +0.74 % (attempts 7 to 9), so it belongs to
neither bank. It is the share that each bank's fit takes of a term that
the loop equations lack, and that share changes with the bank's own
sequence.

The missing term is the input's slope times the square of the input,
u[n-2]^2 r[n-2]. Added to the fit of attempt 6, it lowers bank B's
residual rms from 0.39 to 0.15 mV and the ratio difference from 0.45 to
0.15 % (0.52 to 0.08 % with bank1 extracted). It is the lag with which Cs1
follows the input, which changes with the input level. At slow_cold both
input gates have little overdrive at VCM, and the lag of a differential
input is an even function of it. The bench's input slopes of up to 0.15
V/ns turn a few picoseconds of lag into tenths of a millivolt. Wider
summing-side switches and a higher bias current left the difference as it
was (attempts 10 and 11), so the transfer and the OTA are not the cause.
Input gates four times wider made it larger (attempt 12), through the
junction capacitance that they put behind the input's 100 ohm source.

The difference falls as the NMOS grows against the PMOS (attempts 13 to
20). With input gates of 112 and 96 um and the inverter to the NMOS gates
twice as wide, the image row is met at slow_cold in every sample (attempt
21). That design misses the settling row instead, because the charge that
the wider NMOS leaves on the floating plates when the gates open is no
longer offset by the PMOS. The plates then start the next transfer 70 to
80 mV lower in common mode, and in the runs below the settling error grows
with the NMOS width and falls with the PMOS width, as that charge does. A
longer PMOS carries more channel charge for its conductance and restores
the balance (attempts 22 to 26), but the faster NAND that its gate load
needs for the sampling time constant brought the image back to -62.5 dBc
in the copy and to -60.6 to -53.3 dBc drawn (attempt 26), because the
gates then also open sooner after the top plate.

Only the edges that turn the gates on are therefore made faster. The input
gates are now 112 um NMOS, 0.3 um long, and 144 um PMOS, 0.6 um long
(fourteen and eighteen 8 um fingers). The NAND that drives the PMOS gates
has a pull-down three times as wide (39.6 um), and the inverter that
drives the NMOS gates a pull-up twice as wide (17.92 um), while the NAND's
pull-up and the inverter's pull-down are unchanged (attempt 27). The PSP
device count is unchanged. The image at slow_cold is -74.1 to -57.0 dBc,
against -51.6 dBc at worst in the clean-clone CI run, and 2 of the 8
samples still miss -60 dBc, with a ratio difference of up to 0.24 % and a
sampling skew of 2 to 4 ps between the banks. At typ the image is -81.3
to -68.6 dBc. With the square lag fitted (attempt 28, section 7) the image
at slow_cold is -75.7 to -58.1 dBc and 4 samples miss, because the term
explains only about 0.05 % of the remaining ratio difference of +0.03 to
+0.20 %.

The settling and sampling rows of the same designs are listed below
(``signoff sim --corner slow_cold signoff/ifdsm.toml settle`` and
``sampling``, bank1 extracted, or copies of their decks with the finger
counts and lengths of the input gates and their drivers changed). The
settling row is met at 0.1 % or less, and the sampling row at 0.6 ns or
less.

==============================================================  ==============  ==============
Input gates and drivers                                         R1 settling     Input path tau
                                                                (%)             (ns)
==============================================================  ==============  ==============
64 and 128 um, as drawn                                         0.092           0.594
96 and 96 um, inverter twice as wide                            0.110           not run
96 and 112 um, inverter twice as wide                           0.106           not run
112 and 96 um, as drawn                                         0.115           0.827
112 and 96 um, inverter twice as wide, drawn                    0.115           0.562
112 and 112 um, inverter twice as wide                          0.112           not run
128 and 128 um, inverter twice as wide                          0.113           not run
128 and 144 um, inverter twice as wide                          0.110           not run
112 and 128 um, PMOS 0.5 um, inverter twice as wide             0.1001          0.667
112 and 144 um, PMOS 0.5 um, NAND and inverter twice            0.096           0.565
128 and 160 um, PMOS 0.5 um, NAND and inverter twice            0.099           not run
112 and 144 um, PMOS 0.6 um, NAND and inverter twice            0.093           0.607
112 and 160 um, PMOS 0.6 um, NAND and inverter twice            not run         0.595
112 and 144 um, PMOS 0.6 um, NAND three times, inverter twice   not run         0.590
112 and 144 um, PMOS 0.6 um, pull-downs and pull-ups as above   0.093           0.583
112 and 144 um, PMOS 0.6 um, as above, drawn                    0.092           0.585
==============================================================  ==============  ==============

The figures of 64 and 128 um come from the former cells, the settling from
a run at slow_cold and the time constant from the design note on the
sampling paths. The layout script now takes the finger pitch as the gate
length plus 380 nm, so that the 0.6 um gates are drawn, and bank1 passes
its own configuration with them (``signoff run signoff/bank1.toml``,
SIGNOFF PASS, 6 passed, 138 ppm). The drawn design of attempt 27 gives
0.0917 % for R1's settling and 0.585 ns with a residue of 0.031 % for the
sampling paths at slow_cold, against 0.092 %, 0.594 ns and 0.031 % before.

9. Status
=========

The bottom-plate order of attempt 5 and the fit of section 7 are kept. The
table below gives the rows with ota and bank1 extracted and 8 mismatch
samples at every corner, with the fit of section 7 (resonator bench, 34
periods, extracted layout). With the former fit the same corners gave 0.32
to 1.27 %, 0.15 to 1.23 % and -58.6 to -38.3 dBc.

=========  ===============  ===============  =================  ===================
Corner     R1 pole (%)      R2 pole (%)      Image (dBc)        Residual R1, R2
                                                                (mV)
=========  ===============  ===============  =================  ===================
typ        0.11 to 0.12     0.10 to 0.17     -63.5 to -61.1     0.26, 0.56
slow_cold  0.10 to 0.15     0.11 to 0.15     -50.5 to -49.0     0.85, 0.78
slow_hot   0.06 to 0.08     0.12 to 0.14     -62.2 to -58.5     0.37, 0.31
fast_hot   0.10 to 0.11     0.18 to 0.20     -65.8 to -62.6     0.28, 0.41
=========  ===============  ===============  =================  ===================

Both pole rows are met at every corner. The image row is missed at
slow_cold in all 8 samples and at slow_hot in 5. It is set by R1's input
gain against its DAC gain, bank by bank, and not by the pole. The ratio of
the two is below 1 by 0.69 to 0.83 % in bank B at slow_cold and by 0.10 to
0.20 % in bank A, so the banks differ by 0.55 to 0.69 %. At slow_hot the
difference is 0.12 to 0.22 %, at typ 0.10 to 0.15 % and at fast_hot 0.07
to 0.11 %, against 0.04 % on the schematic at typ without mismatch. It
hardly changes with the mismatch samples, because every sample sees the
same stimulus, and it comes from neither bank (section 8). Bank B also
samples 5 to 8 ps ahead of bank A at slow_cold, which alone would give -70
to -66 dBc.

The table above was run before Cs2 of bank2 was resized and bank1's input
gates were widened. In the clean-clone CI run of the present core the 32
runs gave R1 0.053 to 0.143 %, R2 0.097 to 0.199 % and an image of -70.6
to -51.6 dBc, missing -60 dBc in all 8 samples at slow_cold and in none
at the other corners. With the input gates of section 8 the image at
slow_cold is -74.1 to -57.0 dBc (extracted, 8 samples), and the row stays
open there. Slow_hot and fast_hot were not run with those gates.

The table below gives the rows with R1's square lag fitted over 38 periods
(attempt 28, resonator bench, ota and bank1 extracted, 8 samples). The
residuals are the largest of the two banks, and the CPU times were taken
three runs at a time with other simulations on the machine. The same bench
before the change gave at slow_cold 0.143 to 0.225 %, 0.121 to 0.160 %,
-74.09 to -56.96 dBc (2 samples outside), a ratio difference of 0.00 to
+0.24 %, residuals of 0.20 to 0.27 and 0.56 to 0.79 mV, 16 equations a
bank, 6.1 to 6.2 million PSP evaluations and 86 to 104 s a run.

=========  ==============  ==============  ================  ==============  ============  ============  ============  ============  ==========
Corner     R1 pole (%)     R2 pole (%)     Image (dBc)       Ratio (%)       q, bank A     q, bank B     Residual R1,  Evaluations   CPU (s)
                                                                             (ps/V^2)      (ps/V^2)      R2 (mV)       (million)
=========  ==============  ==============  ================  ==============  ============  ============  ============  ============  ==========
typ        0.132 to 0.158  0.109 to 0.172  -74.64 to -67.58  -0.01 to +0.03  +72 to +104   -176 to -116  0.23, 0.60    6.92 to 6.98  71 to 109
slow_cold  0.189 to 0.269  0.136 to 0.165  -75.73 to -58.09  +0.03 to +0.20  +24 to +140   +17 to +72    0.26, 0.85    6.81 to 6.88  71 to 96
slow_hot   0.149 to 0.168  0.122 to 0.151  -68.48 to -61.16  +0.01 to +0.12  +32 to +72    -567 to -457  0.26, 0.37    6.71 to 6.75  64 to 88
fast_hot   0.107 to 0.123  0.167 to 0.177  -64.52 to -62.26  +0.05 to +0.10  +236 to +297  -319 to -257  0.36, 0.40    7.08 to 7.15  122 to 128
=========  ==============  ==============  ================  ==============  ============  ============  ============  ============  ==========

Both pole rows are met at every corner with 18 equations a bank. The image
row is met at typ, slow_hot and fast_hot, and missed at slow_cold in 4 of
the 8 samples, at -58.09 dBc at worst. The square lag does not close it,
and at typ and fast_hot it worsens the image through the skew (section 7).
