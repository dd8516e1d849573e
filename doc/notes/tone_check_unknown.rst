==================================
Unknown-Output Check on tone_check
==================================

A testbench check of ``$isunknown({TONE, PASS, DONE})`` reported unknown
outputs after reset although all three were 0. In Icarus Verilog 13,
``$isunknown`` returns 1 for a concatenation of nets even when every bit is
known, and returns the right answer for a single net or a concatenation of
variables. The check was rewritten as ``(^{TONE, PASS, DONE}) === 1'bx``,
which is known whenever every bit is known, and then passed.

Note also that tone_check resets asynchronously on the falling edge of
RST_N. A testbench that declares RST_N with an initial value of 0 makes no
edge, so the outputs stay unknown until the first falling clock edge, when
the reset branch runs.
