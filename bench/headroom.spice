AMIDRA headroom of the signal-path devices
* ============================================================================
* headroom.spice -- drain headroom margins at the input range ends
* ============================================================================

.param rng=1 vcm=0.9 cload=10p

* Every device of the path is in weak or moderate inversion at rest, so one
* saturation voltage of 100 mV is taken for each and the margin is read from
* node voltages. The saturation voltage is an estimate, not a model output.
.param vdsat=0.1

* switch closed from t = 0, so the behavioural gate level of sar_sampler serves
.include closed_loop.inc

* carries the saturation voltage into the control block, in mV
RSAT  sat    0 {vdsat*1e3}

.control
tran 10n 20u 0 10n
let vdsat = @rsat[resistance]*1e-3
let last = length(v(out)) - 1

* drain-source voltages
let vds_m1   = v(xdut.xcore.a)[last] - v(xdut.xcore.x_b)[last]
let vds_m2   = v(xdut.xcore.b)[last] - v(xdut.xcore.x_a)[last]
let vds_m3a  = v(xdut.xcore.xfa.y)[last] - v(xdut.xcore.x_a)[last]
let vds_m3b  = v(xdut.xcore.xfb.y)[last] - v(xdut.xcore.x_b)[last]
let vds_m4a  = v(xdut.xcore.x_a)[last]
let vds_m4b  = v(xdut.xcore.x_b)[last]
let vsd_iba  = v(vdd)[last] - v(xdut.xcore.xfa.y)[last]
let vsd_ibb  = v(vdd)[last] - v(xdut.xcore.xfb.y)[last]
let vsd_m7   = v(vdd)[last] - v(xdut.xcore.xos.p7)[last]
let vsd_m7c  = v(xdut.xcore.xos.p7)[last] - v(out)[last]
let vsd_m8   = v(vdd)[last] - v(xdut.xcore.xos.p8)[last]
let vds_m10  = v(xdut.xcore.xos.n10)[last]
let vds_m10c = v(out)[last] - v(xdut.xcore.xos.s10)[last]
let vds_m9   = v(xdut.xcore.xos.n9)[last]

* smallest margin
let drops = vector(14)
let drops[0]  = vds_m1
let drops[1]  = vds_m2
let drops[2]  = vds_m3a
let drops[3]  = vds_m3b
let drops[4]  = vds_m4a
let drops[5]  = vds_m4b
let drops[6]  = vsd_iba
let drops[7]  = vsd_ibb
let drops[8]  = vsd_m7
let drops[9]  = vsd_m7c
let drops[10] = vsd_m8
let drops[11] = vds_m10
let drops[12] = vds_m10c
let drops[13] = vds_m9
let margin_mv = (vecmin(drops) - vdsat)*1e3
print vds_m1 vds_m2 vds_m3a vds_m3b vds_m4a vds_m4b vsd_iba vsd_ibb vsd_m7 vsd_m7c vsd_m8 vds_m10 vds_m10c vds_m9
echo margin_mv = $&margin_mv
.endc
.end
