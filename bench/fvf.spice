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
XBIAS vdd 0 ibias rng_in vbp vbn vbpc vbnc fast fast_b amidra_bias
XCORE vdd 0 inp out out vbp vbn vbpc vbnc fast fast_b gd_a g_a gd_b g_b
+     amidra_core
XSMP  out    top aux 0 aux 0 vpreset sar_sampler cload={cload}

* wire loads as in the top cell
CWVBP  vbp    0 20f
CWVBN  vbn    0 20f
CWVBPC vbpc   0 20f
CWVBNC vbnc   0 20f
CWFS   fast   0 15f
CWFSB  fast_b 0 15f
CWGDA  gd_a   0 10f
CWGDB  gd_b   0 10f

* ----------------------------------------------------------------------------
* Tian probes, each a series voltage and a shunt current on the M4 gate side
* ----------------------------------------------------------------------------

VTA   g_a    gd_a dc 0 ac 0
ITA   0      g_a  dc 0 ac 0
VTB   g_b    gd_b dc 0 ac 0
ITB   0      g_b  dc 0 ac 0

.control
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(driver)/v(gate), Ti = i(VT)/(1 - i(VT))

* loop A
alter @vta[acmag] = 1
ac dec 40 10 10g
let tv = -v(gd_a)/v(g_a)
alter @vta[acmag] = 0
alter @ita[acmag] = 1
ac dec 40 10 10g
let ti = i(vta)/(1 - i(vta))
let loop_a = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter @ita[acmag] = 0

* loop B
alter @vtb[acmag] = 1
ac dec 40 10 10g
let tv = -v(gd_b)/v(g_b)
alter @vtb[acmag] = 0
alter @itb[acmag] = 1
ac dec 40 10 10g
let ti = i(vtb)/(1 - i(vtb))
let loop_b = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)

* margins
let magnitude_a = db(ac2.loop_a)
let phase_a = 180/pi*cph(ac2.loop_a)
let magnitude_b = db(loop_b)
let phase_b = 180/pi*cph(loop_b)
meas ac m_gain_a find magnitude_a at=10
meas ac m_phase_a find phase_a when magnitude_a=0
meas ac m_gain_b find magnitude_b at=10
meas ac m_phase_b find phase_b when magnitude_b=0
let pm_a = 180 + m_phase_a
let pm_b = 180 + m_phase_b
echo loop_gain_db = $&m_gain_a
echo pm_deg = $&pm_a
echo loop_gain_db = $&m_gain_b
echo pm_deg = $&pm_b
.endc
.end
