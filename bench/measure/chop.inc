* ============================================================================
* chop.inc -- pair means of chopped acquisitions against plain ones
* ============================================================================
* Needs probe (sampled node of the chopped buffer), reference (sampled node
* of the plain buffer) and phase (CHA less CHB) in the current transient
* plot, and the scalars acquisitions, first_close (end of the first closing
* edge), period, acquire_time, lsb and phase_level. Acquisitions 2k and
* 2k+1 form pair k and are read acquire_time after their switches close.
* Each pair must hold one acquisition with phase above phase_level (A) and
* one below -phase_level (B), in either order.
* Leaves chop_pair_lsb, the worst distance in LSB between the pair means of
* probe and reference, and chop_split_mv, half the phase A value less the
* phase B value of probe, averaged over the pairs. Both are cleared unless
* every pair was read with both phases, and for an odd or zero count.

let chop_pair_lsb = 0
let chop_split_mv = 0
let pairs = floor(acquisitions/2)
let pair = 0
let counted = 0
while pair < pairs
  let t_first = first_close + 2*pair*period + acquire_time
  let t_second = t_first + period
  unlet m_first m_second m_plain_first m_plain_second m_phase_first m_phase_second
  unlet order pair_error split
  meas tran m_first find probe at=$&t_first
  meas tran m_second find probe at=$&t_second
  meas tran m_plain_first find reference at=$&t_first
  meas tran m_plain_second find reference at=$&t_second
  meas tran m_phase_first find phase at=$&t_first
  meas tran m_phase_second find phase at=$&t_second

  * 1 for phase A first, -1 for phase B first, 0 for anything else
  let order = (m_phase_first gt phase_level)*(m_phase_second lt -phase_level)
  let order = order - (m_phase_first lt -phase_level)*(m_phase_second gt phase_level)

  let pair_error = abs((m_first + m_second)/2 - (m_plain_first + m_plain_second)/2)/lsb
  let split = order*(m_first - m_second)/2
  let counted = counted + abs(order) + 0*pair_error + 0*split
  let chop_split_mv = chop_split_mv + split*1e3/pairs
  if pair_error > chop_pair_lsb
    let chop_pair_lsb = pair_error
  end
  let pair = pair + 1
end
if counted < pairs
  unlet chop_pair_lsb chop_split_mv
end
if pairs < 1
  unlet chop_pair_lsb chop_split_mv
end
if 2*pairs < acquisitions
  unlet chop_pair_lsb chop_split_mv
end
