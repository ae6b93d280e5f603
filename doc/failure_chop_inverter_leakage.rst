.. ============================================================================
.. failure_chop_inverter_leakage.rst -- chopper inverters leaked with EN low
.. ============================================================================

Chopper inverters leaked with EN low
====================================

1. Symptom
----------

With the choppers drawn, the off testbench on the extraction
(`signoff sim signoff/amidra.toml off`, every corner) gave iq_off of
0.149 uA at ff_hot, against 0.054 uA before the choppers. The row's limit of
1 uA still held, but the off current had nearly tripled at the hot corner,
and at tt it rose from 0.00062 to 0.0011 uA.

2. Cause
--------

The two inverters that make CHA_B and CHB_B for the input chopper were
minimum-length devices. CHA and CHB are static in power-down, so one device of
each inverter is off with the whole supply across it, and at 0.15 um the
pair leaked about 95 nA at ff, 85 C. The enable decode of the bias block had
shown the same leakage before and uses L = 0.5 for it.

3. Fix
------

Both inverters are now L = 0.5 um at the same widths, in the schematic and in
the chopper row of the layout. The same off runs then gave 0.054 uA at
ff_hot and 0.00067 uA at tt. CHA_B and CHB_B now switch in about 0.65 ns
into the S_in gates at ss, -40 C, 1.6 V (hand ngspice run of one inverter on
the schematic), far inside the sequencer's dead time of one 20 ns cycle.
