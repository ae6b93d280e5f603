.. ============================================================================
.. failure_fault_void_run.rst -- drain switch fault voided its own runs
.. ============================================================================

Drain switch fault voided its own runs
======================================

1. Symptom
----------

The first version of the fault missing_m5_drain_switch removed the drain
switch of FVF a from the netlist and the layout. Run through the off
testbench at tt on its extraction (`signoff sim signoff/amidra.toml off
--corner tt --at rng=1`, in a patched scratch copy), every row of the
testbench came out "not measured" instead of missed, because the post
bench/measure/devices.tcl exited with "no sky130_fd_pr__pfet_01v8 in amidra
has gate pd and channel xcore_xfa_d5, vdd". A fault that only voids a run is
no catch.

2. Cause
--------

The device table of the off testbench names that switch, and the post
rightly fails when a listed device is missing. A failed post voids the whole
run, so iq_off was never judged.

3. Fix
------

The patch also drops the switch's row from bench/off_devices.txt, as a
designer who left the switch out would not list it. The same run then gave
iq_off = 63.2 uA against at most 1 uA, and the G_A clamp printed 63.2 uA,
which is the current of P1. The sign-off's faults check catches the fault
on iq_off.
