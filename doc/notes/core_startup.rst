.. ===========================================================================
.. core_startup.rst            Start-up time of the core after power-up
.. ===========================================================================

=====================================
Start-Up Time of the Core
=====================================

1. Failure
==========

The clock generator testbench counted one phase-order error at slow_cold
with the first resonator drawn and extracted. In the third period after
reset, neither DAC line of the bank had risen by the middle of P1, while
every check on the clock generator's own edges passed (``signoff sim
signoff/ifdsm.toml clkgen --corner slow_cold``, RST_N released 1.3 periods
after the supply ramp).

2. Cause
========

The comparator had not decided. A copy of the same deck with the
comparator's nodes and the bias lines written out showed 7.1 mV at its
input when LAT rose, but an input common mode of 0.37 V, where its NMOS
pair is nearly off at ss and -20 C. It decided 3.3 ns after LAT, against
0.7 ns at 1 mV with the input at VCM (quant bench). The common mode was
low because the core had not started. The table gives the core's start-up
from the supply ramp in that copy.

===========  ================  ===========  ===========
Time (ns)    IBIAS, VBN (V)    R1 CM (V)    R2 CM (V)
===========  ================  ===========  ===========
56           0.439, 0.022      0.347        0.339
106          0.464, 0.137      0.659        0.765
156          0.464, 0.350      1.012        1.055
206          0.464, 0.480      0.642        0.612
231          0.464, 0.485      0.557        0.585
===========  ================  ===========  ===========

IBIAS charges its 2 pF decoupling capacitor in about 60 ns, and VBN, which
drives the large current sinks of both OTAs from a 20 uA branch, settles
after about 200 ns. The common-mode loops follow within 30 ns.

3. Fix
======

RST_N must be held low for at least 19 clock periods (237.5 ns) after VDD
and IBIAS are applied, and the clock generator testbench now releases it
then. The loop and test-mode benches record only after 32 and 64 settling
clocks, so they were not affected. With this condition the testbench
counted no error at slow_cold (gap 0.82 ns, early lead 0.26 ns, window
gap 0.34 ns, clock generator before its delayed output-side lines, ota and
bank1 extracted), and none at any of the four corners in the clean-clone
CI run of the present core.
