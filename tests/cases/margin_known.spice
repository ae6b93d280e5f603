Known two-pole loop gain for the margin measurement
* ============================================================================
* margin_known.spice -- 60 dB, poles at 1 kHz and 2 MHz
* ============================================================================

* The margin is measured twice on the same loop. garble = 1 drops the gain
* below 0 dB for both, and garble = 2 for the second alone, and the
* measurement must then fail.
.param garble=0
.param gain={garble > 0.5 && garble < 1.5 ? 0.5 : 1000}
.param scale={garble > 1.5 ? 1e-4 : 1}

* ----------------------------------------------------------------------------
* Inverting two-pole amplifier from INN to OUT
* ----------------------------------------------------------------------------

VAC   inn    0 dc 0 ac 1
G1    0      first inn 0 {gain/1meg}
R1    first  0 1meg
C1    first  0 159.155p
E2    buffer 0 first 0 1
R2    buffer second 1k
C2    second 0 79.5775p
E3    out    0 second 0 -1

* carries the second pass's scale into the control block
RSCALE nscale 0 {scale}

.control
ac dec 40 1 2g
let loop_gain = -v(out)/v(inn)
.include ../../bench/measure/margin.inc
echo gain_db = $&margin_gain_db
echo ugf_mhz = $&margin_ugf_mhz
echo pm_deg = $&margin_pm_deg
let loop_gain = loop_gain*@rscale[resistance]
.include ../../bench/measure/margin.inc
echo pm_again_deg = $&margin_pm_deg
.endc
.end
