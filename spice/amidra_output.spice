* ============================================================================
* amidra_output.spice -- cascoded class AB output mirrors
* ============================================================================

.subckt amidra_output VDD VSS A B OUT VBNC GPA GPB CHA CHB

* ----------------------------------------------------------------------------
* Source side
* ----------------------------------------------------------------------------

* Close to twice M6, because at a V_SD of 0.3 V the short channel gives about
* half the current of the diode-connected M6, so the quiescent current is near Ib
XM7  P7  A    VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.18 ad=6.38  as=6.38  pd=44.58  ps=44.58

* M8 matches M7
XM8  P8  B    VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.18 ad=6.38  as=6.38  pd=44.58  ps=44.58

* ----------------------------------------------------------------------------
* Switched cascodes S_p
* ----------------------------------------------------------------------------

* Each is sized for the peak, not the rest point. At 240 uA its V_SG must
* leave M7 about 0.1 V, so it runs in weak inversion at Ib (68/0.3 keeps the
* rise above 160 uA into the load at ss_cold). Phase A (GPA at VBPC) takes P7
* to OUT and P8 to D, phase B (GPB at VBPC) P8 to OUT and P7 to D, so nothing
* sits in series with the boosted current.
XM7CA OUT GPA P7  VDD sky130_fd_pr__pfet_01v8 w=68 l=0.3  ad=19.72 as=19.72 pd=136.58 ps=136.58
XM8CA D   GPA P8  VDD sky130_fd_pr__pfet_01v8 w=68 l=0.3  ad=19.72 as=19.72 pd=136.58 ps=136.58
XM7CB D   GPB P7  VDD sky130_fd_pr__pfet_01v8 w=68 l=0.3  ad=19.72 as=19.72 pd=136.58 ps=136.58
XM8CB OUT GPB P8  VDD sky130_fd_pr__pfet_01v8 w=68 l=0.3  ad=19.72 as=19.72 pd=136.58 ps=136.58

* ----------------------------------------------------------------------------
* Sink side
* ----------------------------------------------------------------------------

* Low-voltage cascode mirror, 1:1. L = 1 in the mirror for matching, with the
* width for 200 uA at a V_DS near 0.1 V. The short, wide cascodes keep their
* V_GS low at the peak, so N10 does not collapse on the falling edge.
XM9   N9  D    VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
XM9C  D   VBNC S9  VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM10  N10 D    VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
XM10C OUT VBNC S10 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58

* ----------------------------------------------------------------------------
* Mirror chopper S_n
* ----------------------------------------------------------------------------

* Phase A takes N9 to M9c and N10 to M10c, phase B the reverse, so M10 is
* the diode in phase B. Series switches serve here, because N9 and N10 sit
* near VSS with nearly the whole supply as gate drive. 30 um keeps each
* near 25 Ohm at the 450 uA peak.
XSNA9  N9  CHA S9  VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XSNA10 N10 CHA S10 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XSNB9  N10 CHB S9  VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XSNB10 N9  CHB S10 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

.ends amidra_output
