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
(the run of 2026-12-20, 83 minutes on eight cores). That run ended SIGNOFF FAIL, because the function row was not yet listed as open and its testmode runs were stopped to add xtrtol to the deck. The test_mode figures come from the deck as it now stands, run at each corner with `signoff sim`, where the slow_cold run had not finished when this table was written. A whole run has not been repeated since. Every figure comes from the schematics; nothing is drawn or
extracted yet, and the real-number model is not built. Rows that are not
met are listed in `signoff/pending` with their reason.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| function_typ | at most 1 dB | 0.095 dB | typ | met |
| headroom_typ | at least 0.30 V | 0.382 V | typ | met |
| function | at most 1 dB | 1.764 dB | slow_cold | not met |
| headroom | at least 0.30 V | 0.333 V | slow_cold | met |
| power | at most 6 mW | 4.10 mW | typ | met |
| settling (R1, R2) | at most 0.1 % | 0.526 % (R1) | slow_hot | not met |
| phase_margin (R1, R2) | at least 60 deg | 66.8 deg (R2) | slow_cold | met |
| cm_phase_margin (R1, R2) | at least 45 deg | 96.6 deg (R2) | fast_hot | met |
| noise | at most 40 uVrms | 34.7 uVrms | fast_hot | met |
| test_mode | at most 256 clocks | PASS never rises | typ, slow_hot | not met |
| sndr, pole, image, agreement | model rows | not built | | open |
| logic_bench, logic_reset, route, setup_slack, hold_slack | logic rows | not built | | open |
| comparator_delay (project) | at most 0.7 ns | 0.584 ns | slow_hot | met |
| comparator_sign (project) | 0 | 0 | all | met |
| phase_gap (project) | at least 0.25 ns | 0.444 ns | fast_hot | met |
| early_lead (project) | at least 0.15 ns | 0.200 ns | fast_hot | met |
| window_gap (project) | at least 0.15 ns | 0.244 ns | fast_hot | met |
| phase_order (project) | 0 | 0 | all | met |
| r2_ratio (project) | at most 2 % | 0.103 % | fast_hot | met |
| summing_cm_high, summing_cm_low (project) | 0.10 to 0.40 V | 0.253 to 0.271 V | all | met |

The noise figure is an estimate from .noise of R1's OTA in its transfer
configuration plus kT/C of Cs1, because ngspice has no periodic noise
analysis. The loop at typ gives a tone of -6.116 dBFS
for -6.021 dBFS applied, and -5.966, -7.785 and -7.710 dBFS at fast_hot,
slow_cold and slow_hot. R1 settles to 0.122% at typ and to 0.235% and
0.526% at the slow corners, and the slow corners' tone loss follows it.
Closing that is the work of the corner step, with more OTA current in the
room that the 6 mW power row leaves (4.10 mW now) or faster bank switches.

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

Each bench runs one ngspice thread. The times below are wall-clock seconds
of one run at typical on a clean clone, with eight to ten runs sharing
eight cores, so they stand slightly above the CPU time.

| Bench | Form | Time at typ |
|---|---|---|
| loop | command, 320 clocks of the whole core | 4700 s |
| testmode | deck, 260 clocks with tone_check in d_cosim | about 3,950 s |
| settle | deck | 102 s |
| stability | deck | 35 s |
| noise | deck | 6 s |
| quant | deck | 20 s |
| clkgen | deck | 220 s |
| ratio | deck | 8 s |

The plan gave 10 minutes to the loop bench and 7 to testmode. Both are over
by a large factor, because ngspice evaluates every one of about 1,100 PSP
devices at each Newton iteration, at 10 to 13 ms an iteration
(see the design note on the loop's CPU time). A whole `signoff run` therefore takes about
85 minutes on eight cores, set by the longest loop corner, and would
not fit the two hours of CI on two cores.
