Known step edges for the settling and efficiency measurement
* ============================================================================
* step_known.spice -- exponential edges with known settling
* ============================================================================

* order swaps the two edges. garble = 1 removes both edges and garble = 2
* the falling edge alone, and the measurement must then fail.
.param order=0 garble=0
.param tau_rise={order > 0.5 ? 20n : 10n}
.param tau_fall={order > 0.5 ? 10n : 20n}
.param peak_rise={order > 0.5 ? 0.5m : 1m}
.param peak_fall={order > 0.5 ? -1m : -0.5m}
.param supply_rise={order > 0.5 ? 1m : 1.25m}
.param supply_fall={order > 0.5 ? 1.25m : 1m}
.param swing={garble > 0.5 && garble < 1.5 ? 0 : 0.3}
.param drop={garble > 1.5 ? 0 : swing}

* ----------------------------------------------------------------------------
* Sampled node, edges at 2 us and 4 us
* ----------------------------------------------------------------------------

BTOP  top    0 v = time < 2u ? 0.75 : (time < 4u ?
+     0.75 + swing - swing*exp(-(time - 2u)/tau_rise) :
+     0.75 + swing - drop + drop*exp(-(time - 4u)/tau_fall))

* ----------------------------------------------------------------------------
* Load and supply currents
* ----------------------------------------------------------------------------

ILD   0      load pwl(0 0 2u 0 2.05u {peak_rise} 2.1u 0 4u 0 4.05u {peak_fall} 4.1u 0)
VLD   load   0 0
IDD   0      vdd pwl(0 0 2u 0 2.01u {supply_rise} 2.2u {supply_rise} 2.21u 0)
VDD   vdd    0 0
ISS   0      vss pwl(0 0 4u 0 4.01u {supply_fall} 4.2u {supply_fall} 4.21u 0)
VSS   vss    0 0

.control
let half_period = 2u
let band = 0.3m
tran 0.1n 6u 0 0.1n
let probe = v(top)
.include ../../bench/measure/step.inc
echo settle_rise_ns = $&settle_rise_ns
echo settle_fall_ns = $&settle_fall_ns
echo settle_ns = $&settle_ns
echo ce_rise = $&ce_rise
echo ce_fall = $&ce_fall
echo ce = $&ce
.endc
.end
