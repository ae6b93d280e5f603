* ============================================================================
* window_min.inc -- smallest value of a waveform over repeated windows
* ============================================================================
* Needs the vector close (start time of each window's phase), the scalars
* window_start and window_end (each window's limits after its close time)
* and the waveform window_probe in the current transient plot. Leaves
* window_min, the smallest value of window_probe inside any window. A failed
* measure keeps its old value, so each result is cleared before it is
* measured, and window_min is cleared unless every window was read. A
* window that ends after the run is not read, because a measure over it would
* take the part inside the run.

unlet window_min
let last_time = vecmax(time)
let window = 0
let counted = 0
while window < length(close)
  let t_from = close[window] + window_start
  let t_to = close[window] + window_end
  unlet m_window_min
  if t_to <= last_time
    meas tran m_window_min min window_probe from=$&t_from to=$&t_to
    if counted = 0
      let window_min = m_window_min
    end
    if m_window_min < window_min
      let window_min = m_window_min
    end
    let counted = counted + 1 + 0*m_window_min
  end
  let window = window + 1
end
if counted < length(close)
  unlet window_min
end
