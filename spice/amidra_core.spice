* ============================================================================
* amidra_core.spice -- cross-coupled FVF pair, LCMFB load, output
* ============================================================================

.include amidra_fvf.spice
.include amidra_load.spice
.include amidra_output.spice

.subckt amidra_core VDD VSS INP INN OUT VBP VBN VBPC VBNC FAST FAST_B
+ GD_A G_A GD_B G_B

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------

XFA VDD VSS INP X_A GD_A G_A VBP VBN amidra_fvf
XFB VDD VSS INN X_B GD_B G_B VBP VBN amidra_fvf

* ----------------------------------------------------------------------------
* Cross-coupled input pair
* ----------------------------------------------------------------------------

* 20 um2 each, matched to M3a and M3b for the offset budget. M1 sees the
* whole of INP - INN because its source follows INN.
XM1 A INP X_B VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XM2 B INN X_A VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* ----------------------------------------------------------------------------
* Load and output
* ----------------------------------------------------------------------------

XLD VDD VSS A B C FAST FAST_B amidra_load
XOS VDD VSS A B OUT VBPC VBNC amidra_output

* 4.2 pF holds the loop stable with the sampling switch open
XCO OUT VSS sky130_fd_pr__cap_mim_m3_1 w=46 l=46

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* A, B and C run from the load to the pair and the output stage
CWA   A   VSS 10f
CWB   B   VSS 10f
CWC   C   VSS 10f
CWXA  X_A VSS 8f
CWXB  X_B VSS 8f
* OUT also runs back to INN and to the pin
CWOUT OUT VSS 30f
CWINP INP VSS 10f
CWINN INN VSS 10f

.ends amidra_core
