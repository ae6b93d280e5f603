* ============================================================================
* amidra_chop_in.spice -- input chopper S_in
* ============================================================================

.subckt amidra_chop_in VDD VSS INP INN IN_A IN_B CHA CHA_B CHB CHB_B

* Each gate is a transmission gate of lvt devices, because neither a
* nfet_01v8_lvt nor a pfet_01v8 alone conducts at 0.95 to 1.05 V at ss,
* -40 C, 1.6 V. 12 um a half keeps R_on near 1.9 kOhm at 0.85 V there,
* where both halves are weakest.

* ----------------------------------------------------------------------------
* Phase A, IN_A = INP and IN_B = INN
* ----------------------------------------------------------------------------

XSAPN INP  CHA   IN_A VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSAPP INP  CHA_B IN_A VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSANN INN  CHA   IN_B VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSANP INN  CHA_B IN_B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ----------------------------------------------------------------------------
* Phase B, IN_A = INN and IN_B = INP
* ----------------------------------------------------------------------------

XSBPN INP  CHB   IN_B VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSBPP INP  CHB_B IN_B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSBNN INN  CHB   IN_A VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSBNP INN  CHB_B IN_A VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends amidra_chop_in
