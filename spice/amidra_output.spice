* ============================================================================
* amidra_output.spice -- cascoded class AB output mirrors
* ============================================================================

.subckt amidra_output VDD VSS A B OUT VBPC VBNC

* ----------------------------------------------------------------------------
* Source side
* ----------------------------------------------------------------------------

* twice M6, because at V_SD near 0.2 V the short channel gives half the
* current of the diode-connected M6, so the quiescent current is near Ib
XM7  P7  A    VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.6 ps=48.6
* cascode restores the gain lost to the short M7
XM7C OUT VBPC P7  VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5  ad=3.48 as=3.48 pd=24.6 ps=24.6

* ----------------------------------------------------------------------------
* Sink side
* ----------------------------------------------------------------------------

* M8 and M8c match M7 and M7c
XM8  P8  B    VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.6 ps=48.6
XM8C D   VBPC P8  VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5  ad=3.48 as=3.48 pd=24.6 ps=24.6

* low-voltage cascode mirror, 1:1, L = 1 for matching and L = 0.5 in the
* cascodes to keep their V_GS low at OUT = 0.75 V
XM9  N9  D    VSS VSS sky130_fd_pr__nfet_01v8 w=8  l=1    ad=2.32 as=2.32 pd=16.6 ps=16.6
XM9C D   VBNC N9  VSS sky130_fd_pr__nfet_01v8 w=8  l=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6
XM10 N10 D    VSS VSS sky130_fd_pr__nfet_01v8 w=8  l=1    ad=2.32 as=2.32 pd=16.6 ps=16.6
XM10C OUT VBNC N10 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CWP7  P7  VSS 3f
CWP8  P8  VSS 3f
CWD   D   VSS 8f
CWN9  N9  VSS 3f
CWN10 N10 VSS 3f

.ends amidra_output
