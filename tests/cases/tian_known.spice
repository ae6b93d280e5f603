Known loop with loaded driver and gate for the Tian measurement
* ============================================================================
* tian_known.spice -- finite impedances on both sides of the break
* ============================================================================

* The driver has 1 kOhm of output resistance and the gate side 1 kOhm with
* 10 pF, so a voltage injection alone reads the wrong loop gain. garble drops
* the gain below 0 dB, and the measurement must then fail.
.param garble=0
.param gain={garble > 0.5 ? 0.01 : 100}

* ----------------------------------------------------------------------------
* Loop, broken between the driver node and the gate node
* ----------------------------------------------------------------------------

RIN   gate   0 1k
CIN   gate   0 10p
EBUF  buffer 0 gate 0 1
RPOLE buffer pole 1k
CPOLE pole   0 159.155p
EAMP  inner  0 pole 0 {-gain}
ROUT  inner  driver 1k

VT    gate   driver dc 0 ac 0
IT    0      gate   dc 0 ac 0

.control
alter @vt[acmag] = 1
ac dec 40 10 10g
let tv = -v(driver)/v(gate)
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 40 10 10g
let tian_tv = ac1.tv
let tian_ti = i(vt)/(1 - i(vt))
.include ../../bench/measure/tian.inc
.include ../../bench/measure/margin.inc
echo loop_gain_db = $&margin_gain_db
echo ugf_mhz = $&margin_ugf_mhz
echo pm_deg = $&margin_pm_deg
.endc
.end
