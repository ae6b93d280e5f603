* ============================================================================
* amidra_bias.spice -- bias currents, cascode lines and range decode
* ============================================================================

.subckt amidra_bias VDD VSS IBIAS RNG VBP VBN VBPC VBNC FAST FAST_B

* ----------------------------------------------------------------------------
* Range decode
* ----------------------------------------------------------------------------

Xinv_b_p FAST_B RNG    VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum inverter
Xinv_b_n FAST_B RNG    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
Xinv_p   FAST   FAST_B VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ minimum inverter
Xinv_n   FAST   FAST_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------

* Every range segment hangs its switch on the drain, so the switches add no
* source degeneration and never sit in the core's signal path.
Xref       IBIAS      IBIAS VSS        VSS sky130_fd_pr__nfet_01v8 w=4    l=2   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit width, 1 uA
Xmaster_lo VBP        IBIAS VSS        VSS sky130_fd_pr__nfet_01v8 w=3    l=2   ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 0.75 uA
Xmaster_hi master_seg IBIAS VSS        VSS sky130_fd_pr__nfet_01v8 w=21   l=2   ad=6.09  as=6.09  pd=42.58 ps=42.58  $ adds 5.25 uA, 6 uA in all
Xmaster_sw VBP        FAST  master_seg VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drain side, outside the mirror ratio
Xcasp_lo   VBPC       IBIAS VSS        VSS sky130_fd_pr__nfet_01v8 w=1.5  l=2   ad=0.435 as=0.435 pd=3.58  ps=3.58   $ 0.375 uA
Xcasp_hi   casp_seg   IBIAS VSS        VSS sky130_fd_pr__nfet_01v8 w=10.5 l=2   ad=3.045 as=3.045 pd=21.58 ps=21.58  $ adds 2.625 uA, 3 uA in all
Xcasp_sw   VBPC       FAST  casp_seg   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drain side, outside the mirror ratio

* ----------------------------------------------------------------------------
* Source and sink lines
* ----------------------------------------------------------------------------

Xmaster_p VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of the core W=8 source
Xsink_src VBN  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Ib/2
Xcasn_src VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Ib/4
Xsink_d   VBN  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same size and current as a core sink

* ----------------------------------------------------------------------------
* Cascode lines
* ----------------------------------------------------------------------------

* PMOS cascode gate, VBPC
Xcasp_d_lo VBPC       VBPC VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=8   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ V_SG about 0.2 V above M7c at Ib/4
Xcasp_d_hi casp_d_seg VBPC VDD  VDD sky130_fd_pr__pfet_01v8 w=6 l=8   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ widens the diode to keep 0.2 V at 12 uA
Xcasp_d_sw casp_d_seg FAST VBPC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ drain side

* NMOS cascode gate, VBNC
Xcasn_d_lo VBNC       VBNC VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ V_GS about 0.2 V above M9c at Ib/4
Xcasn_d_hi casn_d_seg VBNC VSS        VSS sky130_fd_pr__nfet_01v8 w=1.1  l=8   ad=0.319  as=0.319  pd=2.78 ps=2.78  $ widens the diode to keep 0.2 V at 12 uA
Xcasn_d_sw VBNC       FAST casn_d_seg VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ drain side

.ends amidra_bias
