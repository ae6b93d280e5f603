* bias testbench
* ============================================================================
* bias.spice -- bias block currents, cascode margins and decode
* ============================================================================

.include ../spice/amidra_bias.spice

.param rng=1

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

* Every source ramps up from zero over 1 us, so the bias has to come up from
* IBIAS alone and no operating point is assumed.
Vdd      vdd       0    pwl(0 0 1u {vdd})
Vdd_bias vdd       vddb 0
Vaux     aux       0    pwl(0 0 1u 1.8)
Iref     aux       ibias pwl(0 0 1u 1u)
Vsel     range_sel 0    pwl(0 0 1u {rng*vdd})

Xbias vddb 0 ibias range_sel vddb vbp vbn vbpc vbnc fast_line fast_b_line pd pd_b amidra_bias

* ----------------------------------------------------------------------------
* Core current sources and sinks
* ----------------------------------------------------------------------------

Xsrc1  src1  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsrc2  src2  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vsrc1  src1  0   pwl(0 0 1u 1.2)
Vsrc2  src2  0   pwl(0 0 1u 1.2)

Xsink1 sink1 vbn 0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xsink2 sink2 vbn 0   0   sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58
Vsink1 sink1 0   pwl(0 0 1u 0.6)
Vsink2 sink2 0   pwl(0 0 1u 0.6)

* ----------------------------------------------------------------------------
* Output stage PMOS stack, M7 and M7c
* ----------------------------------------------------------------------------

* The M7 gate is servoed so that the stack carries the Ib drawn by Xload7
* with its drain held within 10 mV of 1.05 V, as the core loop does. Cout7
* sets the dominant pole of that servo loop.
Xm7     mid7  gate7 vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm7c    out7  vbpc  mid7 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
Xload7  out7  vbn   0    0   sky130_fd_pr__nfet_01v8 w=2  l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  m=2
Bservo7 gate7 0     v = max(0, min(v(vdd), v(vdd) - 0.9 + 50*(v(out7) - 1.05)))
Cout7   out7  0     100p

* ----------------------------------------------------------------------------
* Output stage NMOS mirror, M9 and M10 with cascodes
* ----------------------------------------------------------------------------

Xfeed9  gate9 vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm9c    gate9 vbnc  mid9  0   sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm9     mid9  gate9 0     0   sky130_fd_pr__nfet_01v8 w=8 l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm10c   out10 vbnc  mid10 0   sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm10    mid10 gate9 0     0   sky130_fd_pr__nfet_01v8 w=8 l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
Vout10  out10 0     pwl(0 0 1u 0.75)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Figures are averaged over the last 1 us. Margins are taken against a fixed
* 100 mV saturation voltage. The model's vdsat of M7 and M10 reaches about
* 140 mV in the hot corners of the fast range, so there the margins read up
* to 40 mV optimistic.
.tran 10n 20u

.control
run
linearize
let last  = length(time) - 1
let first = last - 100

let idd_ua           =  mean(i(vdd_bias)[first,last]) * 1e6
let ib_ua            =  mean(i(vsrc1)[first,last]) * 1e6
let ils_ua           = -mean(i(vsink1)[first,last]) * 1e6
let i10_ua           = -mean(i(vout10)[first,last]) * 1e6
let vsd7_mv          =  mean(v(vdd)[first,last] - v(mid7)[first,last]) * 1e3
let vsd7_margin_mv   =  vsd7_mv - 100
let vsd7c_margin_mv  =  mean(v(mid7)[first,last] - v(out7)[first,last]) * 1e3 - 100
let vds10_mv         =  mean(v(mid10)[first,last]) * 1e3
let vds10_margin_mv  =  vds10_mv - 100
let vds10c_margin_mv =  mean(v(out10)[first,last] - v(mid10)[first,last]) * 1e3 - 100
let vfast            =  mean(v(fast_line)[first,last])
let vfast_b          =  mean(v(fast_b_line)[first,last])
let vibias           =  mean(v(ibias)[first,last])
let vbpc             =  mean(v(vbpc)[first,last])
let vbnc             =  mean(v(vbnc)[first,last])

echo idd_ua = $&idd_ua
echo ib_ua = $&ib_ua
echo ils_ua = $&ils_ua
echo i10_ua = $&i10_ua
echo vsd7_mv = $&vsd7_mv
echo vsd7_margin_mv = $&vsd7_margin_mv
echo vsd7c_margin_mv = $&vsd7c_margin_mv
echo vds10_mv = $&vds10_mv
echo vds10_margin_mv = $&vds10_margin_mv
echo vds10c_margin_mv = $&vds10c_margin_mv
echo vfast = $&vfast
echo vfast_b = $&vfast_b
echo vibias = $&vibias
echo vbpc = $&vbpc
echo vbnc = $&vbnc
.endc

.end
