AMIDRA full-range step settling
* ============================================================================
* step.spice -- 0.75 to 1.05 V step, sampled node settling
* ============================================================================

.include ../spice/amidra.spice
.include sar_sampler.spice

.param rng=1 cload=10p phase=0
* The low-power window is 1.6 times its settling limit, and its time step may
* grow to 4 ns away from the edges, which moved settle_ns by under 1 ns at tt.
.param half={rng > 0.5 ? 2u : 4u}
.param max_step={rng > 0.5 ? 1n : 4n}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

VDD   vdd    0 {vdd}
VSS   vss    0 0
VAUX  aux    0 {vdd}
IREF  aux    ibias 1u
VRNG  rng_in 0 {rng*vdd}
* phase 0 is the plain buffer, phase 1 holds chopper phase B
VCHA  cha    0 {(1-phase)*vdd}
VCHB  chb    0 {phase*vdd}
VPRV  vpreset 0 0.9
* carry the half period (us) and the longest time step (ns) into .control
RHALF nhalf  0 {half*1e6}
RSTEP nstep  0 {max_step*1e9}

* ----------------------------------------------------------------------------
* Stimulus and load
* ----------------------------------------------------------------------------

VIN   in     0 pwl(0 0.75 {half} 0.75 {half+1n} 1.05 {2*half} 1.05 {2*half+1n} 0.75)
RIN   in     inp 1k
XDUT  vdd vss ibias rng_in inp out out vdd cha chb amidra
VLD   out    load 0
* switch closed from t = 0, so the behavioural gate level of sar_sampler serves
XSMP  load   top aux 0 aux 0 vpreset sar_sampler cload={cload}

.control
let half_period = @rhalf[resistance]*1e-6
let stop_time = 3*half_period
let longest_step = @rstep[resistance]*1e-9
let band = 0.3m
tran 0.5n $&stop_time 0 $&longest_step
let probe = v(top)
.include measure/step.inc
echo settle_rise_ns = $&settle_rise_ns
echo settle_fall_ns = $&settle_fall_ns
echo settle_ns = $&settle_ns
echo ipk_rise_ua = $&ipk_rise_ua
echo ipk_fall_ua = $&ipk_fall_ua
echo ipk_ua = $&ipk_ua
echo ce_rise = $&ce_rise
echo ce_fall = $&ce_fall
echo ce = $&ce

* FVF source headroom while M4 sinks the peak, less the 100 mV saturation
* estimate of the headroom testbench
let source_a = v(vdd) - v(xdut.xcore.xfa.y)
let source_b = v(vdd) - v(xdut.xcore.xfb.y)
meas tran m_source_a min source_a from=$&rise_start to=$&stop_time
meas tran m_source_b min source_b from=$&rise_start to=$&stop_time
let source_margin_mv = (min(m_source_a, m_source_b) - 0.1)*1e3
echo source_margin_mv = $&source_margin_mv
.endc
.end
