AMIDRA full-range step settling
* ============================================================================
* step.spice -- 0.75 to 1.05 V step, sampled node settling
* ============================================================================

.include ../spice/amidra.spice
.include sar_sampler.spice

.param rng=1 cload=10p
.param half={rng > 0.5 ? 2u : 8u}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

VDD   vdd    0 {vdd}
VSS   vss    0 0
VAUX  aux    0 {vdd}
IREF  aux    ibias 1u
VRNG  rng_in 0 {rng*vdd}
VPRV  vpreset 0 0.9
* carries the half period into the control block, in us
RHALF half   0 {half*1e6}

* ----------------------------------------------------------------------------
* Stimulus and load
* ----------------------------------------------------------------------------

VIN   in     0 pwl(0 0.75 {half} 0.75 {half+1n} 1.05 {2*half} 1.05 {2*half+1n} 0.75)
RIN   in     inp 1k
XDUT  vdd vss ibias rng_in inp out out amidra
VLD   out    load 0
XSMP  load   top aux 0 aux 0 vpreset sar_sampler cload={cload}

.control
let half = @rhalf[resistance]*1e-6
let tstop = 3*half
let t1 = half
let t2 = 2*half
let t1e = t1 + 300n
let t2e = t2 + 300n
let t2f = t2 - 2n
let t3f = tstop - 2n
tran 0.5n $&tstop 0 1n

* rising edge
meas tran m_final_rise find v(top) at=$&t2f
let err = abs(v(top) - m_final_rise) - 0.3m
meas tran m_exit_rise when err=0 cross=last from=$&t1 to=$&t2f
let settle_rise = (m_exit_rise - t1)*1e9

* falling edge
meas tran m_final_fall find v(top) at=$&t3f
let err = abs(v(top) - m_final_fall) - 0.3m
meas tran m_exit_fall when err=0 cross=last from=$&t2 to=$&t3f
let settle_fall = (m_exit_fall - t2)*1e9

let settle_ns = max(settle_rise, settle_fall)
echo settle_rise_ns = $&settle_rise
echo settle_fall_ns = $&settle_fall
echo settle_ns = $&settle_ns

* current efficiency, load current over the pin current delivering it
meas tran m_ipk_rise max i(vld) from=$&t1 to=$&t1e
let ilevel = 0.9999*m_ipk_rise
meas tran m_tpk_rise when i(vld)=$&ilevel cross=1 from=$&t1 to=$&t1e
meas tran m_isup_rise find i(vdd) at=$&m_tpk_rise
meas tran m_ipk_fall min i(vld) from=$&t2 to=$&t2e
let ilevel = 0.9999*m_ipk_fall
meas tran m_tpk_fall when i(vld)=$&ilevel cross=1 from=$&t2 to=$&t2e
meas tran m_isup_fall find i(vss) at=$&m_tpk_fall
let ce_rise = abs(m_ipk_rise/m_isup_rise)
let ce_fall = abs(m_ipk_fall/m_isup_fall)
let ce = min(ce_rise, ce_fall)
echo ce_rise = $&ce_rise
echo ce_fall = $&ce_fall
echo ce = $&ce
.endc
.end
