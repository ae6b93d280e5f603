* ============================================================================
* closed_loop.inc -- buffer at unity gain into the SAR sampler
* ============================================================================

.include ../spice/amidra.spice
.include sar_sampler.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

VDD   vdd     0 {vdd}
VAUX  aux     0 {vdd}
IREF  aux     ibias 1u
VRNG  rng_in  0 {rng*vdd}
VPRV  vpreset 0 0.9

* ----------------------------------------------------------------------------
* Buffer, switch closed
* ----------------------------------------------------------------------------

VIN   in      0 {vcm}
RIN   in      inp 1k
XDUT  vdd 0 ibias rng_in inp out out vdd vdd 0 amidra
* switch closed from t = 0, so the behavioural gate level of sar_sampler serves
XSMP  out     top aux 0 aux 0 vpreset sar_sampler cload={cload}
