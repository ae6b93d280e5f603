.. ============================================================================
.. failure_output_current.rst -- output devices ran at half the load current
.. ============================================================================

Output devices ran at half the load current
===========================================

1. Symptom
----------

With M7 and M8 sized as M6 (pfet_01v8, W = 12 um, L = 0.18 um), the
unity-gain frequency into 10 pF was 4.6 MHz in the fast range at tt and
0.34 MHz in the low-power range at ss_cold, against a plan of about 14 and
2 MHz. The low-power figure would have left about 3.3 us for 0.1 % settling.
An operating point at tt showed 5.6 uA and 88 uS in M7 against 9.7 uA and
147 uS in M6, so k = gm7 R was 1.1 instead of about 2.5. These came from
`signoff sim` of the loop testbench and of an operating-point deck on the
schematic, with a behavioural stand-in for amidra_bias in a scratch
configuration.

2. Cause
--------

M6 works as a diode with V_SD near 0.8 V, while the cascode holds V_SD7 near
0.2 V. The short channel has a strong drain-induced barrier lowering, so the
same gate voltage gives M7 about half the current of M6.

3. Fix
------

M7 and M8 are 24 um wide, which brings them back to about Ib (10.5 uA and
164 uS at tt). The fast resistor segment is 31 um long (about 15 kOhm) and
the low-power segment 180 um (about 85 kOhm), for k near 2.5 in both ranges.
The loop testbench then gave 12.6 MHz (fast) and 1.3 MHz (low-power) into
10 pF at tt. The segments were later shortened to 27 and 155 um for the
margin with the sampling switch open (see "Low phase margin with the sampling
switch open"). The rows settle_fast, settle_lp, pm_fast and pm_lp cover the
sizes at every corner.
