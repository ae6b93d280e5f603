* ============================================================================
* amidra.spice -- AMIDRA class AB buffer, top cell
* ============================================================================

.include amidra_bias.spice
.include amidra_core.spice

.subckt amidra VDD VSS IBIAS RNG INP INN OUT

XBIAS VDD VSS IBIAS RNG VBP VBN VBPC VBNC FAST FAST_B amidra_bias
XCORE VDD VSS INP INN OUT VBP VBN VBPC VBNC FAST FAST_B
+ GD_A GD_A GD_B GD_B amidra_core

* ----------------------------------------------------------------------------
* Estimated wire loads between the leaves
* ----------------------------------------------------------------------------

CWVBP  VBP    VSS 20f
CWVBN  VBN    VSS 20f
CWVBPC VBPC   VSS 20f
CWVBNC VBNC   VSS 20f
CWFS   FAST   VSS 15f
CWFSB  FAST_B VSS 15f
CWGDA  GD_A   VSS 10f
CWGDB  GD_B   VSS 10f

.ends amidra
