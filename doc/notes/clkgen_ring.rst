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
