.. ============================================================================
.. failure_sampling_switch.rst -- plain sampling switch too resistive
.. ============================================================================

Plain sampling switch too resistive
===================================

1. Symptom
----------

The testbench's SAR sampling switch must hold at most 500 Ohm over 0.75 to
1.05 V at every corner and crossing. A transmission gate of nfet_01v8_lvt and
pfet_01v8_lvt with gates at VSS and VDD measured 624 Ohm at ss, 1.45 V and
0 C even with 50 um per device. This came from the ron testbench through
`signoff sim`, on the schematic.

2. Cause
--------

Around 0.9 V both halves of the gate sit near their thresholds at low supply,
so the resistance depends on the width alone and swings by 2.5 times over the
input range.

3. Fix
------

The NMOS gate is bootstrapped to V(IN) + VDD while sampling, as a SAR's
sampling switch is, through a 2 kOhm resistor so that the gate sees real
edges. Devices of 6 um then give at most 197 Ohm (`make ron`, ss at 1.45 V
and 70 C). The bench include says that the gate is bootstrapped.

That level is behavioural and serves the benches that close the switch from
t = 0 or run AC. The function testbench, which has hold and sample phases,
drives the gate from a transistor bootstrap with a 2 pF capacitor
(bench/sar_bootstrap.spice). Its gate stayed at least 1.72 V above the input
while sampling at tt (1.8 V) and 1.56 V at ss_cold (1.6 V), from boot_min_v
of `signoff sim signoff/amidra.toml function` at those corners, on the
schematic.
