.. ============================================================================
.. failure_source_headroom.rst -- FVF source out of headroom during the step
.. ============================================================================

FVF source out of headroom during the step
==========================================

1. Symptom
----------

At ss_cold (1.6 V, -40 C) the V_SD of the FVF current source fell to 96 mV
during the falling edge of the fast step, against a rest value of 161 mV.
With the 100 mV saturation estimate of the headroom testbench that leaves no
margin, and the source cannot keep Ib while M4 sinks the peak. The figure
came from a scratch copy of the step testbench that measured VDD - V(Y) over
the edges, run with ``signoff sim`` on the schematic, both before and after
the cascode repair.

2. Cause
--------

While M4 sinks the boosted current its gate G must rise quickly. G is driven
by the level shifter M5 (nfet_01v8_lvt, 4/1), which is sunk by only Ib/2, so
its V_GS grows with the charging current and Y, the source's drain, rises to
1.50 V.

3. Fix
------

M5 is 16/1, which holds Y at 1.44 V at the same instant and leaves the source
161 mV, or 61 mV over the estimate. The step testbench now prints this margin
(source_margin_mv, both FVFs, over both edges), and the own row
source_headroom_fast holds it to at least 50 mV at every corner. The rest
headroom of M4 at ss_cold moved from 57.9 to 55.4 mV (headroom_fast), and the
FVF phase margin is at least 73.3 deg (fvf_pm). On the extracted layout M5
had to grow again, to 24/1 (see "Own rows missed on the first extraction")
and then to 36/1 (see "Headroom misses at the crossings").
