.. ============================================================================
.. failure_bias_mismatch.rst -- supply current spread of the mismatch run
.. ============================================================================

Supply current spread of the mismatch run
=========================================

1. Symptom
----------

The new row iq_fast_mismatch missed: over 30 fixed-seed samples at tt the
fast-range supply current ran from 98.8 to 134.9 uA (sigma 7.7 uA) against
the 130 uA limit, while the nominal was 109.7 uA. In the low-power range one
sample reached 16.06 uA against 16 uA. Both came from ``signoff sim`` of the
idle testbench with 30 samples on the schematic.

2. Cause
--------

Every current of the buffer follows the bias master, and amidra_bias builds
it from groups of one W = 2, L = 2 unit with m=. The PDK divides a device's
mismatch draw by sqrt(W L mult), and an instance with m= alone keeps mult at
1, so each group of up to 42 units moved as one small unit. That scaled
every branch together by several percent.

3. Fix
------

Each m= group in amidra_bias also carries mult= of the same value. The
spread fell to 103.7 to 119.3 uA (sigma 3.3 uA) on the same seeds. The
netgen setup of the PDK deletes mult before LVS, so the layout is compared
as before.
