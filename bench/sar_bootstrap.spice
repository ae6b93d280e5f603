* ============================================================================
* sar_bootstrap.spice -- SAR sampler with a transistor bootstrap
* ============================================================================

* For the function bench alone, which has hold and sample phases. Needs
* sar_sampler.spice (sar_switches) included before it.

.subckt sar_bootstrap IN VDD VSS SAMPLE GATE params: cboot=2p

* ----------------------------------------------------------------------------
* Bootstrap capacitor
* ----------------------------------------------------------------------------

* In hold the top plate T charges to VDD and the bottom plate B sits at VSS.
* While sampling, B is switched onto IN and T drives GATE, so GATE sits near
* V(IN) + VDD, less the share of the gate load. With 2 pF GATE stayed at
* least 1.72 V above IN at tt (1.8 V) and 1.56 V at ss_cold (1.6 V),
* boot_min_v of `signoff sim signoff/amidra.toml function --corner tt` and
* `--corner ss_cold` on the schematic. Square MIM plate, trimmed by the
* 0.15 um edge growth of the typical model as the sampling capacitor is.
XCb   t    b    sky130_fd_pr__cap_mim_m3_1
+     w={sqrt(cboot / 2e-15) - 0.15}  l={sqrt(cboot / 2e-15) - 0.15}

* wire loads, and on T the n-wells of its three pfets, estimated, not drawn
CWT   t    VSS  20f
CWG   GATE VSS  10f

* ----------------------------------------------------------------------------
* Hold phase
* ----------------------------------------------------------------------------

* SAMPLE inverted, drives the hold switches
XMhn  hold  SAMPLE  VSS  VSS  sky130_fd_pr__nfet_01v8
+     w=1    l=0.15     ad=0.29  as=0.29  pd=2.58   ps=2.58
XMhp  hold  SAMPLE  VDD  VDD  sky130_fd_pr__pfet_01v8
+     w=2    l=0.15     ad=0.58  as=0.58  pd=4.58   ps=4.58

* charges T to VDD while GATE is low, off while GATE follows T; long, as
* XMx is, because T droops by the leakage of both while sampling
XMc   VDD   GATE    t    t    sky130_fd_pr__pfet_01v8
+     w=2    l=0.5      ad=0.58  as=0.58  pd=4.58   ps=4.58

* holds B at VSS
XMb   b     hold    VSS  VSS  sky130_fd_pr__nfet_01v8
+     w=2    l=0.15     ad=0.58  as=0.58  pd=4.58   ps=4.58

* pulls GATE to VSS; the upper device, gated by VDD, shares the voltage of
* GATE with the lower one while GATE is above VDD
XMg1  GATE  VDD     g_mid  VSS  sky130_fd_pr__nfet_01v8
+     w=4    l=0.15     ad=1.16  as=1.16  pd=8.58   ps=8.58
XMg2  g_mid hold    VSS    VSS  sky130_fd_pr__nfet_01v8
+     w=4    l=0.15     ad=1.16  as=1.16  pd=8.58   ps=8.58

* holds the gate of XMt at T while GATE is low
XMx   x     GATE    t    t    sky130_fd_pr__pfet_01v8
+     w=1    l=0.5      ad=0.29  as=0.29  pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Sample phase
* ----------------------------------------------------------------------------

* pulls the gate of XMt to B, at VSS when SAMPLE rises, so T reaches GATE;
* XMx turns off as GATE rises. B then follows IN, which keeps the
* drain-source voltage of XMx near VDD rather than V(IN) + VDD.
XMs   x     SAMPLE  b    VSS  sky130_fd_pr__nfet_01v8
+     w=2    l=0.15     ad=0.58  as=0.58  pd=4.58   ps=4.58

* connects T to GATE
XMt   GATE  x       t    t    sky130_fd_pr__pfet_01v8
+     w=2    l=0.15     ad=0.58  as=0.58  pd=4.58   ps=4.58

* connects B to IN, gated by GATE so its gate-source voltage is near VDD
XMi   IN    GATE    b    VSS  sky130_fd_pr__nfet_01v8_lvt
+     w=2    l=0.15     ad=0.58  as=0.58  pd=4.58   ps=4.58

.ends sar_bootstrap

.subckt sar_sampler_boot IN TOP VDD VSS SAMPLE PRESET VPRESET params: cload=10p
Xboot IN  VDD  VSS  SAMPLE  gate  sar_bootstrap
Xsw   IN  TOP  VDD  VSS  gate  SAMPLE  PRESET  VPRESET  sar_switches  cload={cload}
.ends sar_sampler_boot
