=======================================
Booster Speed Against Loop Phase Margin
=======================================

With 30 uA in each booster input device the booster loop crossed over at
740 MHz with 23 deg of margin, and the first resonator's step response rang.
With 10 uA per booster input device (20 uA tail) and 40 uA sinks the
booster loop crossed over near 345 MHz, close to the resonator loop's own
crossover (430 MHz), and that loop kept only 53.8 deg at slow_cold.

The booster tail is now 10 uA with 20 uA sinks and 5 um inputs. In the first
resonator's transfer phase the booster loop then crosses over at 190 MHz with
74 deg of margin at typical, and the phase margin of the resonator's loop is
65.8 deg at slow_cold.
