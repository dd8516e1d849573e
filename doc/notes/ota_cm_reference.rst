=====================================
Output Common Mode Set by the Refresh
=====================================

When the refreshed capacitors of the common-mode feedback were charged
between VCM and VBN, the outputs settled about 33 mV below VCM at typical.
The loop restores the control node to the refresh reference, and the
controlled sinks (L = 0.5 um) need a gate voltage other than VBN to carry
their share of the current.

The refresh reference is now cmref, the gate of M18, a replica of the
controlled sink at its share of the current, fed from a VBP unit through
cascodes that hold both replicas at the voltages of their counterparts. With
the refresh settled, the output common mode is 0.589 to 0.597 V at the four
locked corners.
