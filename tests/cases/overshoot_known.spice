Known step response for the overshoot measurement
* ============================================================================
* overshoot_known.spice -- second-order step with damping 0.5
* ============================================================================

* A 2 mV step at 1 us through a second-order response of damping 0.5 and
* 20 MHz natural frequency overshoots by exp(-pi/sqrt(3)), 16.30 %. order
* makes the step fall instead of rise. garble 1 leaves the step out, garble
* 2 ends the run before the step, and the measurement must then fail.
.param order=0 garble=0
.param direction={order > 0.5 ? -1 : 1}
.param amplitude={garble == 1 ? 0 : 2m*direction}
.param stop={garble == 2 ? 0.9u : 2u}
.param wn={2*3.141592653589793*20e6}
.param zeta=0.5

* ----------------------------------------------------------------------------
* Response
* ----------------------------------------------------------------------------

BTOP  top    0 v = 0.9 + (time < 1u ? 0 : amplitude * (1 - exp(-zeta*wn*(time - 1u))
+     * (cos(wn*sqrt(1 - zeta*zeta)*(time - 1u))
+     + zeta/sqrt(1 - zeta*zeta)*sin(wn*sqrt(1 - zeta*zeta)*(time - 1u)))))

* carries the run length into the control block, in us
RSTOP nstop  0 {stop*1e6}

.control
let stop_time = @rstop[resistance]*1e-6
tran 0.1n $&stop_time 0 0.1n
let probe = v(top)
let step_time = 1u
let stop_time = 2u
.include ../../bench/measure/overshoot.inc
echo overshoot_pct = $&overshoot_pct
.endc
.end
