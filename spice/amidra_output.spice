* ============================================================================
* amidra_output.spice -- cascoded class AB output mirrors
* ============================================================================

.subckt amidra_output VDD VSS A B OUT VBPC VBNC

* ----------------------------------------------------------------------------
* Source side
* ----------------------------------------------------------------------------

* Close to twice M6, because at a V_SD of 0.3 V the short channel gives about
* half the current of the diode-connected M6, so the quiescent current is near Ib
XM7  P7  A    VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.18 ad=6.38  as=6.38  pd=44.58  ps=44.58

* Sized for the peak, not the rest point. At 240 uA its V_SG must leave M7 about
* 0.1 V, so it runs in weak inversion at Ib (68/0.3 keeps the rise above 160 uA
* into the load at ss_cold).
XM7C OUT VBPC P7  VDD sky130_fd_pr__pfet_01v8 w=68 l=0.3  ad=19.72 as=19.72 pd=136.58 ps=136.58

* ----------------------------------------------------------------------------
* Sink side
* ----------------------------------------------------------------------------

* M8 and M8c match M7 and M7c
XM8  P8  B    VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.18 ad=6.38  as=6.38  pd=44.58  ps=44.58
XM8C D   VBPC P8  VDD sky130_fd_pr__pfet_01v8 w=68 l=0.3  ad=19.72 as=19.72 pd=136.58 ps=136.58

* Low-voltage cascode mirror, 1:1. L = 1 in the mirror for matching, with the
* width for 200 uA at a V_DS near 0.1 V. The short, wide cascodes keep their
* V_GS low at the peak, so N10 does not collapse on the falling edge.
XM9   N9  D    VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
XM9C  D   VBNC N9  VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM10  N10 D    VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
XM10C OUT VBNC N10 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58

.ends amidra_output
