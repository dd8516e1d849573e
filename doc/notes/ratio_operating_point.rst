.. ===========================================================================
.. ratio_operating_point.rst   Operating point of the held banks
.. ===========================================================================

Operating point of the held banks
=================================

The first run of the ratio bench stopped before its AC analyses, because
the operating point failed through gmin and source stepping. With one bank
selected, the other bank's capacitors float between open switches and have
no DC path, and the reltol of 1e-4 that suits the transient benches left
Newton no room on those nodes. The bench now sets rshunt to 1 Tohm, which
gives every node a DC path without loading a capacitor at 1 MHz, and uses
the default reltol of 1e-3. The operating point then converges at typical.
