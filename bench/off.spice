AMIDRA power-down current and wake
* ============================================================================
* off.spice -- supply current with EN low, and the wake after EN rises
* ============================================================================

.include ../spice/amidra.spice
.include sar_sampler.spice

* iopen = 1 leaves IBIAS open. EN then rises into the unsupported state of
* EN high with no reference, whose supply current is printed instead of a wake.
.param rng=1 cload=10p iopen=0
.param on_time=4u
.param stop_time={on_time + (rng > 0.5 ? 8u : 24u)}
.param max_step={rng > 0.5 ? 5n : 20n}

* ----------------------------------------------------------------------------
* Supplies, reference and enable
* ----------------------------------------------------------------------------

VDD   vdd    0 {vdd}
VAUX  aux    0 {vdd}
IREF  aux    ibias {1u * (1 - iopen)}
VRNG  rng_in 0 {rng*vdd}
VPRV  vpreset 0 0.9
VEN   en_src 0 pwl(0 0 {on_time} 0 {on_time + 1n} {vdd})
REN   en_src en 1k
* carry the times (us), the longest step (ns) and iopen into .control
RON   non    0 {on_time*1e6}
RSTOP nstop  0 {stop_time*1e6}
RSTEP nstep  0 {max_step*1e9}
ROPEN nopen  0 {1 + iopen}

* ----------------------------------------------------------------------------
* Buffer and load
* ----------------------------------------------------------------------------

VIN   in     0 0.9
RIN   in     inp 1k
XDUT  vdd 0 ibias rng_in inp out out en vdd 0 amidra
* switch closed from t = 0, so the behavioural gate level of sar_sampler serves
XSMP  out    top aux 0 aux 0 vpreset sar_sampler cload={cload}

.control
let on_time = @ron[resistance]*1e-6
let stop_time = @rstop[resistance]*1e-6
let longest_step = @rstep[resistance]*1e-9
let open_ref = @ropen[resistance] - 1

* Off state alone first, so that the device currents printed by show belong
* to its last point
let off_end = on_time - 10n
tran 1n $&off_end 0 100n
meas tran m_idd_off avg i(vdd) from=1u to=$&off_end
let iq_off_ua = -m_idd_off*1e6
echo iq_off_ua = $&iq_off_ua
* bench/measure/devices.tcl reads each block, and its one-word label heads
* the names of the figures taken from it
echo device currents off
show m : id
echo end of device currents
destroy all

* EN rises at on_time
tran 1n $&stop_time 0 $&longest_step
let last_start = stop_time - 1u
meas tran m_idd_on avg i(vdd) from=$&last_start to=$&stop_time
let iq_on_ua = -m_idd_on*1e6
if open_ref > 0.5
  echo iq_open_ua = $&iq_on_ua
  echo device currents open
  show m : id
  echo end of device currents
else
  echo iq_wake_ua = $&iq_on_ua
  let probe = v(out)
  let edge_time = on_time
  let end_time = stop_time
  let band = 0.3m
  .include measure/settle.inc
  let wake_us = edge_settle_ns*1e-3
  echo wake_us = $&wake_us
end
.endc
.end
