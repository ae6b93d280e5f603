* ============================================================================
* step.inc -- settling and current efficiency of both step edges
* ============================================================================
* Needs half_period and band, with the step rising at half_period and falling
* at twice that, the sampled node as probe, the load current through VLD and
* the supply current through VDD. Leaves settle_rise_ns, settle_fall_ns,
* settle_ns (the worse edge), ipk_rise_ua (load current sourced on the rising
* edge), ipk_fall_ua (load current sunk on the falling edge), ipk_ua (the
* worse edge), ce_rise, ce_fall and ce (the worse edge).
*
* Current efficiency is the peak load current over the current that the VDD
* pin delivers at the instant of that peak, on both edges. The VSS pin is not
* read, because it also carries the NMOS mirror's replica current. A peak that
* flows the wrong way, or a VDD pin that delivers no current at the peak,
* leaves that edge's current figures unset.

unlet settle_rise_ns settle_fall_ns settle_ns ce_rise ce_fall ce
unlet ipk_rise_ua ipk_fall_ua ipk_ua idd_rise_ua idd_fall_ua
unlet m_ipk_rise m_tpk_rise m_idd_rise m_ipk_fall m_tpk_fall m_idd_fall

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

* peak load current of each edge and the VDD pin current at its instant
let rise_start = half_period
let rise_window = half_period + 300n
let fall_start = 2*half_period
let fall_window = 2*half_period + 300n
meas tran m_ipk_rise max i(vld) from=$&rise_start to=$&rise_window
let current_level = 0.9999*m_ipk_rise
meas tran m_tpk_rise when i(vld)=$&current_level cross=1 from=$&rise_start to=$&rise_window
meas tran m_idd_rise find i(vdd) at=$&m_tpk_rise
meas tran m_ipk_fall min i(vld) from=$&fall_start to=$&fall_window
let current_level = 0.9999*m_ipk_fall
meas tran m_tpk_fall when i(vld)=$&current_level cross=1 from=$&fall_start to=$&fall_window
meas tran m_idd_fall find i(vdd) at=$&m_tpk_fall

* load current sourced on the rise and sunk on the fall, in uA
let ipk_rise_ua = m_ipk_rise*1e6
let ipk_fall_ua = -m_ipk_fall*1e6
if ipk_rise_ua <= 0
  unlet ipk_rise_ua
end
if ipk_fall_ua <= 0
  unlet ipk_fall_ua
end
let ipk_ua = min(ipk_rise_ua, ipk_fall_ua)

* current delivered by the VDD pin; i(vdd) counts current into its + node
let idd_rise_ua = -m_idd_rise*1e6
let idd_fall_ua = -m_idd_fall*1e6
if idd_rise_ua <= 0
  unlet idd_rise_ua
end
if idd_fall_ua <= 0
  unlet idd_fall_ua
end
let ce_rise = ipk_rise_ua/idd_rise_ua
let ce_fall = ipk_fall_ua/idd_fall_ua
let ce = min(ce_rise, ce_fall)
