.. ============================================================================
.. failure_extracted_margins.rst -- own rows missed on the first extraction
.. ============================================================================

Own rows missed on the first extraction
=======================================

1. Symptom
----------

The first ``signoff run signoff/amidra.toml`` on the extracted layout met
every locked row, but three own rows missed: pm_open at 42.0 deg (low-power
range, tt, against 49.6 deg on the schematic), headroom_fast at 49.6 mV
(M4 at rest, ss_cold, INP = 0.75 V) and source_headroom_fast at 38.7 mV
(ss_cold). pm_lp fell to 57.4 deg and iq_lp rose to 15.6 uA, both still
met but with little to spare.

2. Cause
--------

Four differences between the drawn cells and the schematic were found.

- The FVF source MB was drawn as two 4 um fingers, while the master of
  amidra_bias uses 8 um fingers. The PDK gives a 4 um finger about 25 % more
  current per micron, so Ib in the core was 25 % high. An idle run with a
  current probe on every device that touches VDD showed 1.88 uA in each
  source against 1.5 uA in the low-power range.
- The extracted A, B and C nodes carry 30, 30 and 49 fF and the resistor taps
  24 fF each, against 10 and 8 fF in the estimated wire loads, and the drawn
  low-power segments read 6 % high because each of the ten segments adds its
  own end contacts. Both lower the non-dominant pole at A and B, which costs
  phase with the switch open, where only C_out loads OUT.
- The quad is drawn as 5 um fingers, whose V_GS at Ib is about 6 mV above
  that of the single 20 um device of the schematic, so X and the headroom of
  M4 fell by that much.
- The level shifter M5 must charge the gate of M4 and its wiring quickly on
  the falling edge, and the extracted gate node needed more than the schematic
  had.

3. Fix
------

MB is one 8 um finger, as the master. The quad devices are 24/1 (four 6 um
fingers each) and M5 is 24/1 (six 4 um fingers), so the input section is
30 um tall. M5 later became 36/1 (six 6 um fingers) for a crossing. C_out gets a second plate of 26 x 26 um over the load section,
which has no met3 or met4 of its own, joined to the first plate on met4. The
wider quad and the matched source moved the M7c headroom in the low-power
range to 48.9 mV at ss_hot, so the low-power VBPC diode is 2.2 um wide and
the fast one 4.8 um, which keeps the fast-range VBPC where it was. All rows
are met on the extraction afterwards, with the figures in the README.
