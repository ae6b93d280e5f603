Known acquisitions for the replay error measurement
* ============================================================================
* replay_known.spice -- three acquisitions with set errors
* ============================================================================

* Three acquisitions close at 1, 2 and 3 us. The buffer output sits at
* 0.80, 0.95 and 1.00 V before each closes, and the sampled node is read
* 300 ns later with errors of 0.1, 0.7 and 0.3 LSB (0.293 mV), so the worst
* is 0.7 LSB. order moves the worst to the last acquisition. garble ends the
* run before the last read, and the measurement must then fail.
.param order=0 garble=0
.param error_1=0.1
.param error_2={order > 0.5 ? 0.3 : 0.7}
.param error_3={order > 0.5 ? 0.7 : 0.3}
.param stop={garble > 0.5 ? 3.2u : 3.5u}
.param lsb=0.293m

* ----------------------------------------------------------------------------
* Buffer output and sampled node
* ----------------------------------------------------------------------------

BOUT  out    0 v = (time < 1.5u ? 0.80 : (time < 2.5u ? 0.95 : 1.00))
BTOP  top    0 v = v(out) + lsb * (time < 1.5u ? error_1 : (time < 2.5u ? error_2 : error_3))

* carries the run length into the control block, in us
RSTOP nstop  0 {stop*1e6}

.control
let stop_time = @rstop[resistance]*1e-6
tran 1n $&stop_time 0 1n
let probe = v(top)
let reference = v(out)
let acquisitions = 3
let first_close = 1u
let period = 1u
let acquire_time = 0.3u
let lsb = 0.2930e-3
.include ../../bench/measure/replay.inc
echo replay_lsb = $&replay_lsb
.endc
.end
