.. ============================================================================
.. failure_crossing_headroom.rst -- headroom misses at the crossings
.. ============================================================================

Headroom misses at the crossings
================================

1. Symptom
----------

The first ``make crossings`` on the extracted layout met every row at the four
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
and OUT and M7c is left short. The drawn M7c, in 4.25 um fingers, also sits
about 28 mV lower than the single device of the schematic, which gave 58 mV
at the same crossing. Raising VBPC would balance the hot corners, but a
schematic trial with the fast diode at L = 4 cut boost_fast at the slow, low
passive crossing from 150 to 122 uA, so the line cannot move.

With low capacitors the output slews faster, M4 sinks a higher peak and the
level shifter M5 lifts Y further than at ss_cold.

3. Fix
------

M5 is 36/1 (six 6 um fingers), which gave 61.4 mV at that crossing and
71.9 mV at ss_cold on the extraction (``signoff sim scripts/crossings.toml
step``).

For M7c, the fast segment of the VBPC diode (casp_d_hi) became a short,
narrow pfet_01v8 of 0.55/1.5 um in place of 4.8/8 um. Its V_SG falls with
temperature and from ss to ff nearly as fast as that of M7c, so VBPC follows
M7c and the split between M7 and M7c holds at 85 C. The large diode had also
held VBPC steady while M7c and M8c kicked it on the rising edge, and a narrow
diode alone cut boost_fast to 146.4 uA at the slow, low-passive crossing on
the schematic. A 32 x 32 um MIM capacitor (about 2 pF) from VBPC to VDD,
drawn over the bias block, now holds the line. On the schematic the change
gave 82.5 mV at ff, 85 C, 1.6 V (58.2 mV before) and kept boost_fast at
152.5 uA at the slow, low-passive crossing. On the extraction
``signoff sim scripts/crossings.toml headroom --corner
ff_hot_1v60,ss_hot,tt,ss_cold --samples 0`` gave 54.7 mV at that crossing,
and ``signoff sim scripts/crossings.toml step --corner
ss_cold,ss_cold_passive_low,tt --samples 0`` gave boost_fast 158.6 uA at
ss_cold and 153.7 uA at the slow, low-passive crossing. The drawn M7c still
sits about 28 mV lower than the schematic, so the margin at that crossing is
thin. The next ``make crossings`` met every row at the four crossings, with
headroom_fast at 54.7 mV and headroom_lp at 50.8 mV at ff, 85 C, 1.6 V.

In the sign-off run that followed, the offset sigma of the 30 samples at tt
was 2.66 mV in the fast range and 2.52 mV in the low-power range, against
2.10 and 1.96 mV before, inside the 4 mV limit. The narrow diode has a
threshold sigma of about 6.5 mV, but the low-power range does not use it,
and the added devices also change the fixed-seed draws of every device.
