.. ===========================================================================
.. loop_cpu_time.rst           CPU time of the transistor loop
.. ===========================================================================

CPU time of the transistor loop
===============================

The first runs of the whole loop took about 25 minutes of CPU for each
microsecond, against a plan of 10 minutes for the 4 us record. Two causes
were found. ngspice limits the largest step to the printing step when no
maximum is given, so a 20 ps step forced more than 600 points a clock
period. The loop bench now prints at 0.5 ns and sets the same maximum step,
which halved the points. The rest is the evaluation of about 1,100 PSP
devices, 10 to 13 ms for each Newton iteration at four iterations a point,
which no tolerance setting changed much. KLU took a quarter off, and a
reltol of 1e-3 with trtol 10 a little more. What is left is recorded in the
README as each bench's CPU time.
