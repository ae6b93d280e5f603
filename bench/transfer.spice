AMIDRA output current against differential input
* ============================================================================
* transfer.spice -- open-loop output current law
* ============================================================================

.include ../spice/amidra.spice

.param rng=1 vcm=0.9

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

VDD   vdd    0 {vdd}
VAUX  aux    0 {vdd}
IREF  aux    ibias 1u
VRNG  rng_in 0 {rng*vdd}

* ----------------------------------------------------------------------------
* Buffer with OUT and INN held at vcm
* ----------------------------------------------------------------------------

* OUT is held by a source, so the sweep reads the static output current
* that the class AB stage delivers for each differential input.
VCM   cm     0 {vcm}
VDIF  dif    0 0
EINP  inp    cm  dif 0 1
XDUT  vdd 0 ibias rng_in inp cm out vdd vdd 0 amidra
VOUT  out    cm  0

.control
dc vdif -0.3 0.3 5m
let iout_ua = i(vout)*1e6
let vd_mv = v(dif)*1e3
.endc
.end
