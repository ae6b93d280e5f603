.. ============================================================================
.. failure_crossing_headroom.rst -- headroom misses at the crossings
.. ============================================================================

Headroom misses at the crossings
================================

1. Symptom
----------

``make crossings`` on the extracted layout met every row at the four
crossings except two own rows (and the stretch row ce_fast). headroom_fast
gave 30.0 mV against 50 mV at ff, 85 C, 1.6 V with OUT at 1.05 V in the fast
range, where M7c had a V_SD of 130 mV and M7 420 mV. source_headroom_fast gave
44.4 mV against 50 mV with slow transistors, -40 C, 1.6 V and low resistors
and capacitors. Both figures are from build/crossings/summary.txt of that
run.

2. Cause
--------

The rest point of M7 and M7c is set by VBPC, the V_SG of a long-channel
diode at Ib/4, against the V_SG of the short, wide M7c at Ib. The two move
apart with temperature, so at 85 C M7 takes most of the 0.55 V between VDD
and OUT and M7c is left short. Raising VBPC would balance the hot corners,
but it also lowers the current that M7c can carry at the peak, and boost_fast
is only 6.6 uA over its limit at ss_cold (156.6 uA), so the line cannot move.
With low capacitors the output slews faster, M4 sinks a higher peak and the
level shifter lifts Y further than at ss_cold, where the margin is 54.9 mV.

3. Status
---------

Neither is mended. Both need the cascode bias to follow M7c over temperature
(for example a replica of M7 and M7c in amidra_bias) or more drive in the
level shifter, which changes amidra_bias and the input section together. The
two cases stand in signoff/pending with their figures.
