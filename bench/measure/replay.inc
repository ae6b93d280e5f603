* ============================================================================
* replay.inc -- worst acquisition error of a replayed sequence
* ============================================================================
* Needs probe (sampled node) and reference (buffer output) in the current
* transient plot, and the scalars acquisitions, first_close (end of the
* first closing edge), period, acquire_time and lsb. Each acquisition is
* read acquire_time after its switch closes and compared with the buffer
* output 3 ns before the switch closes, once the buffer has settled with
* the switch open. Leaves sampled (every read value) and replay_lsb, the
* worst error in LSB, which is cleared unless every acquisition was read.

let replay_lsb = 0
let sampled = vector(acquisitions)
let acquisition = 0
let counted = 0
while acquisition < acquisitions
  let t_read = first_close + acquisition*period + acquire_time
  let t_reference = first_close + acquisition*period - 3n
  unlet m_read m_reference replay_error
  meas tran m_read find probe at=$&t_read
  meas tran m_reference find reference at=$&t_reference
  let replay_error = abs(m_read - m_reference)/lsb
  let sampled[acquisition] = m_read
  let counted = counted + 1 + 0*replay_error
  if replay_error > replay_lsb
    let replay_lsb = replay_error
  end
  let acquisition = acquisition + 1
end
if counted < acquisitions
  unlet replay_lsb
end
