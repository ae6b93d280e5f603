* ============================================================================
* overshoot.inc -- overshoot of a step response
* ============================================================================
* Needs probe in the current transient plot and the scalars step_time (the
* input edge) and stop_time. The initial value is read 1 ns before the edge
* and the final value at stop_time. Leaves overshoot_pct, the largest
* excursion beyond the final value in % of the step, with the step's own
* sign, so a response that stays short of its final value reads zero or
* below. It is cleared when a value is not read or the step is empty.

unlet overshoot_pct m_initial m_final m_peak
let t_initial = step_time - 1n
meas tran m_initial find probe at=$&t_initial
meas tran m_final find probe at=$&stop_time
if m_final > m_initial
  meas tran m_peak max probe from=$&step_time to=$&stop_time
else
  meas tran m_peak min probe from=$&step_time to=$&stop_time
end
let overshoot_step = m_final - m_initial
if abs(overshoot_step) > 0
  let overshoot_pct = 100*(m_peak - m_final)/overshoot_step
end
