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
its worst corner, from `signoff run signoff/ifdsm.toml` on a clean clone
(RUN_NAME). Every figure comes from the schematics; nothing is drawn or
extracted yet, and the real-number model is not built. Rows that are not
met are listed in `signoff/pending` with their reason.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
LOOP_ROWS
| settling (R1, R2) | at most 0.1 % | 0.526 % (R1) | slow_hot | not met |
| phase_margin (R1, R2) | at least 60 deg | 66.8 deg (R2) | slow_cold | met |
| cm_phase_margin (R1, R2) | at least 45 deg | 96.6 deg (R2) | fast_hot | met |
| noise | at most 40 uVrms | 34.7 uVrms | fast_hot | met |
TESTMODE_ROW
| sndr, pole, image, agreement | model rows | not built | | open |
| logic_bench, logic_reset, route, setup_slack, hold_slack | logic rows | not built | | open |
| comparator_delay (project) | at most 0.7 ns | 0.584 ns | slow_hot | met |
| comparator_sign (project) | 0 | 0 | all | met |
| phase_gap (project) | at least 0.25 ns | 0.444 ns | fast_hot | met |
| early_lead (project) | at least 0.15 ns | 0.200 ns | fast_hot | met |
| window_gap (project) | at least 0.15 ns | 0.244 ns | fast_hot | met |
| phase_order (project) | 0 | 0 | all | met |
| r2_ratio (project) | at most 2 % | 0.103 % | fast_hot | met |
SUMCM_ROWS

The noise figure is an estimate from .noise of R1's OTA in its transfer
configuration plus kT/C of Cs1, because ngspice has no periodic noise
analysis. The settling row misses at three corners. R1's OTA would need
about 1.8 times its transconductance, which the 6 mW power row leaves too
little room for in this first cut.

## 3. Set-up and use

Two commands do all the set-up on a fresh machine of the chip kind (EDA
tools and the IHP kit under PDK_ROOT, as CI has them):

    make loop     # builds the cells and runs the modulator at typical, printing its figures
    make check    # builds everything, runs signoff on each configuration, prints signoff/pending, runs the tests

`.ci/run` installs the Debian packages that are missing and calls `make
check`. The project needs the sign-off command `signoff`, which is installed
on the machine and is not part of this repository. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failure is listed in `signoff/pending`, which `make check` prints.

## 4. Simulation conditions

Every bench runs at the four locked corners: typ (tt, 1.20 V, 27 C),
slow_cold (ss, 1.14 V, -20 C), slow_hot (ss, 1.14 V, 85 C) and fast_hot (ff,
1.26 V, 85 C). The input is fed through 100 ohm per side, the clock with
50 ps edges through 50 ohm, and the references VREFP 0.80 V, VREFN 0.40 V,
VCM 0.60 V and VCMI 0.25 V through 10 ohm. IBIAS is 20 uA. The kit's
sg13_lv_nmos and sg13_lv_pmos subcircuits compute each device's junction
areas and perimeters from its width and finger count when they are left at
zero, as the schematics leave them. Long nets carry the kit's wire load
(cparasitic) as an estimate. Benches that contain the clock generator ramp
the supply from zero and start under uic, because its latches and the
banks' floating capacitors have no DC solution.

## 5. Repository

| Folder | Content |
|---|---|
| cells/ | leaf cells as xschem schematics, netlisted into build/cells/ |
| spice/ | hand-written levels: res1, res2, ifdsm_core |
| rtl/ | tone_check, the test-mode sequencer and correlator |
| benches/ | ngspice decks and the loop bench script |
| scripts/ | measurement library and the device sweep |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | tcltest tests of the measurement scripts |
| doc/ | design review table, device facts and design notes |

## 6. CPU time

CPU_TABLE
