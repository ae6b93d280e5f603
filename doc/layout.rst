.. ============================================================================
.. layout.rst -- AMIDRA layout plan and its checks
.. ============================================================================

AMIDRA layout plan
==================

The layout is not drawn yet. This page holds the rules that it must follow,
so that the layout work starts from them.

1. Cells
--------

layout/amidra.tcl draws every cell in Magic from the PDK's device generators,
run by ``magic -dnull -noconsole -T sky130A layout/amidra.tcl``. The cells
are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - amidra_bias
     - reference mirror, range segments and switches, cascode lines, RNG
       inverters
   * - amidra_core
     - M1, M2, both FVFs, the LCMFB load, the output stage, C_out
   * - amidra
     - the two leaves, the FVF joins, bias and range lines, supplies and pins

M1, M2, M3a and M3b form one common-centroid array with dummies. R_a and R_b
are interleaved in common centroid with their segment switches at the ends.
C_out and the FVF compensation capacitors sit over the core on met3 and capm.
A, B and the path from OUT to INN are kept short and symmetric.

2. Checks
---------

Every cell above, the top cell amidra included, is a drawn cell of
signoff/amidra_drawn.toml (kind analog) with zero DRC errors and a netgen LVS
match of its own. The top cell must not be left to the hand-written
spice/amidra.spice, because a crossed join (GD_A to G_B) or a missing bias or
range line in its routing would leave both leaves clean and every row
passing. The rows that need an extracted layout (settling and phase margin)
run on the extracted netlist of the top cell. The top cell's estimated wire
loads in spice/amidra.spice are then replaced by its extraction.
