* ============================================================================
* settle.inc -- settling time of one edge to a band
* ============================================================================
* Needs probe (the waveform), edge_time, end_time and band in the current
* plot. Leaves edge_final and edge_settle_ns. The final value is read 2 ns
* before end_time, and the edge settles at the last exit from the band.
* Results are cleared first, because a failed measure keeps its old value.

unlet m_edge_final m_edge_exit edge_final edge_error edge_settle_ns
let final_time = end_time - 2n
meas tran m_edge_final find probe at=$&final_time
let edge_final = m_edge_final
let edge_error = abs(probe - edge_final) - band
meas tran m_edge_exit when edge_error=0 cross=last from=$&edge_time to=$&final_time
let edge_settle_ns = (m_edge_exit - edge_time)*1e9
