* ============================================================================
* margin.inc -- DC gain, crossover and phase margin of a loop gain
* ============================================================================
* Needs loop_gain, positive at low frequency, in the current AC plot. Leaves
* margin_gain_db (at the first frequency point), margin_ugf_mhz and
* margin_pm_deg. Results are cleared first, because a failed measure keeps
* its old value.

unlet margin_gain_db margin_ugf_mhz margin_pm_deg m_margin_ugf m_margin_phase
let margin_magnitude = db(loop_gain)
let margin_phase = 180/pi*cph(loop_gain)
let margin_gain_db = margin_magnitude[0]
meas ac m_margin_ugf when margin_magnitude=0
meas ac m_margin_phase find margin_phase when margin_magnitude=0
let margin_ugf_mhz = m_margin_ugf/1e6
let margin_pm_deg = 180 + m_margin_phase
