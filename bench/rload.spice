AMIDRA load resistance from A to C
* ============================================================================
* rload.spice -- LCMFB resistor and range switch in each range
* ============================================================================

.param rng=1 vcm=0.9 cload=10p
* operating points alone, so the behavioural gate level of sar_sampler serves
.include closed_loop.inc

XBIAS vdd 0 ibias rng_in vdd vbp vbn vbpc vbnc fast fast_b pd pd_b amidra_bias

* ----------------------------------------------------------------------------
* Load copy with C swept around the buffer's own level
* ----------------------------------------------------------------------------

* B sits on C, so R_b carries no current. The M6 drain current also enters
* A, so the resistor current is read inside the resistor model.
XLOAD vdd 0 a b c fast fast_b amidra_load
VC    c      0 0.9
VA    a      c 10m
VB    b      c 0

.control
op
let c_level = v(xdut.xcore.c)
foreach offset -0.05 0 0.05
  let level = op1.c_level + $offset
  alter vc = $&level
  op
  let rac_kohm = (v(a) - v(c))/abs(@r.xload.xrfa.rhead[i])/1e3
  let switch_pct = (v(xload.ma) - v(c))/(v(a) - v(xload.ma))*100
  echo rac_kohm = $&rac_kohm
  echo switch_pct = $&switch_pct
end
.endc
.end
