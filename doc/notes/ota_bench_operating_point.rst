===========================================
Operating Point of the Small-Signal Benches
===========================================

The stability and noise benches first failed to find an operating point and
fell back to a transient one, which left the outputs and summing nodes far
from their levels. Three causes were found. The comparator in evaluation
sits at a metastable point with equal inputs, the idle bank leaves capacitor
plates with no DC path, and with those fixed the Newton iteration still did
not converge at the project's relative tolerance of 1e-4.

Both benches hold the comparators in reset, tie floating nodes down with
rshunt = 1e12 ohm, and solve the operating point at a relative tolerance of
1e-3. The summing nodes and the common-mode control nodes get their DC level
through 1 kH inductors, which are open at the analysis frequencies.
