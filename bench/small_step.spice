AMIDRA small-step response
* ============================================================================
* small_step.spice -- 2 mV step, overshoot at the sampled node
* ============================================================================

.include ../spice/amidra.spice
.include sar_sampler.spice

.param rng=1 cload=10p
.param half={rng > 0.5 ? 1u : 4u}
.param max_step={rng > 0.5 ? 0.5n : 2n}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

VDD   vdd    0 {vdd}
VSS   vss    0 0
VAUX  aux    0 {vdd}
IREF  aux    ibias 1u
VRNG  rng_in 0 {rng*vdd}
VPRV  vpreset 0 0.9
* carry the half period (us) and the longest time step (ns) into .control
RHALF nhalf  0 {half*1e6}
RSTEP nstep  0 {max_step*1e9}

* ----------------------------------------------------------------------------
* Stimulus and load
* ----------------------------------------------------------------------------

* small enough that the class AB boost stays out, so the response is the
* loop's linear one
VIN   in     0 pwl(0 0.9 {half} 0.9 {half+1n} 0.902)
RIN   in     inp 1k
XDUT  vdd vss ibias rng_in inp out out vdd vdd vss amidra
* switch closed from t = 0, so the behavioural gate level of sar_sampler serves
XSMP  out    top aux 0 aux 0 vpreset sar_sampler cload={cload}

.control
let half_period = @rhalf[resistance]*1e-6
let stop_time = 2*half_period
let longest_step = @rstep[resistance]*1e-9
tran 0.2n $&stop_time 0 $&longest_step
let probe = v(top)
let step_time = half_period
.include measure/overshoot.inc
echo overshoot_pct = $&overshoot_pct
.endc
.end
