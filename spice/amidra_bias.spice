* ============================================================================
* amidra_bias.spice -- bias currents, cascode lines and range decode
* ============================================================================

.subckt amidra_bias VDD VSS IBIAS RNG EN VBP VBN VBPC VBNC FAST FAST_B PD PD_B

* ----------------------------------------------------------------------------
* Range decode
* ----------------------------------------------------------------------------

Xinv_b_p FAST_B RNG    VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ static decode, minimum size
Xinv_b_n FAST_B RNG    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static decode, minimum size
Xinv_p   FAST   FAST_B VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ static decode, minimum size
Xinv_n   FAST   FAST_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static decode, minimum size

* ----------------------------------------------------------------------------
* Enable decode
* ----------------------------------------------------------------------------

* L=0.5, because minimum inverters leak about 50 nA each at ff, 85 C
Xpd_p    PD     EN     VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
Xpd_n    PD     EN     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdb_p   PD_B   PD     VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
Xpdb_n   PD_B   PD     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

* The IBIAS clamp sinks the reference current to VSS, which holds every
* mirror gate low. L=0.5 keeps each clamp's leakage low while it is off.
Xcl_ib   IBIAS  PD     VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58   $ 1 uA at a few mV
Xcl_vp   VBP    PD_B   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58   $ every PMOS source off
Xcl_vpc  VBPC   PD_B   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58   $ every PMOS cascode off
Xcl_vn   VBN    PD     VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58   $ every NMOS sink off
Xcl_vnc  VBNC   PD     VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58   $ every NMOS cascode off

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------

* Ratios are built from one W=2 L=2 unit, because the kit's current per micron
* moves by up to 25 % between widths. Each range switch sits on a segment
* drain, so it adds no source degeneration. Every m= group also carries
* mult=, the kit's own divisor of its mismatch draw. Without it the group
* shares one draw of a single unit, which tripled the spread of the supply
* current over the mismatch samples. LVS drops mult.
Xref       IBIAS      IBIAS VSS        VSS sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8  mult=8  $ unit W=2 L=2, 1 uA in eight
Xmaster_lo VBP        IBIAS VSS        VSS sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6  mult=6  $ 0.75 uA, Ib/2 in low power
Xmaster_hi master_seg IBIAS VSS        VSS sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=42 mult=42 $ 6 uA with the above, Ib/2 fast
Xmaster_sw VBP        FAST  master_seg VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ L=0.5 keeps off leakage low
Xcasp_lo   VBPC       IBIAS VSS        VSS sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3  mult=3  $ 0.375 uA, Ib/4 in low power
Xcasp_hi   casp_seg   IBIAS VSS        VSS sky130_fd_pr__nfet_01v8 w=2 l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=21 mult=21 $ 3 uA with the above, Ib/4 fast
Xcasp_sw   VBPC       FAST  casp_seg   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ L=0.5 keeps off leakage low

* ----------------------------------------------------------------------------
* Source and sink lines
* ----------------------------------------------------------------------------

* The master diode is two core source units in series, because a single W=4
* device carries well over half the current of a W=8 one in this kit.
Xmaster_p1 master_mid VBP VDD        VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ copy of a core source
Xmaster_p2 VBP        VBP master_mid VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ two in series give Ib/2
Xsink_p1   sink_mid   VBP VDD        VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ copy of a core source
Xsink_p2   VBN        VBP sink_mid   VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ two in series give Ib/2
Xsink_d    VBN        VBN VSS        VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58    $ copy of a core sink

* ----------------------------------------------------------------------------
* Cascode lines
* ----------------------------------------------------------------------------

* Each line is a long-L diode at Ib/4 whose V_GS exceeds that of the matching
* core cascode at Ib by about 0.2 V. That difference is the V_SD of M7, or the
* V_DS of M9 and M10. A second diode is switched in parallel in the fast
* range, because the offset of a single diode grows with current.

* VBPC
Xcasp_d_lo VBPC       VBPC VDD  VDD sky130_fd_pr__pfet_01v8 w=2.2  l=8   ad=0.638 as=0.638 pd=4.98  ps=4.98    $ L=8 lifts V_SG over M7c, W splits the low-power headroom of M7 and M7c
* The fast segment is short and narrow, so its V_SG falls with temperature
* and from ss to ff nearly as fast as that of M7c, which keeps M7c out of
* the triode region at ff, 85 C, 1.6 V. Its gate area is small, so the MIM
* capacitor holds VBPC against the kick of M7c and M8c on the rising edge.
Xcasp_d_hi casp_d_seg VBPC VDD  VDD sky130_fd_pr__pfet_01v8 w=0.55 l=1.5 ad=0.16  as=0.16  pd=1.68  ps=1.68    $ carries most of Ib/4 in the fast range
Xcasp_d_sw casp_d_seg FAST VBPC VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ L=0.5 keeps off leakage low
Xcasp_c    VBPC       VDD           sky130_fd_pr__cap_mim_m3_1 w=40 l=25.6                                        $ about 2 pF

* VBNC
Xcasn_p1   casn_mid1  VBP  VDD        VDD sky130_fd_pr__pfet_01v8 w=8    l=1   ad=2.32   as=2.32   pd=16.58 ps=16.58   $ copy of a core source
Xcasn_p2   casn_mid2  VBP  casn_mid1  VDD sky130_fd_pr__pfet_01v8 w=8    l=1   ad=2.32   as=2.32   pd=16.58 ps=16.58   $ four in series give Ib/4
Xcasn_p3   casn_mid3  VBP  casn_mid2  VDD sky130_fd_pr__pfet_01v8 w=8    l=1   ad=2.32   as=2.32   pd=16.58 ps=16.58   $ four in series give Ib/4
Xcasn_p4   VBNC       VBP  casn_mid3  VDD sky130_fd_pr__pfet_01v8 w=8    l=1   ad=2.32   as=2.32   pd=16.58 ps=16.58   $ four in series give Ib/4
Xcasn_d_lo VBNC       VBNC VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ L=8 lifts V_GS about 0.2 V over M9c
Xcasn_d_hi casn_d_seg VBNC VSS        VSS sky130_fd_pr__nfet_01v8 w=1.1  l=8   ad=0.319  as=0.319  pd=2.78  ps=2.78    $ holds the offset at 12 uA
Xcasn_d_sw VBNC       FAST casn_d_seg VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ L=0.5 keeps off leakage low

.ends amidra_bias
