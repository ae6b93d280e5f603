* ============================================================================
* amidra_chop_drive.spice -- chopper phase complements and cascode gates
* ============================================================================

.subckt amidra_chop_drive VDD VSS CHA CHB VBPC CHA_B CHB_B GPA GPB

* ----------------------------------------------------------------------------
* Phase complements
* ----------------------------------------------------------------------------

* Each drives four S_in PMOS gates, about 40 fF, in under 1 ns. L = 0.5 for
* the off leakage with EN low: at 0.15 the two added about 95 nA at ff, 85 C.
XIAP CHA_B CHA   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XIAN CHA_B CHA   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBP CHB_B CHB   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XIBN CHB_B CHB   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Cascode gates of S_p, VBPC when closed and VDD when open
* ----------------------------------------------------------------------------

* An NMOS alone passes VBPC, which sits 0.6 to 1.0 V below VDD. A PMOS in
* parallel would join VDD to VBPC for the inverter's delay at every swap.
XGAN GPA   CHA   VBPC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGAP GPA   CHA   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGBN GPB   CHB   VBPC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGBP GPB   CHB   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends amidra_chop_drive
