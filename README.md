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

RESULTS_TABLE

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

## 4. Repository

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

## 5. CPU time

CPU_TABLE
