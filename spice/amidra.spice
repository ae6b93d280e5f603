* ============================================================================
* amidra.spice -- AMIDRA class AB buffer, top cell
* ============================================================================

.include amidra_bias.spice
.include amidra_core.spice

.subckt amidra VDD VSS IBIAS RNG INP INN OUT EN CHA CHB

XBIAS VDD VSS IBIAS RNG EN VBP VBN VBPC VBNC FAST FAST_B PD PD_B amidra_bias
XCORE VDD VSS INP INN OUT VBP VBN VBPC VBNC FAST FAST_B
+ GD_A GD_A GD_B GD_B PD PD_B CHA CHB amidra_core

.ends amidra
