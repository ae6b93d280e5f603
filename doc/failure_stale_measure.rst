.. ============================================================================
.. failure_stale_measure.rst -- failed measures reused old values
.. ============================================================================

Failed measures reused old values
=================================

1. Symptom
----------

The garbled-input test of the acquisition measurement moves the second
acquisition past the end of the run. The measurement still printed
err_lsb = 1.7065 and follow_mv = 2.0, the figures of a complete run. This came
from `tclsh tests/garbled.tcl` on the synthetic deck of the acquisition test.

2. Cause
--------

A failed ngspice measure leaves its result vector at the value of the last
measure that succeeded, so the loop compared the second acquisition with the
samples of the first. The settling and margin includes had the same hazard,
because step.inc measures two edges and the fvf testbench two loops with the
same names.

3. Fix
------

Each include clears its measure results and outputs with unlet before it
measures, and the acquisition include clears err_lsb and follow_mv unless
every acquisition was read. The garbled cases of tests/garbled.tcl (no edge,
no falling edge, no crossover on the first or the second pass, an acquisition
past the end) now print no figure.
