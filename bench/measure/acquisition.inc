* ============================================================================
* acquisition.inc -- SAR acquisition error and input following
* ============================================================================
* Needs the vectors close (switch closing times), level (input level of each
* acquisition) and the scalars early_time, final_time and lsb in the current
* transient plot, with the sampled node as probe. Leaves err_lsb, the worst
* difference between the early and the final sample in LSB, and follow_mv,
* the worst distance of a final sample from its input level. A failed
* measure keeps its old value, so each result is cleared before it is
* measured, and both figures are cleared unless every acquisition was read.

let err_lsb = 0
let follow_mv = 0
let acquisition = 0
let counted = 0
while acquisition < length(close)
  let t_early = close[acquisition] + early_time
  let t_final = close[acquisition] + final_time
  unlet m_early m_final early_error final_error
  meas tran m_early find probe at=$&t_early
  meas tran m_final find probe at=$&t_final
  let early_error = abs(m_early - m_final)/lsb
  let final_error = abs(m_final - level[acquisition])*1e3
  let counted = counted + 1 + 0*early_error + 0*final_error
  if early_error > err_lsb
    let err_lsb = early_error
  end
  if final_error > follow_mv
    let follow_mv = final_error
  end
  let acquisition = acquisition + 1
end
if counted < length(close)
  unlet err_lsb follow_mv
end
