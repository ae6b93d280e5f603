AMIDRA quiescent supply current
* ============================================================================
* idle.spice -- VDD pin current between conversions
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
* Buffer at mid-range, switch closed
* ----------------------------------------------------------------------------

VIN   in     0 0.9
RIN   in     inp 1k
XDUT  vdd 0 ibias rng_in inp out out amidra
XSMP  out    top aux 0 aux 0 vpreset sar_sampler cload={cload}

.control
tran 10n 21u 0 10n
meas tran m_idd avg i(vdd) from=20u to=21u
let iq_ua = -m_idd*1e6
echo iq_ua = $&iq_ua
.endc
.end
