AMIDRA output current after a large differential pulse
* ============================================================================
* pulse.spice -- open-loop output current, large input pulse
* ============================================================================

.include ../spice/amidra.spice

.param rng=1 vcm=0.9
.param width={rng > 0.5 ? 20n : 200n}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

VDD   vdd    0 {vdd}
VAUX  aux    0 {vdd}
IREF  aux    ibias 1u
VRNG  rng_in 0 {rng*vdd}
* carry the pulse width (ns) into .control
RWIDE nwidth 0 {width*1e9}

* ----------------------------------------------------------------------------
* Buffer with OUT and INN held at vcm
* ----------------------------------------------------------------------------

VCM   cm     0 {vcm}
VDIF  dif    0 pwl(0 0 10n 0 11n 0.25 {10n+width} 0.25 {11n+width} 0)
EINP  inp    cm  dif 0 1
XDUT  vdd 0 ibias rng_in inp cm out vdd vdd 0 amidra
VOUT  out    cm  0

.control
let pulse_width = @rwide[resistance]*1e-9
let stop_time = 10n + 4*pulse_width
let longest_step = pulse_width/200
tran 0.1n $&stop_time 0 $&longest_step
let iout_ua = i(vout)*1e6
.endc
.end
