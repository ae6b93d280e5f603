.. ============================================================================
.. stretch_ce_attempts.rst -- current efficiency attempts on the fast step
.. ============================================================================

Current efficiency of the fast step
===================================

The stretch row ce_fast asks for a peak load current of at least 0.8 of the
VDD pin current at that instant, at tt. After the cascode repair the buffer
gave 0.43 on the schematic, and the drawn buffer gave 0.386 on its
extraction, both the worse edge from ``make test``. The VBPC hold capacitor
added later for the M7c headroom took the extracted figure to 0.380, and
the power-down work left it at 0.381 and the choppers at 0.371. The three
attempts below did not reach 0.8 without breaking a row that is met, so the
row stays on the pending list with its best figure.

1. Where the supply current goes
--------------------------------

A scratch copy of the netlists with a 0 V source in series with the VDD
connection of each branch was run through the step testbench at tt in the
fast range (``signoff sim``, schematic). The table gives the branch currents
at the peak of the rising edge, where the VDD pin delivered 526 uA.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
   * - M7 into the load
     - 241 uA
   * - M7 into C_out
     - 148 uA
   * - M6a and M6b, the input pair's current
     - 83 uA
   * - FVF sources
     - 26 uA
   * - level shifters M5
     - 12 uA
   * - bias and the idle M8 branch
     - 16 uA

On the falling edge M8 carries 366 uA into the NMOS mirror for 219 uA of
load current, so the same C_out share and input-pair current appear there.
C_out takes about 28 % of the supply and the input stage 16 %, so 0.8 cannot
be reached while C_out holds the open-switch margin.

2. Attempts
-----------

Each attempt changed a scratch copy only and ran the step, loop (switch
open), idle and headroom testbenches at the four corners on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ce, worse edge
     - What broke
   * - 1
     - C_out 0.5 pF (16 x 16 um)
     - 0.65 to 0.68
     - pm_open -4.5 to 4.9 deg, unstable with the switch open
   * - 2
     - C_out 2.0 pF (32 x 32 um)
     - 0.56 to 0.60
     - pm_open 27.3 deg
   * - 3
     - M7, M8 and their cascodes twice as wide (output current gain of 2 at
       rest), C_out 5.8 pF
     - 0.45 to 0.53
     - iq_fast 138.5 uA at tt, pm_open 33.3 deg

The best figure that keeps every other row met is the design's own 0.43.
A higher efficiency needs the open-switch stability to come from somewhere
other than a capacitor on OUT, for example a switched compensation that is
removed only while the SAR samples, which the SAR interface does not provide.
