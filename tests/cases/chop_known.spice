Known acquisitions for the chopped pair measurement
* ============================================================================
* chop_known.spice -- two chopped pairs against plain acquisitions
* ============================================================================

* Four acquisitions close at 1, 2, 3 and 4 us and are read 300 ns later, two
* pairs at 0.80 and 1.00 V. In phase A the chopped node sits 2 mV above its
* level and in phase B 2 mV below, plus small errors (in LSB of 0.293 mV):
*
*   level   A     B     plain, first and second   pair error
*   0.80    0.3   0.1   -0.3, -0.1                0.4 LSB
*   1.00    0.5   0.3    0.0,  0.2                0.3 LSB
*
* so the worst pair is 0.4 LSB and the split 2 mV + 0.1 LSB, 2.0293 mV.
* order puts phase B first in each pair and the 1.00 V pair first. garble 1
* ends the run before the last read, 2 never closes phase B, 3 holds phase A
* throughout and 4 counts three acquisitions; each must fail.
.param order=0 garble=0
.param lsb=0.293m
.param stop={abs(garble - 1) < 0.5 ? 4.2u : 4.5u}
.param count={abs(garble - 4) < 0.5 ? 3 : 4}

* ----------------------------------------------------------------------------
* Values read in each acquisition
* ----------------------------------------------------------------------------

.param low_a={0.80 + 2m + 0.3*lsb}   low_b={0.80 - 2m + 0.1*lsb}
.param low_1={0.80 - 0.3*lsb}        low_2={0.80 - 0.1*lsb}
.param high_a={1.00 + 2m + 0.5*lsb}  high_b={1.00 - 2m + 0.3*lsb}
.param high_1={1.00}                 high_2={1.00 + 0.2*lsb}

.param probe_1={order > 0.5 ? high_b : low_a}
.param probe_2={order > 0.5 ? high_a : low_b}
.param probe_3={order > 0.5 ? low_b : high_a}
.param probe_4={order > 0.5 ? low_a : high_b}
.param plain_1={order > 0.5 ? high_1 : low_1}
.param plain_2={order > 0.5 ? high_2 : low_2}
.param plain_3={order > 0.5 ? low_1 : high_1}
.param plain_4={order > 0.5 ? low_2 : high_2}

* phase A in the first acquisition of each pair, 1 or 0
.param first_a={order > 0.5 ? 0 : 1}

* ----------------------------------------------------------------------------
* Sampled nodes and phases
* ----------------------------------------------------------------------------

BTOP  top    0 v = time < 1.5u ? probe_1 : (time < 2.5u ? probe_2 :
+     (time < 3.5u ? probe_3 : probe_4))
BPLN  plain  0 v = time < 1.5u ? plain_1 : (time < 2.5u ? plain_2 :
+     (time < 3.5u ? plain_3 : plain_4))

* CHA high in every other acquisition, CHB in the rest
BCHA  cha    0 v = 1.8 * (abs(garble - 3) < 0.5 ? 1 :
+     ((time < 1.5u || (time > 2.5u && time < 3.5u)) ? first_a : 1 - first_a))
BCHB  chb    0 v = abs(garble - 2) < 0.5 || abs(garble - 3) < 0.5 ? 0 : 1.8 - v(cha)

* carry the run length in us and the count into the control block
RSTOP nstop  0 {stop*1e6}
RCNT  ncount 0 {count}

.control
let stop_time = @rstop[resistance]*1e-6
tran 1n $&stop_time 0 1n
let probe = v(top)
let reference = v(plain)
let phase = v(cha) - v(chb)
let phase_level = 0.8
let acquisitions = @rcnt[resistance]
let first_close = 1u
let period = 1u
let acquire_time = 0.3u
let lsb = 0.2930e-3
.include ../../bench/measure/chop.inc
echo chop_pair_lsb = $&chop_pair_lsb
echo chop_split_mv = $&chop_split_mv
.endc
.end
