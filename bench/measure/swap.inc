* ============================================================================
* swap.inc -- chopper phase order and swap kick
* ============================================================================
* Needs the vectors close (switch closing times) and swap (falling edges of
* SAMPLE, one after each close), the scalar early_time and the waveforms
* phase_probe (PHASE as 0 or 1) and kick_probe (the line that the swaps
* disturb) in the current transient plot. Leaves phase_errors, the number of
* acquisitions whose PHASE breaks the order A, B, A, ..., and kick_mv, the
* largest change of kick_probe from 10 ns before a swap to 1 ns before the
* next close. A failed measure keeps its old value, so each result is cleared
* before it is measured, and both figures are cleared unless every
* acquisition and swap was read.

let phase_errors = 0
let kick_mv = 0
let acquisition = 0
let counted = 0
while acquisition < length(close)
  let t_read = close[acquisition] + early_time
  unlet m_phase
  meas tran m_phase find phase_probe at=$&t_read
  let expected = acquisition - 2*floor(acquisition/2)
  if abs(m_phase - expected) > 0.5
    let phase_errors = phase_errors + 1
  end
  let counted = counted + 1 + 0*m_phase
  let acquisition = acquisition + 1
end

let kicks = 0
let swap_index = 0
while swap_index < length(close) - 1
  let t_before = swap[swap_index] - 10n
  let t_after = close[swap_index + 1] - 1n
  unlet m_before m_after
  meas tran m_before find kick_probe at=$&t_before
  meas tran m_after find kick_probe at=$&t_after
  let kick = abs(m_after - m_before)*1e3
  if kick > kick_mv
    let kick_mv = kick
  end
  let kicks = kicks + 1 + 0*kick
  let swap_index = swap_index + 1
end

if counted < length(close) or kicks < length(close) - 1 or length(swap) < length(close)
  unlet phase_errors kick_mv
end
