# IFDSM: fourth-order bandpass delta-sigma modulator

IFDSM is hard IP in IHP SG13G2 that digitises a 1 MHz channel at a 20 MHz
IF from an 80 MHz clock. The loop is a CRFB cascade of two double-delay
resonators, z^-2/(1+z^-2), with a 1-bit StrongARM quantiser and a capacitive
DAC, so the noise-shaping zeros sit at fs/4. Each resonator is a single
fully differential folded-cascode OTA with switched-capacitor common-mode
feedback that serves two interleaved capacitor banks. A bank's two feedback
capacitors exchange places each time it is used, which negates the stored
output and gives the -y[n-2] term. The centre frequency is therefore set by
the clock, not by a capacitor ratio. A test mode drives an fs/4 tone through
a test capacitor and checks the bitstream in about 200 clocks.

## 1. Block diagram

    VINP/VINN --> R1 (ota + bank1) --> R2 (ota2 + bank2) --> quant --> DOUT
                   ^  ^                  ^                      |
                   |  +-- Ct <-- TONE (tone_check)              |
                   +----- DAC: VREFP/VREFN by the decided bit <-+
    CLK, RST_N --> clkgen (P1, P2, early phases, bank windows, exchange)
    IBIAS      --> bias (OTA bias lines)

## 2. Results

The table below gives each row of the specification and of the project at
its worst corner, from `.ci/run` on a clean clone of revision f6b7739 (the
run of 2026-12-21, 47 minutes on eight cores that other simulations shared,
332 CPU-minutes), with the first resonator's OTA (ota) and banks (bank1)
drawn and extracted, and every other block on its schematic. The noise row
alone comes from the noise bench of the later revision 24c2e24 (its
`signoff sim` runs at the four corners, R1 extracted), because that
clean-clone run predates the bench. `signoff run signoff/ifdsm.toml` ended
SIGNOFF OPEN there: every row that fails is listed in `signoff/pending`.
The real-number model is not built.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| function_typ | at most 1 dB | 0.029 dB | typ | R1 extracted | met |
| function | at most 1 dB | 0.068 dB | slow_cold | R1 extracted | met |
| headroom_typ | at least 0.30 V | 0.322 V | typ | R1 extracted | met |
| headroom | at least 0.30 V | 0.311 V | slow_cold | R1 extracted | met |
| power | at most 6 mW | 5.61 mW | typ | R1 extracted | met |
| settling (R1, R2) | at most 0.1 % | 0.052 % (R1) | slow_cold | R1 extracted | met |
| phase_margin (R1, R2) | at least 60 deg | 61.8 deg (R1) | slow_cold | R1 extracted | met |
| cm_phase_margin (R1, R2) | at least 45 deg | 99.0 deg | fast_hot | R1 extracted | met |
| noise | at most 40 uVrms | 49.1 uVrms | fast_hot | R1 extracted | not met (signoff/pending) |
| test_mode | at most 256 clocks | 207 clocks | all | R1 extracted | met |
| sndr, pole, image, agreement | model rows | not built | | | open |
| logic_bench, logic_reset, route, setup_slack, hold_slack | logic rows | not built | | | open |
| comparator_delay (project) | at most 0.7 ns | 0.584 ns | slow_hot | schematic | met |
| comparator_sign (project) | 0 | 0 | all | schematic | met |
| phase_gap (project) | at least 0.25 ns | 0.473 ns | fast_hot | R1 extracted | met |
| early_lead (project) | at least 0.15 ns | 0.218 ns | fast_hot | R1 extracted | met |
| window_gap (project) | at least 0.15 ns | 0.225 ns | fast_hot | R1 extracted | met |
| phase_order (project) | 0 | 0 | all | R1 extracted | met |
| r2_ratio (project) | at most 2 % | 0.75 % | fast_hot | bank1 extracted | met |
| sampling_residue (project) | at most 0.1 % | 0.031 % | slow_cold | bank1 extracted | met |
| sampling_tau (project) | at most 0.6 ns | 0.585 ns | slow_cold | bank1 extracted | met |
| startup_cm (project) | at most 5 mV | 4.21 mV | fast_hot | R1 extracted | met |
| loop_cost (project) | at most 400,000 | 397,976 | slow_cold | R1 extracted | met |
| summing_cm_high, summing_cm_low (project) | 0.10 to 0.40 V | 0.228 to 0.266 V | fast_hot | R1 extracted | met |
| resonator_pole (project, 8 samples) | at most 0.5 % | 0.250 % | slow_cold | R1 extracted | met |
| resonator_pole_r2 (project, 8 samples) | at most 0.5 % | 0.175 % | fast_hot | R1 extracted | met |
| resonator_image (project, 8 samples) | at most -60 dBc | -58.4 dBc | slow_cold | R1 extracted | not met |

The phase-order row counts the clock generator's sequence and the DAC
lines in the eight periods after reset, with RST_N held for the core's
start-up time (section 4). Released earlier, the comparator is still slow
at slow_cold, because its input common mode has not yet reached VCM
(design note on the core's start-up time).

The drawn cells have configurations of their own, each with one row on that
cell alone (`signoff run signoff/bank1.toml` and `signoff/ota.toml`, both
ending SIGNOFF PASS in the same run): zero DRC errors in the kit's
deck, an LVS match, capacitance-only extraction, bank1's A/B ratio
difference under a 1 % capacitance gradient at 138 ppm against 200 ppm, and
ota's phase margin as R1's integrator at 79.4 deg at worst (both extracted
layout). The planted broken common-centroid order in bank1 is caught by its
row, and the planted bias slip in ota by the settling row of the whole
circuit.

The noise figure is an estimate from .noise, because ngspice has no
periodic noise analysis. It counts the charge that R1's transferring bank
keeps on its two feedback capacitors, referred to the input through Cs1,
plus kT/C of Cs1. The row is missed at typ, slow_hot and fast_hot, where
the summing node's own capacitance adds its share of the OTA's noise to the
charge that a bank keeps, and three attempts on the OTA did not bring
fast_hot within the limit (design note on the noise charge kept by the
first resonator's banks). With the cells first drawn, R1 overshot by about
8 % and rang after its largest step. The causes were couplings in the OTA's
wiring (the boosters' reference beside the folding nodes, long lanes on the
folding and booster nodes, and a phase line beside VBNC), described in the
design note on settling of the drawn first resonator. The settle bench
steps R1 inside the core with the clock generator's lines and reads the
largest error from 5 ns after the transfer's last switch closes to the end
of the held phase. Read that way, R1 left a slow tail of 0.111 % at
slow_cold, because the folding nodes sat low enough to put the sinks in the
triode region. M13 now lifts them, and the boosted cascodes are wider
(design note on the slow settling tail of the first resonator). The
resonator bench fits each bank with an offset per exchange state, and R1's
banks also with a sampling lag that grows with the square of the input,
over 38 periods. Its image row is still missed at slow_cold, in 4 of the 8
samples (-58.4 dBc at worst), where R1's two banks differ in input gain
against DAC gain, and met at the other corners (design note on pole and
image of the resonators).

The crossed corners of the specification's ranges are run outside CI by
`make crossed` and recorded in doc/crossed_corners.rst (run of 2026-12-21,
R1 extracted). The stability bench gives no phase margin at
fs_high_cold and ff_high_cold_wcs. R1's settling missed at ss_high_cold and
ss_low_hot_bcs in that run. The settle bench, rerun alone at the eight
crossed corners after the OTA change (`signoff sim benches/crossed.toml
settle`, 2026-12-21), meets the row at seven of them
(0.076 % at worst, at ss_low_hot_bcs) and gives no figure at fs_high_cold,
where its operating point fails. The window gap missed at
ff_high_cold_wcs in that run (0.145 ns). The clock generator's window
delay was lengthened after it, and its bench, rerun at the eight crossed
corners, meets every row (0.168 ns there, design note on the latch ring).
Every other block row is met there.

## 3. Set-up and use

Two commands do all the set-up on a fresh machine that has the tools and
kit listed below:

    make loop     # builds the cells and layouts and runs the modulator at typical, printing its figures
    make check    # builds everything, runs signoff on each configuration, prints signoff/pending, runs the tests

The project needs ngspice 45 with the kit's OSDI models, xschem, Magic,
netgen, KLayout, Icarus Verilog, Tcl with tcltest, and the IHP SG13G2 kit
under PDK_ROOT. It also needs the sign-off command `signoff`, which is
installed on the machine and is not part of this repository. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that every failure is listed in `signoff/pending`, which `make check`
prints. `.ci/run` installs the Debian packages that are missing, stops if
a tool is still missing, and calls `make check`.

Other targets: `make layout` draws bank1 and ota with the scripts in
layout/, extracts them with `signoff extract` and merges their parallel
fingers into build/pex (scripts/merge_fingers.tcl), `make crossed` runs
every block bench at the crossed corners and rewrites
doc/crossed_corners.rst, and `make plots` writes the layout plots in doc/
from the GDS of a sign-off run of each drawn cell.

## 4. Simulation conditions

Every bench runs at the four locked corners: typ (tt, 1.20 V, 27 C),
slow_cold (ss, 1.14 V, -20 C), slow_hot (ss, 1.14 V, 85 C) and fast_hot (ff,
1.26 V, 85 C). The input is fed through 100 ohm per side, the clock with
200 ps edges through 50 ohm (design note on the loop's CPU time), and the
references VREFP 0.80 V, VREFN 0.40 V, VCM 0.60 V and VCMI 0.25 V through
10 ohm. IBIAS is 20 uA. The kit's
sg13_lv_nmos and sg13_lv_pmos subcircuits compute each device's junction
areas and perimeters from its width and finger count when they are left at
zero, as the schematics leave them. Long nets of the blocks that are not
drawn carry the kit's wire load (cparasitic) as an estimate. The loop,
test-mode and clock generator benches ramp the supply from zero and start
under uic, because the clock generator's latches and the banks' floating
capacitors have no DC solution. The settle bench finds an operating point
instead, with the clock generator in reset and every floating plate given
its charge by sources that fade out within 20 ps.

After VDD and IBIAS are applied, RST_N must be held low for at least 19
clock periods (237.5 ns), with which the clock generator bench counts no
error at any corner; the start-up was traced at slow_cold before VBNC was
decoupled. Until the
bias lines and both common-mode loops have settled, the comparator's input
common mode is far from VCM and its decisions come late (design note on
the core's start-up time). The clock generator bench releases RST_N then.
The loop and test-mode benches release it after 2 and 4 periods and record
only after their settling clocks.

The drawn cells are simulated from Magic's capacitance-only extraction
with their parallel fingers merged into one device each (m = fingers). The
kit scales mismatch by m times w times l, so a merged device draws as the
whole, and the stability bench gives the same crossover and phase margin
(222.2 and 222.4 MHz, 63.88 and 63.89 deg at slow_hot) from the merged and
the unmerged netlists. Unmerged, the two cells would bring about 750 more
PSP devices into every whole-circuit bench.

## 5. Repository

| Folder | Content |
|---|---|
| cells/ | leaf cells as xschem schematics, netlisted into build/cells/ |
| spice/ | hand-written levels: res1, res2, ifdsm_core |
| layout/ | Magic Tcl scripts that draw bank1 and ota |
| rtl/ | tone_check, the test-mode sequencer and correlator |
| benches/ | ngspice decks, the loop and resonator bench scripts, the crossed corners |
| scripts/ | measurement library, centroid figure, finger merge, crossed-corner runner, device sweep, layout plot |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | tcltest tests of the scripts, their cases, and the planted faults |
| doc/ | design review table, device facts, crossed corners, layout plots and design notes |

## 6. CPU time

Each bench runs one ngspice thread. The table gives the CPU time that
ngspice reported for each run in a whole `.ci/run` on a clean clone of
revision a8908f3, held to two cores with `taskset -c 0,1` (the run of
2026-12-21, with the machine's other cores idle), so that signoff ran two
benches at a time. The loop bench prints its own cost and the resonator
bench its PSP evaluations.

| Bench | Form | Runs | CPU-minutes in all | Cost |
|---|---|---|---|---|
| loop | command, 290 clocks of the whole core | 4 | 35.5 | 350,241 to 397,985 PSP evaluations a clock |
| testmode | deck, 215.5 clocks of the whole core with tone_check in d_cosim, stops at DONE | 4 | 28.1 | about the loop's a clock |
| resonator | command, 38 periods of R1 and R2 | 32 | 19.9 | 6.7 to 7.2 million PSP evaluations a run |
| startup | deck, four resonator circuits for 32 periods, gear with trtol 10 | 4 | 11.9 | 29,741 to 35,889 Newton iterations a run |
| clkgen, settle, sampling, stability, quant, ratio, noise, the two cell configurations, the planted faults, the builds and the tests | | | about 19.5 | |

That run took 58.5 minutes and 115 CPU-minutes in all, within CI's 120
minutes on two cores: bank1 and ota ended SIGNOFF PASS, ifdsm SIGNOFF OPEN
with only rows of signoff/pending failing, and 174 tests passed.
The settle deck prints no CPU time; its four runs took 74 to 84 seconds
each, read from the times of their files. An earlier two-core run, of
46d0837, took 127 minutes and 250 CPU-minutes while the machine's other
cores ran other simulations: its loop runs took 83.4 CPU-minutes for the
same cost a clock, 2.35 times as long. On cores shared that way the
present run would take about 137 minutes (58.5 times 2.35), so CI's time is met with margin only on
cores that it does not share. The loop and test-mode benches are over half
of the CPU time. The loop's cost a clock fell by about 4 % with 200 ps
clock edges (design note on the loop's CPU time, section 6), and the
test-mode bench costs what the loop does a clock, so only a shorter
schedule in tone_check or a cheaper core will shorten it. The start-up
bench took 10 % fewer iterations with trtol 10, and KLU would save most of
its factoring time once its operating point no longer depends on the
solver. The resonator bench's 38 periods are what its fit needs (design
note on pole and image of the resonators).
