AMIDRA input chopper on-resistance
* ============================================================================
* ron_chop.spice -- S_in on-resistance over the SAR input range
* ============================================================================

.include ../spice/amidra_chop_in.spice

* ----------------------------------------------------------------------------
* Supplies and phase levels
* ----------------------------------------------------------------------------

Vdd   vdd   0  {vdd}
Vin   in    0  0.9

* ----------------------------------------------------------------------------
* Both phases, each gate's far end held 5 mV below its input
* ----------------------------------------------------------------------------

* Phase A: INP to IN_A and INN to IN_B. Phase B: INP to IN_B and INN to IN_A.
* The gates of the inverters are levels here, since only R_on is measured.
XSA   vdd  0  in  in  a_a  a_b  vdd  0    0    vdd  amidra_chop_in
XSB   vdd  0  in  in  b_a  b_b  0    vdd  vdd  0    amidra_chop_in
Eaa   hold_aa  0  in  0  1
Vaa   hold_aa  a_a  -5m
Eab   hold_ab  0  in  0  1
Vab   hold_ab  a_b  -5m
Eba   hold_ba  0  in  0  1
Vba   hold_ba  b_a  -5m
Ebb   hold_bb  0  in  0  1
Vbb   hold_bb  b_b  -5m

* ----------------------------------------------------------------------------
* Sweep over the SAR input range
* ----------------------------------------------------------------------------

.control
dc vin 0.75 1.05 0.01

if vecmin(i(vaa)) <= 0 or vecmin(i(vab)) <= 0 or vecmin(i(vba)) <= 0 or vecmin(i(vbb)) <= 0
  echo error: a chopper gate does not conduct
  quit 1
end

let worst = vector(4)
let worst[0] = 5m / vecmin(i(vaa))
let worst[1] = 5m / vecmin(i(vab))
let worst[2] = 5m / vecmin(i(vba))
let worst[3] = 5m / vecmin(i(vbb))
let ron_chop_ohm = vecmax(worst)
echo ron_chop_ohm = $&ron_chop_ohm
.endc

.end
