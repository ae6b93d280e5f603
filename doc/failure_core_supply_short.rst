.. ============================================================================
.. failure_core_supply_short.rst -- VDD and VSS shorted in the core's pins
.. ============================================================================

VDD and VSS shorted in the core's pins
======================================

1. Symptom
----------

The first drawing of amidra_core with the chopper row under the input
section failed LVS (`signoff extract signoff/amidra_drawn.toml amidra_core
amidra`) with "the ports VDD and VSS are shorted", and Magic's own
extraction of the core warned that the ports VDD and VSS are electrically
shorted. Each section extracted on its own without the warning, and the
hierarchical merges of the core joined no VDD net to a VSS net.

2. Cause
--------

The core's VSS pin was drawn at a fixed height of 0.5 um, on the bottom rail
of the core. That rail was VSS while the input section sat at the bottom. The
chopper row put its VDD rail there, so the VSS label landed on VDD and Magic
gave both names to one net.

3. Fix
------

The VSS pin follows the input section's bottom rail, which the chopper row
shares, at the input section's height plus 0.5 um. LVS of amidra_core and
amidra then matched, and the drawn cells' sign-off passed with zero DRC
errors.
