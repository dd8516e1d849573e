.. ===========================================================================
.. ota_layout.rst              Layout of the first resonator's OTA
.. ===========================================================================

===================================
Layout of the First Resonator's OTA
===================================

1. Floorplan
============

The OTA is drawn in Magic from the kit's device generators and measures
21,767 um2 (signoff's area figure). Its devices stand in seven transistor
rows with the PMOS rows at the top, followed by one row of MIM capacitors.
The rows hold the following devices, from the top, with each device of the
P half mirrored by its twin in the N half.

====  ==============================  ================  ===========
Row   P half                          Centre            Well or tap
====  ==============================  ================  ===========
1     MBP1, M3                        M15               VDD
2     MBP9, MBP8, M5, MSP2, MSP5      M16               VDD
3     half of M0                                        VDD
4     MBP3, MBP2, half of input pair                    btp, cs
5     MBP7, MBP6, M7                  M13, X1, X2, M17  VSS
6     MBP5, MBP4, M9                  M14               VSS
7     MSP6, MSP4, MSP3, MSP1, M11     M18               VSS
8     CGP, CP2, CP1                                     none
====  ==============================  ================  ===========

Every row has a channel of Metal3 lanes above it for drains and gates and
one below it for sources and its tap, reached by Metal2 stubs from each
finger. Most lanes end on Metal4 spines in two fields at the left and right
edges, where the ports are labelled, with the phase lines outermost and two
pitches clear of the others. The two nets that only the centre uses (q1
and q3) have their spines on the axis instead. The folding nodes and the
boosters' own nodes (fp, gp, bap, bbp, bmp, btp and their twins) have their
spines among their own devices, at the place that adds the least lane
length and clear of every other Metal4 shape. Their rows are narrower than
the widest row, and their lanes out to the edge field had been most of
their load (gp fell from 77 to 33 fF). The two inverters are
the kit's sg13g2_inv_1, read from the kit's standard-cell GDS in read-only
mode so that its layers are kept as drawn. The capacitors' plates come out
on the side towards the centre and rise on Metal4 stubs to their own
channel.

2. Matching
===========

The N half is the mirror image of the P half about the vertical axis, with
every device and net exchanged for its twin. Each booster sits at the outer
end of its cascode's rows. M1 and M2 are split into five units each and
placed ABBAB ABAAB from the left (A for M1), so that the two halves of the
pair also mirror each other with the devices exchanged. The centroids lie
0.2 unit pitches apart, and each half has its own n-well tied to cs. The
tail M0 is split into one half per side.

A P side net that only the P half uses shares its lane track with its twin,
and every lane of a shared net runs the full width of the cell. Both sides
therefore see the same neighbours. The extracted capacitance of each
internal node, coupling included, is listed below.

==============  ========  ========
Nets            P (fF)    N (fF)
==============  ========  ========
OUTP, OUTN      146.7     146.7
fp, fn          136.8     134.1
gp, gn          33.1      33.1
tp, tn          121.9     121.9
INP, INN        31.0      23.9
==============  ========  ========

The inputs differ by 7.1 fF because the INP lane is the top track of the
input pair's channel, next to the row above, while the INN lane is the
bottom track, next to the devices. This is under 0.3% of the 2.2 pF at each
summing node.

The phase lines (HOLD, REFRESH and their complements) have tracks of their
own in the shared group, with two empty tracks on each side. In the first
layout holdb ran the full width beside cmref, which coupled 54 fF onto the
replica level and 25 fF from REFRESH, and the common-mode feedback then
held R1's outputs 250 mV below VCM at fast_hot (start-up bench, extracted
layout). With the separate tracks the largest coupling of a phase line onto
ctrl, cmref, ap or bp is 5.7 fF. The boosters' reference (ref) also has
two empty tracks on each side, because it lies between the lanes of fp and
fn, which coupled 36 fF each onto it in the first layout (now 4 fF). HOLD
still couples 5.2 fF onto VBNC, which the bias cell decouples (design note
on settling of the drawn first resonator).

3. Verification
===============

The kit's KLayout deck finds no DRC error. LVS matches 59 devices and 13
ports after netgen merges the split units. Extraction is capacitance only
and adds 2023 fF of wiring. The schematic no longer carries the wire-load
estimates CW1 and CW2, because the extracted netlist holds that wiring.

4. Phase Margin
===============

The phase margin is taken with the OTA as the first resonator's integrator.
Each output has 1.1 pF back to the opposite input and 1 pF of load, and
each input has 0.9 pF of sampling and 0.2 pF of wiring capacitance, all as
the kit's MIM capacitors. The bias cell is simulated from its schematic
with 20 uA. The differential loop is broken at the inputs by voltage and
current injection, which keeps the DC point. The specification requires at
least 60 degrees.

The figures below come from ``signoff run signoff/ota.toml`` on the
extracted layout with the spines of section 1, which ended SIGNOFF PASS.
The schematic columns were run with ``signoff sim`` and ``--schematic``
for comparison, before the booster capacitors were reduced to 25 fF.

===========  ===============  ===============  ===============  ===============
Corner       PM, extracted    fu, extracted    PM, schematic    fu, schematic
             layout (deg)     layout (MHz)     (deg)            (MHz)
===========  ===============  ===============  ===============  ===============
typ          79.76            253.1            80.36            255.1
slow_cold    79.39            256.9            80.34            258.2
slow_hot     80.50            204.9            81.26            206.4
fast_hot     78.85            246.7            79.54            249.8
===========  ===============  ===============  ===============  ===============

The layout costs under 1 degree of margin and 1 to 1.5% of crossover
frequency. Most of the remaining load on the folding nodes comes from the
drain and source stubs that run side by side along every finger of the
input pair (67 fF from fp to cs) and of the sinks (29 fF from fp to VSS). The
lower crossover also slows settling (design note on settling of the drawn
first resonator).
