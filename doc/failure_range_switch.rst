.. ============================================================================
.. failure_range_switch.rst -- range switch too weak at ss_hot
.. ============================================================================

Range switch too weak at ss_hot
===============================

1. Symptom
----------

The rload testbench measures the resistance from A to C with C held at the
buffer's own level and 50 mV either side of it. With the first switch (a
transmission gate of nfet_01v8_lvt W = 10 um and pfet_01v8 W = 2 um, both
L = 0.15 um) the switch took 4.6 % of the fast segment at tt, 10 % at ff_hot
and 14 % at ss_hot at C's own level, against at most 5 %. After widening the
NMOS to 40 um, ss_hot still gave 6.2 % at 50 mV above C's level. These came
from `signoff sim signoff/amidra.toml rload` on the schematic.

2. Cause
--------

Node C sits about V_SG6 below VDD, so the NMOS has only 0.7 to 0.8 V of gate
drive at 1.6 V and 85 C, where its threshold is raised by the body effect.
The PMOS of the gate has its body at VDD and was too small to take over.

3. Fix
------

The NMOS is 40 um and the PMOS 30 um wide. The worst share is now 3.8 % at
ss_hot. The rows switch_share, rac_fast and rac_lp cover the case at every
corner.
