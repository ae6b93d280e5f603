* ============================================================================
* amidra_core.spice -- cross-coupled FVF pair, LCMFB load, output
* ============================================================================

.include amidra_fvf.spice
.include amidra_load.spice
.include amidra_output.spice
.include amidra_chop_in.spice
.include amidra_chop_drive.spice

.subckt amidra_core VDD VSS INP INN OUT VBP VBN VBPC VBNC FAST FAST_B
+ GD_A G_A GD_B G_B PD PD_B CHA CHB

* ----------------------------------------------------------------------------
* Choppers
* ----------------------------------------------------------------------------

XCI VDD VSS INP INN IN_A IN_B CHA CHA_B CHB CHB_B amidra_chop_in
XCD VDD VSS CHA CHB VBPC CHA_B CHB_B GPA GPB amidra_chop_drive

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------

XFA VDD VSS IN_A X_A GD_A G_A VBP VBN PD amidra_fvf
XFB VDD VSS IN_B X_B GD_B G_B VBP VBN PD amidra_fvf

* ----------------------------------------------------------------------------
* Cross-coupled input pair
* ----------------------------------------------------------------------------

* 24 um2 each, matched to M3a and M3b for the offset budget. M1 sees the
* whole of IN_A - IN_B because its source follows IN_B.
XM1 A IN_A X_B VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2 B IN_B X_A VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ----------------------------------------------------------------------------
* Load and output
* ----------------------------------------------------------------------------

XLD VDD VSS A B C FAST FAST_B amidra_load
XOS VDD VSS A B OUT VBNC GPA GPB CHA CHB amidra_output

* holds M6a and M6b off in power-down
XCLC C   PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* C_out, about 7.2 pF in two plates, holds 45 deg with the sampling switch
* open on the extracted layout: one over the output stage, one over the load
XCO  OUT VSS sky130_fd_pr__cap_mim_m3_1 w=54 l=54
XCO2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26

.ends amidra_core
