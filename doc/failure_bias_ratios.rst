.. ============================================================================
.. failure_bias_ratios.rst -- width-ratio mirrors missed their currents
.. ============================================================================

Width-ratio mirrors missed their currents
=========================================

1. Symptom
----------

The first bias block set its ratios by device width (a W = 4 um master diode
for W = 8 um core sources, NMOS segments of 3 and 21 um against a 4 um
reference). The master carried 6.7 uA instead of 6 uA in the fast range, and
Ib came out 24 % low at ss_cold. This came from `signoff sim` of the bias
testbench (bench/bias.spice) on the schematic in a scratch configuration that
holds amidra_bias alone.

2. Cause
--------

In the PDK the current per micron of width changes by up to 25 % (nfet_01v8,
L = 2 um) and 26 % (pfet_01v8, L = 1 um) between the widths used, so width
ratios do not give current ratios.

3. Fix
------

Every ratio is built from identical units. The NMOS segments are copies of one
W = 2 um, L = 2 um device, and the PMOS master is two core source devices in
series (four for the VBNC branch). Ib then stays within -1 to +12 % of 12 uA
and -6 to +4 % of 1.5 uA over the corners and crossings, and the rows
iq_fast, iq_lp and the headroom rows cover the result.
