.. ============================================================================
.. layout.rst -- AMIDRA layout and its checks
.. ============================================================================

AMIDRA layout
=============

The whole buffer is drawn by one Magic script, layout/amidra.tcl, from the
device generators of the PDK (``make layout``, which runs
``magic -dnull -noconsole -T sky130A layout/amidra.tcl``). Every device is a
generated cell, and the script places and wires them with plain boxes and
vias. The cells, their .mag files and GDS are written to build/layout and are
never committed. doc/amidra_layout.png shows the top cell, drawn by
scripts/layout_png.py through KLayout.

1. Cells
--------

The three cells below are drawn cells of the sign-off, each with its own DRC
and LVS. Areas are the sign-off's figures (``make test``, run
signoff/amidra_drawn.toml).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Contents
   * - amidra_bias
     - 57.5 x 30.0
     - 1725
     - reference mirror, range segments and switches, source and cascode
       lines, VBPC capacitor, RNG and EN inverters, power-down clamps
   * - amidra_core
     - 68.0 x 138.5
     - 9415
     - input chopper row, input section (quad and both FVFs), load section,
       output section with the switched cascodes and mirror switches, both
       plates of C_out, supply straps
   * - amidra
     - 80.7 x 166.9
     - 13465
     - both leaves, the channel of bias and range lines, the FVF joins,
       supplies and pins

The whole buffer takes 13465 um2 against a bound of 14,000 um2.

2. Floor plan and matching
--------------------------

amidra_core stacks four sections, each drawn as a subcell: the input
chopper row at the bottom, the input section above it, the load and the
output stage on top. The input, load and output sections have their VSS rail
at the bottom and their VDD rail at the top. The chopper row has its VDD rail
at the bottom and shares its VSS rail with the input section. The rails of
every section run the full width of the core and reach a VSS strap on the
left and a VDD strap on the right, both in met3. A and B leave the input
section on met2, jog outwards symmetrically and rise straight through the
load to the output stage. IN_A and IN_B leave the chopper row at its two ends
and rise on met3 in the gaps beside the input section to its gate tracks,
as mirror images of each other. CHA and CHB enter the core at the chopper
row and rise on met3 beside the VSS strap to the output section, bridging
on met4 over the bottom-plate tab of the second C_out plate.

The matched groups are drawn as follows.

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - M1, M2, M3a, M3b
     - one common-centroid array of two rows (M1 M3b M3a M2 over M2 M3a M3b
       M1), four 6 um fingers a device, dummy fingers at both ends of each
       cell, one tap ring around the array
   * - FVF a and FVF b
     - mirror images on either side of the quad, each with its 22 x 22 um
       compensation capacitor above it
   * - R_a and R_b
     - one row of poly columns, A and B segments interleaved with a common
       centroid, the fast segments in the middle, a shorted dummy column at
       each end and the range switches at the two ends of the row
   * - M6a, M6b
     - one interdigitated ten-finger device (A B B A) with dummies
   * - M7, M8
     - side by side in one eleven-finger device, dummies between and at the
       ends
   * - S_p (M7cA, M7cB, M8cA, M8cB)
     - two rows of 18 fingers of 8.5/0.3 on either side of M7 and M8, mirror
       images of each other, finger pairs ordered OUT D D OUT OUT D D OUT so
       that each row's two cascodes share a centroid, a dummy at each end;
       the GPA and GPB drivers at the two outer ends
   * - M9, M10 and M9c, M10c
     - interdigitated (N10 N9 N9 N10), M9c between the halves of M10c
   * - S_n
     - one self-symmetric row of twelve 10/0.15 fingers between M9/M10 and
       the cascodes, strips S10 N10 S9 N9, CHA gates below and CHB above
   * - S_in
     - one row of eight transmission-gate halves, the two gates that drive
       IN_A on the left and their mirror image, which drives IN_B, on the
       right, INP and INN running the full width on met2, the CHA_B and CHB_B
       inverters (L = 0.5) on the centre line
   * - bias mirror units
     - 80 units of W = 2, L = 2 in four rows, reference units spread through
       the array, dummies at the row ends
   * - bias source units
     - two stacks of 8 um pfet fingers in one n-well, dummies at both ends

The power-down devices of the core fill free space of the input and load
sections. Each FVF has its drain switch XS5 in an n-well of its own next to
M5, with MB one column further in, and its gate clamp XCG between the VBN
riser and M4. PD runs on met2 between the VBN and VBP lines across the input
section and drops to both FVFs as mirror images. PD_B enters the load on the
left and reaches XCLC, which stands left of the A line above the resistor
row and drops its drain onto the C track.

C_out is a 54 x 54 um plate over the output stage and a 26 x 26 um plate over
the load, whose section has no met3 or met4 of its own. The top plates are
joined on met4. The 40 x 25.6 um VBPC capacitor lies over the bias block,
centred on its height, with its bottom plate on VDD. Its met3 stays 1 um
below the block's VDD rail, because the top cell lays that rail on the
core's VDD rail.

In amidra_bias the mirror array fills the lower half, with an NMOS band and
an n-well band above it and a channel of met1 tracks between the two bands.
The IBIAS clamp sits at the left end of the NMOS band, beside the IBIAS bus.
The enable decode and the clamps of VBP, VBPC, VBN and VBNC sit right of the
cascode diodes, each NMOS below its PMOS. No device, well or diffusion comes
within 0.5 um of the left, right or bottom edge. The block's edge ports are
met2 stubs at the heights below, measured from its bottom edge, and the
script exports them to the top cell as bias_pin and the outline as
bias_size.

.. list-table::
   :header-rows: 1

   * - Edge
     - Port and height (um)
   * - left
     - IBIAS 6.45, EN 19.2, RNG 22.0
   * - right
     - VBP 18.8, VBN 20.0, VBPC 21.2, VBNC 22.4, FAST 23.6, FAST_B 24.8,
       PD 26.0, PD_B 27.2

3. Top cell
-----------

amidra_bias sits over the core, turned by 180 degrees, so that its VDD rail
lies on the core's top VDD rail and the two blocks share it. Its line ports
(VBP, VBN, VBPC, VBNC, FAST, FAST_B, PD and PD_B) then face left, where met2
stubs reach a channel of met3 tracks at a 0.8 um pitch that runs down the
left of the core to the core's own edge ports. One more track takes the bias
block's VSS rail, now along the top edge of the cell, down to the VSS rail of
the output section. Each FVF loop is closed in the top cell by a met3 track
from GD_A to G_A on the left of the core and from GD_B to G_B on the right.
INP, CHA and CHB are pinned on the left edge, and IBIAS, RNG and EN (facing
right after the turn), INN and OUT on the right edge, all on met2. VDD and VSS are pinned
on the shared rail and on the bias block's VSS rail. The top cell measures
80.7 x 166.9 um (13465 um2), against a bound of 14,000 um2 in the drawn
cells' sign-off, and ``make layout`` writes its LEF abstract to
build/layout/amidra.lef with ``lef write -hide``, so that everything but the
pins is obstruction.

4. Checks
---------

signoff/amidra_drawn.toml (kind analog) runs DRC in Magic and KLayout, LVS
in netgen and the extraction of every cell, and holds the top cell alone to
the fast-range gain (gain_fast_drawn). ``make lvs`` and ``make pex`` run
``signoff extract`` on the three cells and leave their extracted netlists in
build/extracted. signoff/amidra.toml simulates every row on the extraction of
the top cell, and the fvf testbench on the extractions of the two leaves,
with the top cell's routing capacitance added in the testbench. The planted
layout fault tests/faults/crossed_fvf_joins.patch crosses the FVF joins of
the top cell and must fail the LVS of amidra. The planted fault
tests/faults/missing_m5_drain_switch.patch leaves out the drain switch of
FVF a in the schematic and the layout alike, so the LVS of amidra_core still
matches and row iq_off must fail.
