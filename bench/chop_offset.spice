AMIDRA chopped offset, one mismatch sample
* ============================================================================
* chop_offset.spice -- OUT minus INP in each chopper phase
* ============================================================================

.include ../spice/amidra.spice
.include sar_sampler.spice

.param rng=1 vcm=0.9 cload=10p
* phase B closes one 20 ns cycle after phase A opens at swap
.param swap=20u

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

VDD   vdd     0 {vdd}
VAUX  aux     0 {vdd}
IREF  aux     ibias 1u
VRNG  rng_in  0 {rng*vdd}
VPRV  vpreset 0 0.9
VCHA  cha     0 pwl(0 {vdd} {swap} {vdd} {swap+1n} 0)
VCHB  chb     0 pwl(0 0 {swap+20n} 0 {swap+21n} {vdd})
* carry the swap time (us) into .control
RSWAP nswap   0 {swap*1e6}

* ----------------------------------------------------------------------------
* Buffer, switch closed
* ----------------------------------------------------------------------------

VIN   in      0 {vcm}
RIN   in      inp 1k
XDUT  vdd 0 ibias rng_in inp out out vdd cha chb amidra
* switch closed from t = 0, so the behavioural gate level of sar_sampler serves
XSMP  out     top aux 0 aux 0 vpreset sar_sampler cload={cload}

* Taken from a transient, because a failed operating point would pass
* silently as a transient one. Each phase is averaged over its last 1 us.
.control
let swap_time = @rswap[resistance]*1e-6
let stop_time = 2*swap_time
let a_from = swap_time - 1u
let b_from = stop_time - 1u
tran 10n $&stop_time 0 10n
meas tran m_out_a avg v(out) from=$&a_from to=$&swap_time
meas tran m_inp_a avg v(inp) from=$&a_from to=$&swap_time
meas tran m_out_b avg v(out) from=$&b_from to=$&stop_time
meas tran m_inp_b avg v(inp) from=$&b_from to=$&stop_time
let vos_a_mv = (m_out_a - m_inp_a)*1e3
let vos_b_mv = (m_out_b - m_inp_b)*1e3
let pair_uv = (vos_a_mv + vos_b_mv)*0.5e3
echo vos_a_mv = $&vos_a_mv
echo vos_b_mv = $&vos_b_mv
echo pair_uv = $&pair_uv
.endc
.end
