Known device currents for the device current measurement
* ============================================================================
* devices_known.spice -- three diode-connected devices on ideal sources
* ============================================================================

* IA, IB and IC hold M1, M2 and M3 of amidra_case at 3, 5 and 7 uA, and the
* second block swaps the currents of M1 and M3. M1 is two fingers of 1 and
* 3 um whose drain and source are written in opposite orders, and order
* swaps the two widths. M3 is of the model of M1 on another gate, and M2 is
* the one PMOS.
* garble 1 leaves out the block labels, 2 the end line of the first block,
* and 3 replaces the first block by a copy with an unreadable id. The
* measurement must then fail.
.param order=0 garble=0
.param width_a={order > 0.5 ? 3 : 1}
.param width_b={order > 0.5 ? 1 : 3}

* ----------------------------------------------------------------------------
* Case cell
* ----------------------------------------------------------------------------

.subckt amidra_case VDD VSS NA PB NC
XM1A NA  NA  VSS VSS sky130_fd_pr__nfet_01v8 w={width_a} l=1
XM1B VSS NA  NA  VSS sky130_fd_pr__nfet_01v8 w={width_b} l=1
XM2  PB  PB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
XM3  NC  NC  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends amidra_case

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

VDD   vdd    0 {vdd}
IA    vdd    na 3u
IB    pb     0  5u
IC    vdd    nc 7u
XCASE vdd    0  na pb nc amidra_case

* carries garble into the control block
RGARBLE ngarble 0 {garble + 1}

.control
let garble = @rgarble[resistance] - 1
op
if garble < 0.5 or garble > 1.5
  echo device currents op
end
if garble > 2.5 and garble < 3.5
  echo      device m.xcase.xm1a.msky130_ m.xcase.xm1b.msky130_ m.xcase.xm2.msky130_f
  echo          id           7.5e-07            2.25e-06           -5.0e-06
  echo      device m.xcase.xm3.msky130_f
  echo          id           7.0e-06x
else
  show m : id
end
if garble < 1.5 or garble > 2.5
  echo end of device currents
end

alter @ia[dc] = 7u
alter @ic[dc] = 3u
op
if garble < 0.5 or garble > 1.5
  echo device currents swap
end
show m : id
echo end of device currents
.endc
.end
