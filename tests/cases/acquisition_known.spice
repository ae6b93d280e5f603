Known acquisitions for the acquisition error measurement
* ============================================================================
* acquisition_known.spice -- two acquisitions with set errors
* ============================================================================

* One acquisition is 0.5 mV off between 300 ns and 3 us and ends 0.1 mV from
* its level, the other 0.1 mV and 2.0 mV. order swaps the two. garble moves
* the samples past the end of the run, and the measurement must then fail.
.param order=0 garble=0
.param early_1={order > 0.5 ? 2.1m : 0.6m}
.param final_1={order > 0.5 ? 2.0m : 0.1m}
.param early_2={order > 0.5 ? 0.6m : 2.1m}
.param final_2={order > 0.5 ? 0.1m : 2.0m}
.param stop={garble > 0.5 ? 6u : 9u}

* ----------------------------------------------------------------------------
* Sampled node, switch closing at 1 us and 5 us, level 0.9 V
* ----------------------------------------------------------------------------

BTOP  top    0 v = 0.9 + (time < 1u ? 0 : (time < 2u ? early_1 :
+     (time < 5u ? final_1 : (time < 6u ? early_2 : final_2))))

* carries the run length into the control block, in us
RSTOP nstop  0 {stop*1e6}

.control
let stop_time = @rstop[resistance]*1e-6
tran 1n $&stop_time 0 1n
let probe = v(top)
compose close values 1e-6 5e-6
compose level values 0.9 0.9
let early_time = 0.3e-6
let final_time = 3e-6 - 20n
let lsb = 0.2930e-3
.include ../../bench/measure/acquisition.inc
echo err_lsb = $&err_lsb
echo follow_mv = $&follow_mv
.endc
.end
