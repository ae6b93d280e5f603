.. ============================================================================
.. failure_boost_cascodes.rst -- output cascodes ended the class AB boost
.. ============================================================================

Output cascodes ended the class AB boost
========================================

1. Symptom
----------

In the fast-range step at tt the load current stopped near 65 uA on both
edges (ipk_rise_ua 65.7 and ipk_fall_ua 64.1, with ss_cold at 51.4), although
M1 reached about 107 uA and node A fell to 0.33 V. These came from
``signoff sim signoff/amidra.toml step`` at the four corners on the schematic
of the first cut.

2. Cause
--------

M7c (pfet_01v8, 12/0.5) has a fixed gate at VBPC, so its source P7 rises with
its V_SG as the current grows. At about 95 uA P7 was within 22 mV of VDD, M7
was deep in triode and no more current could flow, whatever the drive on A.
M10c ended the falling edge near 88 uA in the same way, and M9 and M10
(8/1) needed almost all of N10's headroom at that current.

3. Fix
------

The cascodes were widened rather than biased lower. Scratch copies of the
step, loop, idle and headroom testbenches were run at the four corners for
each of fifteen size sets, and the chosen set is listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - First cut
     - Now
     - Reason
   * - M7c, M8c
     - 12/0.5
     - 68/0.3
     - weak inversion at Ib, 0.1 V left to M7 at 240 uA
   * - M9c, M10c
     - 8/0.5
     - 48/0.25
     - low V_GS at the falling peak
   * - M9, M10
     - 8/1
     - 16/1
     - 200 uA at a V_DS near 0.1 V
   * - M7, M8
     - 24/0.18
     - 22/0.18
     - V_SD7 at rest rose to about 0.3 V, so less width gives the same Ib
   * - C_out
     - 4.2 pF (46 x 46)
     - 5.8 pF (54 x 54)
     - pm_open

A smaller C_out was tried first, as it would leave more of the boost to the
load, but the wider cascodes add capacitance at A, B, P7, P8 and D. With
4.2 pF the open-switch margin fell to 43.3 deg in the low-power range at
ff_hot, and 2 pF gave 27 deg. 5.8 pF holds 49.6 deg there. L = 0.25 in M7c
left only 55 mV of headroom margin to M7c at ss_hot with OUT at 1.05 V, so
L = 0.3 with more width was taken.

With the new sizes the worse edge delivers 166 to 219 uA into the load over
the corners (row boost_fast), settle_fast is 39 to 73 ns, and pm_open is at
least 49.6 deg, from ``make test`` on the schematic. The wider boost also
pulls the FVF drain node Y up further on the falling edge, which is covered
in "FVF source out of headroom during the step". These figures are from the
schematic with estimated wire loads. The extracted layout needed a second
plate of C_out and a matched FVF source, after which boost_fast is 156.7 to
202.9 uA (see "Own rows missed on the first extraction").
