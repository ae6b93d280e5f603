AMIDRA output noise at the sampled node
* ============================================================================
* noise.spice -- noise on the SAR sampling capacitor, switch closed
* ============================================================================

.param rng=1 vcm=0.9 cload=10p
* switch closed from t = 0, so the behavioural gate level of sar_sampler serves
.include closed_loop.inc

* ngspice runs no noise analysis with KLU
.options sparse

.control
* VIN has no AC value of its own; the noise analysis needs one
alter vin acmag = 1
* up to 10 GHz: above 1 GHz the sampling switch and the capacitor still
* carry about 0.7 % of the noise power, above 10 GHz under 0.1 % (extracted,
* tt, fast range)
noise v(top) vin dec 20 1 10g 1

* RIN is the bench's source, not the buffer's, so its noise is left out;
* this gives the same figure as a noiseless RIN (noisy=0) at tt, fast range.
* The sampling switch stays in and is printed on its own. The group is the
* head and body of every poly resistor inside the buffer, named alike in the
* schematic and the extraction.
set noise_left_out = ( onoise_total_rin )
set noise_part = ( onoise_total.m.xsmp.xsw.xmsn.msky130_fd_pr__nfet_01v8_lvt
+                  onoise_total.m.xsmp.xsw.xmsp.msky130_fd_pr__pfet_01v8_lvt )
set noise_group = onoise_total_r.xdut.
set noise_group_ends = ( .rbody .rhead )
.include measure/noise.inc

echo noise_uv = $&noise_uv
echo switch_uv = $&noise_part_uv
echo res_share_pct = $&noise_group_pct
echo res_count = $&noise_group_count
echo tail_pct = $&noise_tail_pct
.endc
.end
