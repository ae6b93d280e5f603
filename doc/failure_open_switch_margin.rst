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

C_out is 46 um by 46 um (about 4.2 pF), which gave 49.2 to 55.3 deg. Adding
the estimated wire loads inside amidra_core took the worst case back to
46.5 deg (ss_hot, low-power range), so the fast resistor segment was
shortened from 31 to 27 um and the low-power segment from 180 to 155 um.
Settling had room for the lower k (settle_fast 122 ns and settle_lp 499 ns at
ss_cold). The same runs then gave 50.7 to 55.6 deg with the switch open and at
least 65 deg with it closed. After the low-power segment was lengthened to
170 um (see "Low-power resistor short at a crossing"), the CI run of
`signoff run signoff/amidra.toml` gives 48.4 to 56.4 deg with the switch open,
on the schematic. The row pm_open covers the case at every corner.
