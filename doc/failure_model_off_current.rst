.. ============================================================================
.. failure_model_off_current.rst -- model supply current with EN low
.. ============================================================================

Model supply current with EN low
================================

1. Symptom
----------

With EN added to the model, the model testbench at tt on the schematic
(`signoff sim signoff/amidra.toml model --corner tt --schematic`) printed an
off-state supply current of 0.116 uA for the model against 0.00047 uA for
the transistors it was fitted to.

2. Cause
--------

The split of the output current into its source and sink halves is rounded
over 0.1 uA, so at zero output current each half still carries 50 nA. With
the buffer on that is far below the quiescent current. With EN low those
halves, and their supply overheads, were the whole supply current.

3. Fix
------

Both halves are scaled by the enable state as the bias is. The same run then
gave 0.00047 uA for both.
