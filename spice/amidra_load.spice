* ============================================================================
* amidra_load.spice -- LCMFB load with range-switched resistors
* ============================================================================

.subckt amidra_load VDD VSS A B C FAST FAST_B

* ----------------------------------------------------------------------------
* Load pair
* ----------------------------------------------------------------------------

* short channel for V_SG6 headroom at ss and -40 C
XM6A A   C   VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.6 ps=24.6
XM6B B   C   VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.6 ps=24.6

* ----------------------------------------------------------------------------
* Resistors, A side
* ----------------------------------------------------------------------------

* fast segment, 13 kOhm, k = gm7 R near 2
XRFA A   MA  VSS sky130_fd_pr__res_high_po w=0.69 l=27
* low-power segment, 80 kOhm, shorted in the fast range
XRLA MA  C   VSS sky130_fd_pr__res_high_po w=0.69 l=170
* NMOS carries the current, 5 % of the fast segment at ss_hot
XSNA MA  FAST   C   VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
* PMOS takes over where C sits high, at ff_hot
XSPA MA  FAST_B C   VDD sky130_fd_pr__pfet_01v8     w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6

* ----------------------------------------------------------------------------
* Resistors, B side
* ----------------------------------------------------------------------------

XRFB B   MB  VSS sky130_fd_pr__res_high_po w=0.69 l=27
XRLB MB  C   VSS sky130_fd_pr__res_high_po w=0.69 l=170
XSNB MB  FAST   C   VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSPB MB  FAST_B C   VDD sky130_fd_pr__pfet_01v8     w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6

.ends amidra_load
