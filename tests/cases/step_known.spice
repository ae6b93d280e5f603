Known step edges for the settling and efficiency measurement
* ============================================================================
* step_known.spice -- exponential edges with known settling and currents
* ============================================================================

* order swaps the two edges. garble = 1 removes both edges, garble = 2 the
* falling edge alone, garble = 3 the falling edge's load current and
* garble = 4 the VDD pin current on the falling edge, and the measurement
* must then fail.
.param order=0 garble=0
.param tau_rise={order > 0.5 ? 20n : 10n}
.param tau_fall={order > 0.5 ? 10n : 20n}
.param peak_rise={order > 0.5 ? 0.5m : 1m}
.param peak_fall={garble > 2.5 && garble < 3.5 ? 0 : (order > 0.5 ? -1m : -0.5m)}
.param supply_rise={order > 0.5 ? 1m : 1.25m}
.param supply_fall={garble > 3.5 ? 0 : (order > 0.5 ? 1.25m : 1m)}
.param swing={garble > 0.5 && garble < 1.5 ? 0 : 0.3}
.param drop={garble > 1.5 && garble < 2.5 ? 0 : swing}

* ----------------------------------------------------------------------------
* Sampled node, edges at 2 us and 4 us
* ----------------------------------------------------------------------------

BTOP  top    0 v = time < 2u ? 0.75 : (time < 4u ?
+     0.75 + swing - swing*exp(-(time - 2u)/tau_rise) :
+     0.75 + swing - drop + drop*exp(-(time - 4u)/tau_fall))

* ----------------------------------------------------------------------------
* Load and supply currents
* ----------------------------------------------------------------------------

* The load current peaks at 2.05 us (sourced) and 4.05 us (sunk). The VDD pin
* delivers supply_rise and supply_fall at those instants and three times as
* much from 2.12 to 2.18 us and from 4.12 to 4.18 us, so a measure that reads
* another instant or the largest supply current gets another answer. The VSS
* pin carries 4 mA on the falling edge, so a measure that reads it gets
* 0.125 (order = 0) or 0.25 (order = 1) for ce_fall.
ILD   0      load pwl(0 0 2u 0 2.05u {peak_rise} 2.1u 0 4u 0 4.05u {peak_fall} 4.1u 0)
VLD   load   0 0
IDD   vdd    0 pwl(0 0 2u 0 2.01u {supply_rise} 2.1u {supply_rise}
+     2.12u {3*supply_rise} 2.18u {3*supply_rise} 2.2u 0
+     4u 0 4.01u {supply_fall} 4.1u {supply_fall}
+     4.12u {3*supply_fall} 4.18u {3*supply_fall} 4.2u 0)
VDD   vdd    0 0
ISS   0      vss pwl(0 0 4u 0 4.01u 4m 4.2u 4m 4.21u 0)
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
echo ipk_rise_ua = $&ipk_rise_ua
echo ipk_fall_ua = $&ipk_fall_ua
echo ipk_ua = $&ipk_ua
echo ce_rise = $&ce_rise
echo ce_fall = $&ce_fall
echo ce = $&ce
.endc
.end
