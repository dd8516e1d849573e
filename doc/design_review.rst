.. ===========================================================================
.. design_review.rst           Faults found in the plan and their fixes
.. ===========================================================================

Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who read
only the specification, the plan and the locked limits. Each finding below
was shown with a worked case. A second reading of the plan added two cases
(R1 and R2 in the table), and a review of the first transistor-level core
added findings 13 to 18. The table gives the failing case, its severity,
the fix that the design now carries, and the test or run that covers it.
Where that test needs the real-number model or a drawn cell, which are not
built yet, the entry says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Turning each feedback capacitor over carries its plate parasitics
       across, so the pole moves out by 2 to 3% in R2, and the stored common
       mode flips and drives the summing nodes to 0.54 V.
     - high
     - The P-side and N-side feedback capacitors of a bank exchange places,
       each keeping its top plate on an output (bank1 and bank2 schematics).
     - loop bench, summing-node common mode ``loop.sum_cm_v`` (row
       ``summing_cm``); the pole row with extracted bank parasitics is not
       built yet (model).
   * - 2
     - With only VCM = 0.6 V the PMOS input pair has no headroom at
       slow_cold and the NMOS top-plate switches are off.
     - high
     - VCMI = 0.25 V from the bench sets the summing nodes and top plates.
     - every transistor row at slow_cold.
   * - 3
     - The settling budget left out the switches. With 400 and 200 ohm in
       series with Cs1 and Cf1, a single-pole R1 reaches 0.1% only after
       6.3 ns.
     - high
     - 5.2 ns covers the closed loop with its switches, beta GBW of at least
       350 MHz, switch lengths from the device sweep.
     - settle bench (``settle.error_pct``) on res1 and res2 with their real
       banks, the bit arriving 0.7 ns into the phase.
   * - 4
     - No SNDR budget. A -60 dBc image alone takes SNDR to 56.6 dB, and an
       fs/4 spur at -40 dBFS to 34 dB.
     - high
     - SNDR budget line, image at most -72 dBc, exchange-state spur at most
       -75 dBFS, SNDR judged at the worst of three in-band tones. The 64 dB
       stretch row lies above this noise transfer function's ideal ceiling.
     - model rows sndr and image, not built yet.
   * - 5
     - A flat 128-clock correlation leaves the window edges unshaped, so
       I^2 + Q^2 spans -0.98 to +0.60 dB over start states and a part 1.2 dB
       low still passes half the time.
     - high
     - Triangle weights from two cascaded 64-clock sums, limits 8.42e5 and
       1.334e6.
     - tone_check RTL; the logic bench with tones 0.8 dB and 1.2 dB off is
       not built yet; testmode bench (``testmode.pass_clocks``).
   * - 6
     - The test logic would sample DOUT on the edge where it changes, and a
       fifth of early bits pulls I^2 + Q^2 below the window.
     - medium
     - BIT is registered and TONE launched at mid-period.
     - testmode bench with set bridge delays; the flow's slack rows are not
       built yet.
   * - 7
     - A minimum-length input pair regenerates in about 5 ns at slow_cold,
       and the SR latch then hands R1's DAC the previous bit, after which
       the loop diverges.
     - high
     - Comparator lengths from the device sweep, and R1's DAC switches
       enabled only by the comparator's decided outputs with P1.
     - quant bench, row ``comparator_delay`` (at most 0.7 ns down to 1 mV at
       every corner), and the function row.
   * - 8
     - One OTA sized for R1 crosses at 570 MHz with 38 degrees in R2's
       lighter loop.
     - medium
     - R2 has its own scaled OTA, ota2.
     - stability bench, rows phase_margin and cm_phase_margin, both OTAs.
   * - 9
     - R2's bank sequence, read as sampling and transferring on one bank in
       one period, gives poles at 1.31.
     - medium
     - Both banks' sequences are listed phase by phase, and the clock
       generator's windows realise them.
     - function row; the ideal model run against the phase table is not
       built yet.
   * - 10
     - The power budget was about half of need.
     - medium
     - Ct leaves the summing node in normal mode, OTAs sized from the
       largest step, 5.0 mW budget.
     - power row (``loop.power_mw``).
   * - 11
     - At k1 = 0.5 the overshoot leaves 19 mV below the 0.3 V headroom
       limit.
     - medium
     - k1 = 0.4 and a 50 mV allowance for overshoot and common-mode error.
     - headroom rows (``loop.headroom_v``).
   * - 12
     - Loop, testmode and a separate agreement run at four corners took 90
       to 105 minutes on two cores.
     - high
     - Agreement from the loop bench's own run, 260-clock testmode, short
       fault benches.
     - CI run time, recorded in the README.
   * - 13
     - bank1's input and VCM gates left 10 to 12% of the previous DAC level
       on Cs1 at a mid-rail input at the slow corners (time constant about
       2.2 ns), which raised the DAC gain at fs/4 and cost the tone 1.7 to
       1.8 dB.
     - high
     - Input and VCM gates of 40 um NMOS and 80 um PMOS, top-plate switch
       to VCMI of 24 um, so the path settles with a time constant of about
       0.45 ns at slow_hot.
     - sampling bench, rows ``sampling_tau`` (at most 0.6 ns) and
       ``sampling_residue`` (at most 0.1 %), and the function row.
   * - 14
     - In test mode Cs1 returned to VCM through 2 and 4 um gates and Ct
       moved through 1 to 4 um switches, so the test tone lost about
       1.2 dB at typ and PASS never rose.
     - high
     - The VCM gates match the input gates, and Ct's tone gates are 32 um
       PMOS pairs in series with a 12 um top-plate switch (time constant
       0.5 ns at slow_hot).
     - sampling bench (circuit b), the test_mode row, and the testmode
       bench's printed correlation error (``testmode.correlation_db``).
   * - 15
     - bank2's 1 um top-plate switch and 3 and 6 um input gates put about
       1 ns on R1's output, which stretched R1's settling and cut R2's y1
       coefficient by 5 to 10%.
     - medium
     - Input gates of 12 and 24 um and top-plate switches of 8 um, so the
       y1 path settles with a time constant of about 0.35 ns.
     - sampling bench (circuit c), the settling row, and the resonator
       bench's y1 coefficient against its DAC coefficient in operation
       (``resonator.r2_ratio_error_pct``, printed, with no row of its own).
   * - 16
     - The loop cost about 1.2 million PSP evaluations a clock (1,117
       devices, about 1,100 Newton iterations a clock), so one sign-off run
       could not finish in two hours on two cores.
     - high
     - The clock generator forms every bank line once for both resonators
       from a ring of eight latches (290 devices in all, with no bank
       gating left in the banks), and the loop uses the trapezoidal rule:
       671 devices and about 540 iterations a clock.
     - row ``loop_cost`` (``loop.psp_evals_per_clock``, at most 400,000)
       and the README's CPU table.
   * - 17
     - No bench sampled at mid-rail, so the worst case of finding 13 was
       never simulated.
     - medium
     - The sampling bench drives every path at mid-rail from the opposite
       level.
     - rows ``sampling_tau`` and ``sampling_residue``.
   * - 18
     - The common-mode control node holds charge only, and its start-up was
       shown only by the long benches.
     - low
     - A start-up bench releases each control node from 0 V and from VDD.
     - row ``startup_cm`` (common mode within 5 mV of its settled level
       after 24 periods, at every corner).
   * - 19
     - Read over the held phase, R1 kept a 0.11 % tail at slow_cold, its
       sinks in the triode region.
     - high
     - M13 lifts the folding nodes, and M7 and M8 are 90 um.
     - row ``settling``, from the last switch, in the core.
   * - 20
     - Each bank keeps (Cs1 + Cp) times the OTA's noise on its Cf1, so
       the noise reaches 49.1 uVrms at fast_hot.
     - high
     - None yet, because three OTA attempts missed fast_hot.
     - row ``noise``, listed in ``signoff/pending``.
   * - R1
     - Each bank's exchange state repeats every four clocks, so an injection
       difference between its two feedback capacitors is an fs/4 input at
       the centre of the band. 0.3 fC on 1 pF is -62.5 dBFS, and SNDR falls
       below 57 dB while a model without injection or noise still passes.
     - high
     - The model must take the exchange-state charge difference from the
       extracted bank1 with mismatch, the bank-dependent injection and the
       noise bench's figure before SNDR and image are computed, and the
       spur budget must count 0.45 dB at -75 dBFS.
     - not built yet (model), listed in ``signoff/pending``.
   * - R2
     - Cs2 = 0.25 pF with Cf2 = 0.5 pF gives a y1 coefficient of 0.5 where
       k2/k1 = 0.625 is needed, so the DAC term of R2 is 1.25 times too
       strong and the NTF is no longer (1 + z^-2)^2.
     - high
     - Cs2 = 0.3125 pF, so that Cs2/Cd2 = 1/k1 = 2.5 with Cd2 = 0.125 pF
       and Cf2 = 0.5 pF. The model is to take Cs2/Cf2 and Cd2/Cf2 apart
       from the bank2 netlist.
     - bank2 schematic; row ``r2_ratio`` on the settle bench.
