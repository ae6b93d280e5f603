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
RHALF nhalf  0 {half*1e6}

* ----------------------------------------------------------------------------
* Stimulus and load
* ----------------------------------------------------------------------------

VIN   in     0 pwl(0 0.75 {half} 0.75 {half+1n} 1.05 {2*half} 1.05 {2*half+1n} 0.75)
RIN   in     inp 1k
XDUT  vdd vss ibias rng_in inp out out amidra
VLD   out    load 0
XSMP  load   top aux 0 aux 0 vpreset sar_sampler cload={cload}

.control
let half_period = @rhalf[resistance]*1e-6
let stop_time = 3*half_period
let band = 0.3m
tran 0.5n $&stop_time 0 1n
let probe = v(top)
.include measure/step.inc
echo settle_rise_ns = $&settle_rise_ns
echo settle_fall_ns = $&settle_fall_ns
echo settle_ns = $&settle_ns
echo ce_rise = $&ce_rise
echo ce_fall = $&ce_fall
echo ce = $&ce
.endc
.end
