.. ===========================================================================
.. clkgen_ring.rst             Clock generator rebuilt around a latch ring
.. ===========================================================================

=====================================
Clock Generator Around a Latch Ring
=====================================

1. Design
=========

The first clock generator was 452 devices of kit cells (four flip-flops, eight
delay cells and ten buf_16 drivers), and each bank again gated P1, P2 and
their early lines with its window, exchange state, bit and test enable: 356
more devices, mostly gates that formed the same line twice. The loop bench
evaluated all 1,117 PSP devices at every Newton iteration.

The clock generator now forms every bank line once for both resonators,
because R1's bank A transfers in the same P1 in which R2's bank B samples.
Eight latches form a ring (A0 B0 A1 B1 A2 B2 A3 B3). The A latches move
after P2 ends and give R1's four windows (bank A straight, bank B straight,
bank A exchanged, bank B exchanged). The B latches move after P1 ends and
give R2's. The exchange of the feedback capacitors is part of the window
state, so no exchange lines are left. A phase line rises only while its
bank's window is up, so the order of window and phase holds by
construction. The gates are drawn as transistors with the line drivers
sized for their loads: 292 devices, and none in the banks. Eight
inverters were added later for the delayed output-side lines of the
feedback capacitors (design note on pole and image of the resonators),
which brings the clock generator to 308 devices.

2. Failures
===========

The failures below were met on the way, in the clock generator testbench
and its predecessors in the loop. Times are VDD/2 crossings.

========================================  ==========================================  ============================================
Failure                                   Cause                                       Fix
========================================  ==========================================  ============================================
Ring lost its token at slow_cold          Latches clocked by a 0.1 ns pulse from a    Latches clocked by levels: A while CLK is
                                          NOR3 that reached only 0.7 V                high and P2 is over, B the other way
Token lost on reset release               Reset set A0 alone, and A0 took B3 = 0      Reset sets A0 and B3, the pair that a
                                          when it opened                              running ring holds in P1
Old bank's P1 line rose for 0.3 ns        P1 started before the ending window had     P1's start waits two slow inverters after
                                          fallen, and that window still selected      P2, longer than a window fall (0.12 ns
                                          its bank                                    margin at typ)
Window gap 0.05 ns                        Windows were blanked by a pulse narrower    Each window rises a slow inverter after
                                          than the gate delays that carried it        its latch and falls with it
LAT rose 0.08 ns before the P2 line fell  LAT came from the internal P2 node, ahead   LAT is a NOR of the P2 lines
                                          of the heavily loaded line
========================================  ==========================================  ============================================

3. Timing
=========

The first clock generator's figures are in the design note on its timing
repairs. The table below gives the new one's figures from the clock
generator testbench, which drives the whole core (``signoff sim
signoff/ifdsm.toml clkgen --corner CORNER``, schematic). They were run
before the first resonator's OTA was resized, which changes no load of the
clock generator.

=========  ================  ===============  ================
Corner     Least gap (ns)    Early lead (ns)  Window gap (ns)
=========  ================  ===============  ================
typ        0.572             0.263            0.245
slow_cold  0.800             0.300            0.326
slow_hot   0.835             0.328            0.363
fast_hot   0.436             0.230            0.203
=========  ================  ===============  ================

4. Clock Edges
==============

With the clock's edges slowed from 50 to 200 ps (design note on the loop's
CPU time), the least window gap at the crossed corner ff_high_cold_wcs fell
from 0.166 to 0.145 ns, under the 0.15 ns of its row (clock generator
bench, ``signoff sim benches/crossed.toml clkgen``, bank1's present input
gates). A two-inverter buffer at the clock input, which gives every
internal gate a fast edge again, left it at 0.145 ns and lowered the gap
at fast_hot from 0.189 to 0.178 ns, so the buffer was not kept and the
cause is not traced. The slow inverters that delay each window's rise now
have 0.5 um NMOS in place of 0.4 um, which adds about 20 ps to the gap at
the fast corners. No device was added.

The table below gives the clock generator bench with 200 ps edges and the
0.5 um inverters at the locked and the crossed corners (schematic clock
generator, ota and bank1 extracted).

================  ================  ===============  ================  ============
Corner            Least gap (ns)    Early lead (ns)  Window gap (ns)   Order errors
================  ================  ===============  ================  ============
typ               0.614             0.246            0.250             0
slow_cold         0.860             0.277            0.340             0
slow_hot          0.900             0.304            0.392             0
fast_hot          0.473             0.218            0.225             0
ss_high_cold      0.651             0.214            0.248             0
ff_low_hot        0.551             0.257            0.246             0
sf_low_hot        0.671             0.277            0.296             0
sf_high_cold      0.498             0.205            0.201             0
fs_low_hot        0.742             0.289            0.321             0
fs_high_cold      0.550             0.210            0.227             0
ss_low_hot_bcs    0.901             0.301            0.389             0
ff_high_cold_wcs  0.413             0.196            0.168             0
================  ================  ===============  ================  ============
