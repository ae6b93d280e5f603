AMIDRA FVF loop stability
* ============================================================================
* fvf.spice -- FVF loops opened at their port pairs
* ============================================================================

.include ../spice/amidra.spice
.include sar_sampler.spice

.param rng=1 vcm=0.9 cload=10p

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

VDD   vdd    0 {vdd}
VAUX  aux    0 {vdd}
IREF  aux    ibias 1u
VRNG  rng_in 0 {rng*vdd}
VPRV  vpreset 0 0.9

* ----------------------------------------------------------------------------
* Bias and core joined as in the top cell
* ----------------------------------------------------------------------------

VIN   in     0 {vcm}
RIN   in     inp 1k
XBIAS vdd 0 ibias rng_in vdd vbp vbn vbpc vbnc fast fast_b pd pd_b amidra_bias
XCORE vdd 0 inp out out vbp vbn vbpc vbnc fast fast_b gd_a g_a gd_b g_b
+     pd pd_b vdd 0 amidra_core
* AC run, so the behavioural gate level of sar_sampler, defined at DC, serves
XSMP  out    top aux 0 aux 0 vpreset sar_sampler cload={cload}

* Routing of the top cell between the leaves: the extracted capacitance of
* each net in amidra less that in amidra_bias and amidra_core, rounded up
* (make pex)
CWVBP  vbp    0 7f
CWVBN  vbn    0 7f
CWVBPC vbpc   0 5f
CWVBNC vbnc   0 4f
CWFS   fast   0 2f
CWFSB  fast_b 0 3f
CWGDA  gd_a   0 3f
CWGDB  gd_b   0 3f

* ----------------------------------------------------------------------------
* Tian probes, each a series voltage and a shunt current on the M4 gate side
* ----------------------------------------------------------------------------

VTA   g_a    gd_a dc 0 ac 0
ITA   0      g_a  dc 0 ac 0
VTB   g_b    gd_b dc 0 ac 0
ITB   0      g_b  dc 0 ac 0

.control
* loop A, voltage then current injection
alter @vta[acmag] = 1
ac dec 40 10 10g
let tv = -v(gd_a)/v(g_a)
alter @vta[acmag] = 0
alter @ita[acmag] = 1
ac dec 40 10 10g
let tian_tv = ac1.tv
let tian_ti = i(vta)/(1 - i(vta))
.include measure/tian.inc
.include measure/margin.inc
echo loop_gain_db = $&margin_gain_db
echo ugf_mhz = $&margin_ugf_mhz
echo pm_deg = $&margin_pm_deg
alter @ita[acmag] = 0

* loop B
alter @vtb[acmag] = 1
ac dec 40 10 10g
let tv = -v(gd_b)/v(g_b)
alter @vtb[acmag] = 0
alter @itb[acmag] = 1
ac dec 40 10 10g
let tian_tv = ac3.tv
let tian_ti = i(vtb)/(1 - i(vtb))
.include measure/tian.inc
.include measure/margin.inc
echo loop_gain_db = $&margin_gain_db
echo ugf_mhz = $&margin_ugf_mhz
echo pm_deg = $&margin_pm_deg
.endc
.end
