AMIDRA input offset, one mismatch sample
* ============================================================================
* offset.spice -- OUT minus INP at mid-range
* ============================================================================

.param rng=1 vcm=0.9 cload=10p
* switch closed from t = 0, so the behavioural gate level of sar_sampler serves
.include closed_loop.inc

* Taken from a transient, because a failed operating point would pass
* silently as a transient one.
.control
tran 10n 20u 0 10n
meas tran m_out avg v(out) from=19u to=20u
meas tran m_inp avg v(inp) from=19u to=20u
let vos_mv = (m_out - m_inp)*1e3
echo vos_mv = $&vos_mv
.endc
.end
