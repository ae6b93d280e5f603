* ============================================================================
* step.inc -- settling and current efficiency of both step edges
* ============================================================================
* Needs half_period and band, with the step rising at half_period and falling
* at twice that, the sampled node as probe, the load current through VLD and
* the supply currents through VDD and VSS. Leaves settle_rise_ns,
* settle_fall_ns, settle_ns (the worse edge), ce_rise, ce_fall and ce (the
* worse edge).

unlet settle_rise_ns settle_fall_ns settle_ns ce_rise ce_fall ce
unlet m_ipk_rise m_tpk_rise m_isup_rise m_ipk_fall m_tpk_fall m_isup_fall

* rising edge
let edge_time = half_period
let end_time = 2*half_period
.include settle.inc
let settle_rise_ns = edge_settle_ns

* falling edge
let edge_time = 2*half_period
let end_time = 3*half_period
.include settle.inc
let settle_fall_ns = edge_settle_ns

let settle_ns = max(settle_rise_ns, settle_fall_ns)

* current efficiency, peak load current over the supply pin delivering it
let rise_start = half_period
let rise_window = half_period + 300n
let fall_start = 2*half_period
let fall_window = 2*half_period + 300n
meas tran m_ipk_rise max i(vld) from=$&rise_start to=$&rise_window
let current_level = 0.9999*m_ipk_rise
meas tran m_tpk_rise when i(vld)=$&current_level cross=1 from=$&rise_start to=$&rise_window
meas tran m_isup_rise find i(vdd) at=$&m_tpk_rise
meas tran m_ipk_fall min i(vld) from=$&fall_start to=$&fall_window
let current_level = 0.9999*m_ipk_fall
meas tran m_tpk_fall when i(vld)=$&current_level cross=1 from=$&fall_start to=$&fall_window
meas tran m_isup_fall find i(vss) at=$&m_tpk_fall
let ce_rise = abs(m_ipk_rise/m_isup_rise)
let ce_fall = abs(m_ipk_fall/m_isup_fall)
let ce = min(ce_rise, ce_fall)
