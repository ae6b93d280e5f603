AMIDRA quiescent supply current
* ============================================================================
* idle.spice -- VDD pin current between conversions
* ============================================================================

.param rng=1 vcm=0.9 cload=10p
* switch closed from t = 0, so the behavioural gate level of sar_sampler serves
.include closed_loop.inc

.control
tran 10n 6u 0 10n
meas tran m_idd avg i(vdd) from=5u to=6u
let iq_ua = -m_idd*1e6
echo iq_ua = $&iq_ua
.endc
.end
