Known resistor chain into a capacitor for the noise measurement
* ============================================================================
* noise_known.spice -- five resistors in series into 10 pF
* ============================================================================

* Five resistors in series drive 10 pF from VIN: the source RIN of 1 kOhm,
* the group inside XDUT (head 500 Ohm, body 1.5 kOhm, and a 1 kOhm wire that
* is not of the group) and the part RSW of 1 kOhm. Each sees the same
* transfer to the capacitor, so each gives its resistance's share of kT/C.
* garble breaks one input at a time, and the figures that need it must then
* fail: 1 makes RIN noiseless, so that it has no generator, 2 the group, 3
* the part, 4 shrinks the capacitor to 1 fF, which leaves the spectrum flat
* up to 10 GHz, 5 runs the analysis without its summary, and 6 shrinks the
* capacitor to 100 fF, which leaves more than 1 % of the power above 10 GHz.
.param garble=0
.param rin_noisy={garble > 0.5 && garble < 1.5 ? 0 : 1}
.param group_noisy={garble > 1.5 && garble < 2.5 ? 0 : 1}
.param part_noisy={garble > 2.5 && garble < 3.5 ? 0 : 1}
.param cs={garble > 3.5 && garble < 4.5 ? 1f : (garble > 5.5 ? 100f : 10p)}

* ----------------------------------------------------------------------------
* Chain from VIN to the capacitor
* ----------------------------------------------------------------------------

.subckt known_group a b params: noisy=1
rhead a  mid 500 noisy={noisy}
rbody mid wire 1.5k noisy={noisy}
rwire wire b 1k
.ends known_group

VIN   in     0 dc 0
RIN   in     a   1k noisy={rin_noisy}
XDUT  a      b   known_group noisy={group_noisy}
RSW   b      top 1k noisy={part_noisy}
CS    top    0   {cs}

* carries garble into the control block
RGARBLE ngarble 0 {garble + 1}

.options sparse

.control
alter vin acmag = 1
if @rgarble[resistance] > 5.5 and @rgarble[resistance] < 6.5
  noise v(top) vin dec 20 1 10g
else
  noise v(top) vin dec 20 1 10g 1
end
set noise_left_out = ( onoise_total_rin )
set noise_part = ( onoise_total_rsw )
set noise_group = onoise_total_r.xdut.
set noise_group_ends = ( .rbody .rhead )
.include ../../bench/measure/noise.inc
echo noise_uv = $&noise_uv
echo switch_uv = $&noise_part_uv
echo res_share_pct = $&noise_group_pct
echo res_count = $&noise_group_count
.endc
.end
