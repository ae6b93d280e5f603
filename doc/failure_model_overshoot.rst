.. ============================================================================
.. failure_model_overshoot.rst -- model overshoot on the full-scale step
.. ============================================================================

Model overshoot on the full-scale step
======================================

1. Symptom
----------

The first model carried the non-dominant pole on its differential input,
ahead of the square-law output current, and matched the transistors' loop at
tt within 1 % in crossover and 0.2 deg in phase margin. Its small-step
response followed the transistors' within a few percent of the step. On the
0.75 to 1.05 V step it settled in 63.7 ns against 42.4 ns for the extracted
transistors (settle_err_pct 50 %), because it overshot by about 20 mV at
25 ns and the transistors did not overshoot at all.

2. Cause
--------

A lagged input drives the square law, so the output current stays near its
limit for several nanoseconds after the input has dropped, and the output
runs past its final value. An open-loop pulse on the extraction (OUT held at
0.9 V, 250 mV of differential input for 10 ns) shows what the transistors
do instead. The output current builds up with the small-signal lag but
collapses about twice as fast, from 425 uA to 49 uA within 5 ns of the input
falling. Neither a pole fitted to the small-step response (38 MHz, 57 %
error), a pole that tracks the boosted transconductance nor a pole placed on
the output current came within 25 % at tt. These trials were run by hand on
the tt extraction and are not kept.

3. Fix
------

The pole stays on the input, with tau2 set from the phase margin, and rises
by the output current over irel while that current exceeds the law's
current at the present input. irel is fitted per range and corner to the
open-loop pulse (bench/pulse.spice) by the model testbench. The small-signal
response is unchanged, since the excess current is zero at rest. With that
term the model settled within 8.7 % of the transistors at tt and within
13.1 % at ss_cold (``signoff sim signoff/amidra.toml model``).

4. Note on run time
-------------------

ngspice-45 under ngbehavior=hsa, which the sign-off's init file sets, spent
about 110 s on a model step whose .control block ended in a blank line, and
0.7 s on the same deck without it. The model testbench drops blank lines
before .endc in every deck that it writes.

5. Time step at rest
--------------------

With the model card fitted at tt after the VBPC change, the model's replay
took 264 s in CI against 49 to 51 s at the other corners, and 242 s for 50
acquisitions in ``make replay``, longer than the 41 s of the extracted
transistors. In the first microsecond of the replay, with the buffer at
rest, ngspice took about 17000 time points per 100 ns. The split of the
output current into its sourced and sunk halves was rounded over only 1 nA,
and the test for a falling current used plain absolute values, so their
corners sat at the rest current. A small change of irel, vos or rout made
the stall go away, which marks it as numerical. Both are now rounded over
0.1 uA, and the same 100 ns at rest takes under 100 time points.
