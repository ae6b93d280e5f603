* AMIDRA sampling switch on-resistance
* ============================================================================
* ron.spice -- Sampling and preset switch on-resistance
* ============================================================================

.include sar_sampler.spice

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

Vdd       vdd       0  {vdd}
Vhigh     high      0  {vdd}
Vin       in        0  0.9

* ----------------------------------------------------------------------------
* Switches under test
* ----------------------------------------------------------------------------

* Each top plate is held 5 mV above IN, so the source current gives Ron.
* DC sweep, so the behavioural gate level of sar_sampler, defined at DC, serves
Xsample   in  top_sample  vdd  0  high  0     in  sar_sampler  cload=10p
Esample   hold_sample  0  in  0  1
Vsample   hold_sample  top_sample  -5m

Xpreset   in  top_preset  vdd  0  0     high  in  sar_sampler  cload=10p
Epreset   hold_preset  0  in  0  1
Vpreset   hold_preset  top_preset  -5m

* ----------------------------------------------------------------------------
* Sweep over the SAR input range
* ----------------------------------------------------------------------------

.control
dc vin 0.75 1.05 0.05

if vecmin(i(vsample)) <= 0 or vecmin(i(vpreset)) <= 0
  echo error: a switch does not conduct
  quit 1
end

let ron        = 5m / i(vsample)
let ron_preset = 5m / i(vpreset)

let ron_max_ohm        = vecmax(ron)
let ron_min_ohm        = vecmin(ron)
let ron_at_0p90_ohm    = ron[3]
let ron_preset_max_ohm = vecmax(ron_preset)

echo ron_max_ohm = $&ron_max_ohm
echo ron_min_ohm = $&ron_min_ohm
echo ron_at_0p90_ohm = $&ron_at_0p90_ohm
echo ron_preset_max_ohm = $&ron_preset_max_ohm
.endc

.end
