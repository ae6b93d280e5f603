.. ============================================================================
.. failure_open_switch_margin.rst -- low margin with the sampling switch open
.. ============================================================================

Low phase margin with the sampling switch open
==============================================

1. Symptom
----------

With C_out at 3 pF (cap_mim_m3_1, 38 um by 38 um) and the sampling switch
open, the unity-gain phase margin was 42.0 to 47.1 deg over the four corners,
below the 45 deg target, with the worst case in the low-power range at
vcm = 1.05 V. This came from `signoff sim signoff/amidra.toml loop` with
sample = 0 at each corner, on the schematic.

2. Cause
--------

Without the 10 pF sampling capacitor, C_out alone sets the dominant pole, so
the crossover moves up towards the pole at node A.

3. Fix
------

C_out is 46 um by 46 um (about 4.2 pF). The open-switch margin is now 49.2
to 55.3 deg and the closed-switch margins stay above 63 deg. The row pm_open
covers the case at every corner.
