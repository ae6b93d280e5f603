.. ============================================================================
.. failure_fvf_oscillation.rst -- FVF loops oscillated without compensation
.. ============================================================================

FVF loops oscillated without compensation
=========================================

1. Symptom
----------

The first full-range step at tt never settled. OUT and the sampled node kept
a ripple of about 10 mV peak-to-peak, and the gate of M4 swung between 0.4 and
0.7 V. The fvf testbench then gave a phase margin of -24 deg (loop A) and
-17 deg (loop B) at tt in the fast range with vcm = 0.9 V, at 44 to 45 dB of
loop gain. Both runs were `signoff sim` of the step and fvf testbenches on the
schematic, with a behavioural stand-in for amidra_bias in a scratch
configuration, before the bias block existed.

2. Cause
--------

Node Y, the drain of M3, had only device and wire capacitance (about 30 fF).
The loop crossed over near 1 GHz, above the pole that M5 makes at the gate of
the wide M4 and above the pole at X, which carries the gate of M1 or M2.

3. Fix
------

A cap_mim_m3_1 of 22 um by 22 um (about 1 pF) now loads Y, which makes Y the
dominant pole of each FVF loop. The same runs then gave 75 to 80 deg over
both ranges at tt, ss_cold and ff_hot. The row fvf_pm covers the case at
every corner.
