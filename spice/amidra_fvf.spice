* ============================================================================
* amidra_fvf.spice -- flipped voltage follower with level shifter
* ============================================================================

.subckt amidra_fvf VDD VSS IN X GD G VBP VBN PD

* ----------------------------------------------------------------------------
* Follower and current source
* ----------------------------------------------------------------------------

* 24 um2 lvt, matched to M1 and M2. The width keeps X, and so M4's V_DS,
* 50 mV over saturation at INP = 0.75 V, ss and -40 C.
XM3  Y   IN  X   VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1    ad=6.96 as=6.96 pd=48.58 ps=48.58
* one bias unit, Ib against the two in series of the master. It is drawn as
* one 8 um finger as the master is, because 4 um fingers gave 25 % more.
XMB  Y   VBP VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=1    ad=2.32 as=2.32 pd=16.6 ps=16.6

* ----------------------------------------------------------------------------
* Shunt device and level shifter
* ----------------------------------------------------------------------------

* wide and short, so it sits near weak inversion at 2 Ib and adds little gate load
XM4  X   G   VSS VSS sky130_fd_pr__nfet_01v8     w=30 l=0.15 ad=8.7  as=8.7  pd=60.6 ps=60.6
* lvt follower keeps Y below the source's headroom at ss and -40 C. It is wide
* because it must lift G quickly while M4 sinks the boosted current, and a
* narrow one pushed Y to within 0.1 V of VDD then.
XM5  D5  Y   GD  VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=1    ad=10.44 as=10.44 pd=72.58 ps=72.58
* copy of the VBN diode, I_ls = Ib / 2
XMLS GD  VBN VSS VSS sky130_fd_pr__nfet_01v8     w=2  l=2    ad=0.58 as=0.58 pd=4.6  ps=4.6

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* The drain switch opens M5 in power-down. With G held low, M5 would drive
* its clamped source from VDD, because Y still follows X through M3.
XS5  D5  PD  VDD VDD sky130_fd_pr__pfet_01v8     w=6  l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58 $ L=0.5 cuts its off leakage at ff, 85 C
XCG  G   PD  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds M4 off, minimum size on G
* ----------------------------------------------------------------------------
* Loop compensation
* ----------------------------------------------------------------------------

* makes Y the dominant pole of the FVF loop
XCC  Y   VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends amidra_fvf
