AMIDRA open-loop gain and phase margin
* ============================================================================
* loop.spice -- main loop broken at INN
* ============================================================================

.include ../spice/amidra.spice
.include sar_sampler.spice

.param rng=1 vcm=0.9 cload=10p sample=1 phase=0

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

VDD   vdd    0 {vdd}
VAUX  aux    0 {vdd}
IREF  aux    ibias 1u
VRNG  rng_in 0 {rng*vdd}
* phase 0 is the plain buffer, phase 1 holds chopper phase B
VCHA  cha    0 {(1-phase)*vdd}
VCHB  chb    0 {phase*vdd}
VSMP  sample 0 {sample*vdd}
VPRV  vpreset 0 0.9

* ----------------------------------------------------------------------------
* Buffer with the loop broken at INN
* ----------------------------------------------------------------------------

VIN   in     0 {vcm}
RIN   in     inp 1k
XDUT  vdd 0 ibias rng_in inp inn out vdd cha chb amidra

* DC feedback through the choke, AC drive through the coupling capacitor
LFB   out    inn 1g
CAC   inn    drive 1
VAC   drive  0 dc 0 ac 1

* AC run, so the behavioural gate level of sar_sampler, defined at DC, serves
XSMP  out    top aux 0 sample 0 vpreset sar_sampler cload={cload}

.control
ac dec 40 1 2g
let loop_gain = -v(out)/v(inn)
.include measure/margin.inc
echo gain_db = $&margin_gain_db
echo ugf_mhz = $&margin_ugf_mhz
echo pm_deg = $&margin_pm_deg
.endc
.end
