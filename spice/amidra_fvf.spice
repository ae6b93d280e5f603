* ============================================================================
* amidra_fvf.spice -- flipped voltage follower with level shifter
* ============================================================================

.subckt amidra_fvf VDD VSS IN X GD G VBP VBN

* ----------------------------------------------------------------------------
* Follower and current source
* ----------------------------------------------------------------------------

* 20 um2 lvt, matched to M1 and M2 for the offset budget
XM3  Y   IN  X   VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1    ad=5.8  as=5.8  pd=40.6 ps=40.6
* one bias unit, Ib against the two in series of the master
XMB  Y   VBP VDD VDD sky130_fd_pr__pfet_01v8     w=8  l=1    ad=2.32 as=2.32 pd=16.6 ps=16.6

* ----------------------------------------------------------------------------
* Shunt device and level shifter
* ----------------------------------------------------------------------------

* wide and short, so it sits near weak inversion at 2 Ib and adds little gate load
XM4  X   G   VSS VSS sky130_fd_pr__nfet_01v8     w=30 l=0.15 ad=8.7  as=8.7  pd=60.6 ps=60.6
* lvt follower keeps Y below the source's headroom at ss and -40 C
XM5  VDD Y   GD  VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=1    ad=1.16 as=1.16 pd=8.6  ps=8.6
* copy of the VBN diode, I_ls = Ib / 2
XMLS GD  VBN VSS VSS sky130_fd_pr__nfet_01v8     w=2  l=2    ad=0.58 as=0.58 pd=4.6  ps=4.6

* ----------------------------------------------------------------------------
* Loop compensation
* ----------------------------------------------------------------------------

* makes Y the dominant pole of the FVF loop
XCC  Y   VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CWY  Y   VSS 5f
CWGD GD  VSS 5f

.ends amidra_fvf
