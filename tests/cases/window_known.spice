Known gate-to-input windows for the window minimum measurement
* ============================================================================
* window_known.spice -- two windows with set dips
* ============================================================================

* Two windows open 10 ns after 1 us and 5 us and close 20 ns before 4 us and
* 8 us. The probe dips to 1.5 V in one window and to 1.2 V in the other, and
* order swaps the two. Between the windows it sits at 0 V, and it rises in
* the first 5 ns after each close time, so a measure that reads outside the
* windows gets 0 V. garble moves the second window past the end of the run,
* and the measurement must then fail.
.param order=0 garble=0
.param dip_1={order > 0.5 ? 1.2 : 1.5}
.param dip_2={order > 0.5 ? 1.5 : 1.2}
.param stop={garble > 0.5 ? 6u : 9u}

* ----------------------------------------------------------------------------
* Probe, windows from 1.01 to 3.98 us and 5.01 to 7.98 us
* ----------------------------------------------------------------------------

VGAP  gap    0 pwl(0 0 1u 0 1.005u 1.8 2u 1.8 2.1u {dip_1} 2.2u 1.8
+     3.99u 1.8 4u 0 5u 0 5.005u 1.8 6u 1.8 6.1u {dip_2} 6.2u 1.8
+     7.99u 1.8 8u 0)

* carries the run length into the control block, in us
RSTOP nstop  0 {stop*1e6}

.control
let stop_time = @rstop[resistance]*1e-6
tran 1n $&stop_time 0 1n
let window_probe = v(gap)
compose close values 1e-6 5e-6
let window_start = 10n
let window_end = 3e-6 - 20n
.include ../../bench/measure/window_min.inc
echo min_v = $&window_min
.endc
.end
