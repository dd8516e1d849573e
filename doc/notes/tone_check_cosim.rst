===================================
tone_check in ngspice Co-simulation
===================================

1. Output delay of d_cosim
==========================

With the bridges set to 10 ps and 50 ps, TONE still reached the core about
1.0 ns after the falling clock edge that launches it. The d_cosim model has
its own output delay parameter, which defaults to 1 ns, apart from the
delays of the adc_bridge and dac_bridge models. The testmode bench sets
``delay=250p``, the clock-to-Q delay of the kit flip-flop at typical. With
a stand-in core that loads TONE with one gate and 20 fF of wire, TONE then
crosses mid-supply 0.37 ns after the clock edge, output buffer included.

2. Case of the module path
==========================

A compiled module under a directory with capitals in its name failed to
load, and ngspice reported the path in lower case. ngspice lowers the case
of the strings of a ``.model`` line, the ``sim_args`` of d_cosim included
(only a code model's ``file=`` path keeps its case), and a ``.param``
string substituted there is lowered too. A deck run by hand must therefore
name the module by a path in lower case. A module that fails to load prints
only a warning and leaves PASS low, so the test_mode row then fails for want
of its figure rather than passing.
