Known phases and swap kicks for the chopper measurement
* ============================================================================
* swap_known.spice -- three acquisitions with set phases and kicks
* ============================================================================

* The switch closes at 1, 4 and 7 us and SAMPLE falls at 3, 6 and 9 us. The
* first swap leaves a kick of +0.5 mV and the second one of -2 mV, or +2 and
* -0.5 mV with order = 1. PHASE reads A, B, A, or B, A, B with wrong = 1,
* which breaks the order at every acquisition. garble ends the run before
* the last acquisition is read, and the measurement must then fail.
.param order=0 wrong=0 garble=0
.param kick_1={order > 0.5 ? 2m : 0.5m}
.param kick_2={order > 0.5 ? -0.5m : -2m}
.param first={wrong > 0.5 ? 1 : 0}
.param stop={garble > 0.5 ? 6.5u : 10u}

* ----------------------------------------------------------------------------
* Phase and disturbed line
* ----------------------------------------------------------------------------

BPH   phase  0 v = (time < 3.5u ? first : (time < 6.5u ? 1 - first : first))
BLINE line   0 v = 0.5 + (time > 3u && time < 4.5u ? kick_1 : 0)
+     + (time > 6u && time < 7.5u ? kick_2 : 0)

* carries the run length into the control block, in us
RSTOP nstop  0 {stop*1e6}

.control
let stop_time = @rstop[resistance]*1e-6
tran 1n $&stop_time 0 1n
compose close values 1e-6 4e-6 7e-6
compose swap values 3e-6 6e-6 9e-6
let early_time = 0.3e-6
let phase_probe = v(phase) gt 0.5
let kick_probe = v(line)
.include ../../bench/measure/swap.inc
echo phase_errors = $&phase_errors
echo kick_mv = $&kick_mv
.endc
.end
