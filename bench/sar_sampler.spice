* ============================================================================
* sar_sampler.spice -- SAR sampling switch and capacitor
* ============================================================================

* sar_switches holds the sampling switch, the preset switch and the sampling
* capacitor, with the NMOS gate of the sampling switch as the port GATE.
* sar_sampler drives that gate from a behavioural level with a defined DC
* value, for the benches that close the switch from t = 0 or run AC. The
* function bench drives it from the transistor bootstrap of
* sar_bootstrap.spice.

.subckt sar_switches IN TOP VDD VSS GATE SAMPLE PRESET VPRESET params: cload=10p

* ----------------------------------------------------------------------------
* Sampling switch
* ----------------------------------------------------------------------------

* With plain VSS/VDD gate levels both halves sit near threshold around 0.9 V
* at ss, so the gate would need about 65 um per device to hold 500 Ohm at
* 1.45 V. The NMOS gate is therefore bootstrapped to about V(IN) + VDD while
* SAMPLE is high and held at VSS while it is low, as the SAR's own bootstrap
* does.

* 200 Ohm worst at ss, 1.45 V, 70 C with the behavioural gate level (make ron)
XMsn  IN     GATE       TOP  VSS  sky130_fd_pr__nfet_01v8_lvt
+     w=6    l=0.15     ad=1.74  as=1.74  pd=12.58  ps=12.58
* matches the NMOS width, helps above 0.9 V
XMsp  IN     sample_b   TOP  VDD  sky130_fd_pr__pfet_01v8_lvt
+     w=6    l=0.35     ad=1.74  as=1.74  pd=12.58  ps=12.58

* PMOS gate inverter
* drives 2 um2 of gate in about 0.1 ns
XMin  sample_b  SAMPLE  VSS  VSS  sky130_fd_pr__nfet_01v8
+     w=1    l=0.15     ad=0.29  as=0.29  pd=2.58   ps=2.58
XMip  sample_b  SAMPLE  VDD  VDD  sky130_fd_pr__pfet_01v8
+     w=2    l=0.15     ad=0.58  as=0.58  pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Preset switch
* ----------------------------------------------------------------------------

* 1.6 kOhm worst, 20 pF settles to 0.1 mV in 0.3 us
XMpn  VPRESET  PRESET    TOP  VSS  sky130_fd_pr__nfet_01v8_lvt
+     w=20   l=0.15     ad=5.8   as=5.8   pd=40.58  ps=40.58
XMpp  VPRESET  preset_b  TOP  VDD  sky130_fd_pr__pfet_01v8_lvt
+     w=20   l=0.35     ad=5.8   as=5.8   pd=40.58  ps=40.58

* PMOS gate inverter
* drives 7 um2 of gate in about 0.2 ns
XMjn  preset_b  PRESET  VSS  VSS  sky130_fd_pr__nfet_01v8
+     w=1    l=0.15     ad=0.29  as=0.29  pd=2.58   ps=2.58
XMjp  preset_b  PRESET  VDD  VDD  sky130_fd_pr__pfet_01v8
+     w=2    l=0.15     ad=0.58  as=0.58  pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Sampling capacitor
* ----------------------------------------------------------------------------

* Square MIM plate of 2 fF/um2. The width is trimmed by the 0.15 um edge
* growth of the typical model, so the plate holds cload exactly at tt.
XCs   TOP  VSS  sky130_fd_pr__cap_mim_m3_1
+     w={sqrt(cload / 2e-15) - 0.15}  l={sqrt(cload / 2e-15) - 0.15}

.ends sar_switches

.subckt sar_sampler IN TOP VDD VSS SAMPLE PRESET VPRESET params: cload=10p

* ----------------------------------------------------------------------------
* Behavioural gate level
* ----------------------------------------------------------------------------

* V(IN) + VDD scaled by SAMPLE, so it follows the 1 ns SAMPLE edges and has
* a defined DC value. It reaches the gate through a plain 2 kOhm resistor so
* that the gate sees real edges. The divisor is kept above 0.1 V to avoid a
* division by zero while VDD ramps up.
Bboot       boot       VSS  V = (V(IN,VSS) + V(VDD,VSS))
+                           * min(max(V(SAMPLE,VSS) / max(V(VDD,VSS), 0.1), 0), 1)
Rboot       boot       gate  2k

Xsw   IN  TOP  VDD  VSS  gate  SAMPLE  PRESET  VPRESET  sar_switches  cload={cload}

.ends sar_sampler
