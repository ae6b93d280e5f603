.. ============================================================================
.. failure_lp_resistor_crossing.rst -- low-power resistor short at a crossing
.. ============================================================================

Low-power resistor short at a crossing
======================================

1. Symptom
----------

With a low-power segment of 155 um, the A-to-C resistance in the low-power
range was 70.8 kOhm at the crossing of ss transistors at 1.6 V and -40 C
with low resistors and capacitors, below the 75 kOhm of row rac_lp. This came
from `make crossings` (signoff sim of the rload testbench at the corner
ss_cold_passive_low of scripts/crossings.toml), on the schematic.

2. Cause
--------

The segment had been shortened for the open-switch phase margin, which left
too little room under the nominal resistance for the low resistor corner at
-40 C.

3. Fix
------

The low-power segment is 170 um (about 80 kOhm at tt), which gives
76.5 kOhm at that crossing. The low-power phase margins stay above 63 deg
with the switch closed and above 48 deg with it open at the four sign-off
corners (signoff sim of the loop testbench, schematic).
