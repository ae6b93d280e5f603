.. ============================================================================
.. failure_off_state.rst -- no off state with IBIAS open
.. ============================================================================

No off state with IBIAS open
============================

1. Symptom
----------

The drawn buffer without an enable pin was run through the off testbench
(bench/off.spice) on its extraction with IBIAS open, in a scratch copy of the
last layout before the power-down work, by `signoff sim` at tt and ff_hot.
It did not turn off. The next table gives the VDD pin current and the summed
drain currents of the extracted fingers of M6b, M2 and M4a, found by their
nets.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - VDD pin
     - M6b
     - M2
     - M4a
   * - tt, low-power
     - 10.3 uA
     - 6.7 uA
     - 10.2 uA
     - 10.2 uA
   * - tt, fast
     - 43.8 uA
     - 25.8 uA
     - 43.7 uA
     - 43.7 uA
   * - ff_hot, low-power
     - 33.5 uA
     - 24.4 uA
     - 30.0 uA
     - 30.0 uA
   * - ff_hot, fast
     - 115.7 uA
     - 76.7 uA
     - 113.7 uA
     - 113.7 uA

2. Cause
--------

With no reference every bias line floats. Node C drifts low enough to turn
M6a and M6b on, and the level shifter's sink is off, so the gate of M4 floats
up from Y. M6b, M2 and M4a then form a path from VDD to VSS that holds its
own current, with OUT near a rail.

3. Fix
------

An enable pin EN was added. In power-down the IBIAS node and every NMOS bias
line are held at VSS, the PMOS bias lines and node C at VDD, the gates of
both M4 at VSS, and a series pfet_01v8 opens the drain of each M5, so that M5
cannot drive its clamped source from VDD. The rows iq_off and iq_off_tt hold
the supply current with EN low, with IBIAS delivering and open, and the off
testbench prints the current of each clamp and of M6b, M2 and M4a. EN high
with IBIAS open is still not a supported state, and the datasheet gives its
current.

The first schematic of the clamps used minimum-length decode inverters and a
4/0.15 drain switch. It drew 0.38 uA with EN low at ff_hot, mostly the off
leakage of those devices. With L = 0.5 in both it drew 0.053 uA (schematic,
`signoff sim signoff/amidra.toml off --corner ff_hot --schematic`).
