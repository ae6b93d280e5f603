AMIDRA input offset, one mismatch sample
* ============================================================================
* offset.spice -- OUT minus INP at mid-range
* ============================================================================

.include ../spice/amidra.spice
.include sar_sampler.spice

.param rng=1 cload=10p

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

VDD   vdd    0 {vdd}
VAUX  aux    0 {vdd}
IREF  aux    ibias 1u
VRNG  rng_in 0 {rng*vdd}
VPRV  vpreset 0 0.9

* ----------------------------------------------------------------------------
* Buffer at 0.9 V
* ----------------------------------------------------------------------------

VIN   in     0 0.9
RIN   in     inp 1k
XDUT  vdd 0 ibias rng_in inp out out amidra
XSMP  out    top aux 0 aux 0 vpreset sar_sampler cload={cload}

* Taken from a transient, because a failed operating point would pass
* silently as a transient one.
.control
tran 10n 20u 0 10n
meas tran m_out avg v(out) from=19u to=20u
meas tran m_inp avg v(inp) from=19u to=20u
let vos_mv = (m_out - m_inp)*1e3
echo vos_mv = $&vos_mv
.endc
.end
