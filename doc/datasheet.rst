.. ============================================================================
.. datasheet.rst -- AMIDRA unity-gain buffer datasheet
.. ============================================================================

====================================================
AMIDRA Super Class AB Unity-Gain Buffer, SKY130
====================================================

1. Description
==============

AMIDRA is a unity-gain buffer in the SKY130 PDK that drives the 10 pF
sampling capacitor of a 10-bit SAR converter. The input is a low-threshold
NMOS pair cross-coupled through two flipped voltage followers (FVF), loaded
by a PMOS pair with local common-mode feedback (LCMFB) through two matched
resistors, and followed by a cascoded class AB output stage. A large input
step drives the input pair far from its quiescent point, so the output
current grows with the square of the step while the quiescent current stays
low. The RNG pin selects one of two ranges: a fast range for acquisition and
a low-power range for the time between conversions.

Features:

* settles a full-scale 300 mV step on 10 pF to 0.1 % in 64 ns (tt) and at
  most 81 ns over the four sign-off corners, on the extracted layout
* 104 uA quiescent current in the fast range and 13.4 uA in the low-power
  range (tt)
* 1.6 to 1.98 V supply, -40 to 85 C, 0.75 to 1.05 V signal range
* 1 uA reference current, every bias derived from it
* chopped offset mode with its sequencer: the pair mean of two conversions
  has an offset sigma of 11.3 uV against 1.99 mV unchopped (tt)
* power-down pin EN: 0.7 nA with EN low (tt), awake within 1.8 us (fast
  range) and 7.7 us (low-power range) at every corner
* 80.7 x 166.9 um (13465 um2) drawn in Magic from the PDK's generators, with
  a LEF abstract
* continuous-time Verilog-A model for OpenVAF, fitted to the transistors at
  each corner

2. Pins
=======

The cell has ten pins.

+-------+-----------+------------------------------+-----------------------------------+
| Pin   | Direction | Level                        | Function                          |
+=======+===========+==============================+===================================+
| VDD   | supply    | 1.6 to 1.98 V                | supply                            |
+-------+-----------+------------------------------+-----------------------------------+
| VSS   | ground    | 0 V                          | ground and substrate              |
+-------+-----------+------------------------------+-----------------------------------+
| IBIAS | input     | 1 uA sunk, pin near 0.54 V   | reference current                 |
+-------+-----------+------------------------------+-----------------------------------+
| RNG   | input     | VSS or VDD                   | low: low-power range, high: fast  |
+-------+-----------+------------------------------+-----------------------------------+
| INP   | input     | 0.75 to 1.05 V               | signal input                      |
+-------+-----------+------------------------------+-----------------------------------+
| INN   | input     | tied to OUT                  | feedback input                    |
+-------+-----------+------------------------------+-----------------------------------+
| OUT   | output    | 0.75 to 1.05 V               | drives the sampling switch        |
+-------+-----------+------------------------------+-----------------------------------+
| EN    | input     | VSS or VDD                   | high: on, low: power-down         |
+-------+-----------+------------------------------+-----------------------------------+
| CHA   | input     | VSS or VDD                   | high: chopper phase A closed      |
|       |           |                              | (the plain buffer)                |
+-------+-----------+------------------------------+-----------------------------------+
| CHB   | input     | VSS or VDD                   | high: chopper phase B closed,     |
|       |           |                              | never together with CHA           |
+-------+-----------+------------------------------+-----------------------------------+

Without the chopped mode CHA is tied to VDD and CHB to VSS. In the chopped
mode both come from the sequencer amidra_seq (section 7.5).

3. Block diagram
================

The bias block derives every bias line and the range controls from IBIAS and
RNG, and decodes EN into the power-down lines PD and PD_B. The core holds the
input stage, the load and the output stage, with the output capacitor C_out
on OUT, and the power-down clamps of its own nodes.

::

                 +--------------+  VBP VBN VBPC VBNC   +------------------------------------+
 IBIAS (1 uA) -->| amidra_bias  |--------------------->|  amidra_core                       |
 RNG ----------->| range decode |  FAST FAST_B ------->|                                    |
 EN ------------>| clamps       |  PD PD_B ----------->|  clamps on G_A, G_B, C, M5 drains  |
                 +--------------+                      |  S_in: INP, INN -> IN_A, IN_B      |
 INP, INN -------------------------------------------->|  IN_A -> FVF a -X_a-> source of M2 |
 CHA, CHB -------------------------------------------->|  IN_B -> FVF b -X_b-> source of M1 |
                                                       |  M1 (IN_A), M2 (IN_B) -> A, B      |
                                                       |  LCMFB load M6a/b, R_a, R_b -> C   |
                                                       |  A -> M7, B -> M8, S_p cascodes    |
                                                       |  S_n, M9/M10 mirror -------> OUT   |
                                                       |  C_out on OUT                      |
                                                       +------------------------------------+

4. Operating conditions
=======================

The buffer is specified over the conditions below. The figures of section 5
were taken with the bootstrapped sampling switch of section 7.3, and their
Min and Max columns cover the four sign-off corners only, unless a row names
other conditions. Settling is slower elsewhere in these ranges (fast
transistors at -40 C and 1.6 V) and with a switch nearer 500 Ohm.

+--------------------------+-----------------------------------------------+
| Condition                | Range                                         |
+==========================+===============================================+
| Supply VDD               | 1.6 to 1.98 V                                 |
+--------------------------+-----------------------------------------------+
| Temperature              | -40 to 85 C                                   |
+--------------------------+-----------------------------------------------+
| Reference current IBIAS  | 1 uA, sunk by the pin                         |
+--------------------------+-----------------------------------------------+
| Signal range (INP, OUT)  | 0.75 to 1.05 V                                |
+--------------------------+-----------------------------------------------+
| Load                     | 10 pF through a sampling switch of at most    |
|                          | 500 Ohm (section 7.3)                         |
+--------------------------+-----------------------------------------------+
| Source impedance at INP  | 1 kOhm with 1 ns edges (testbench drive)      |
+--------------------------+-----------------------------------------------+

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, resistors
and capacitors high), ss_hot (1.6 V, 85 C, high) and ff_hot (1.98 V, 85 C,
low).

5. Electrical characteristics
=============================

The table gives the typical figure at tt and the least and greatest over the
four corners and, where a row has them, the 30 fixed-seed mismatch samples.
Every figure comes from the extracted layout (extracted) in the runs named
in section 5.1, unless it is marked schematic or model.

+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Parameter                         | Conditions               | Min    | Typ    | Max     | Unit | Source    |
+===================================+==========================+========+========+=========+======+===========+
| Settling to 0.1 %, fast range     | 0.75 to 1.05 V and back  | 53.2   | 63.7   | 80.2    | ns   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Settling to 0.1 %, low-power      | 0.75 to 1.05 V and back  | 469.4  | 477.3  | 614.3   | ns   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Settling, fast, VDD 1.45 V        | 0 and 70 C (stretch row) | 94.2   | 132.6  | 162.2   | ns   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Settling, fast, phase B           | 0.75 to 1.05 V and back  | 63.6   | 63.6   | 80.1    | ns   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Quiescent current, fast range     | VDD pin, switch closed   | 86.9   | 104.2  | 115.0   | uA   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Quiescent current, low-power      | VDD pin, switch closed   | 11.0   | 13.4   | 15.4    | uA   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Open-loop DC gain, fast range     | OUT 0.75 to 1.05 V       | 71.0   | 73.9   | 75.8    | dB   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Open-loop DC gain, low-power      | OUT 0.75 to 1.05 V       | 71.6   | 73.6   | 74.8    | dB   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Unity-gain frequency, fast        | 10 pF, 0.9 V             | 7.67   | 9.20   | 9.20    | MHz  | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Unity-gain frequency, low-power   | 10 pF, 0.9 V             | 1.05   | 1.42   | 1.55    | MHz  | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Phase margin, fast range          | 5 to 20 pF, both phases  | 63.6   | 74.0   | 82.7    | deg  | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Phase margin, low-power           | 5 to 20 pF, both phases  | 58.8   | 69.6   | 80.0    | deg  | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Phase margin, switch open         | C_out only, both ranges  | 48.2   | 49.0   | 55.8    | deg  | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| FVF loop phase margin             | each loop, both ranges   | 74.5   | 74.6   | 78.5    | deg  | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Input offset sigma, fast range    | 30 samples, 3 corners    |        | 1.99   | 2.09    | mV   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Input offset sigma, low-power     | 30 samples, 3 corners    |        | 1.86   | 1.96    | mV   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Pair offset sigma, fast range     | 30 samples, 3 corners    |        | 11.3   | 14.7    | uV   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Pair offset sigma, low-power      | 30 samples, 3 corners    |        | 11.4   | 14.0    | uV   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Input chopper on-resistance       | 0.75 to 1.05 V           | 162    | 470    | 1969    | Ohm  | schematic |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| VBPC kick of a swap               | at the next acquisition  | 1.16   | 1.42   | 2.65    | mV   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Peak load current, fast step      | worse edge               | 156.1  | 195.4  | 195.4   | uA   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Current efficiency, fast step     | peak load over VDD pin   |        | 0.371  |         |      | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Output noise, fast range          | 1 Hz to 10 GHz           | 51.7   | 60.5   | 71.8    | uV   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Output noise, low-power           | 1 Hz to 10 GHz           | 43.2   | 57.5   | 68.5    | uV   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Acquisition error at 300 ns       | against 3 us, plain and  | 0      | 0.0007 | 0.0020  | LSB  | extracted |
|                                   | chopped                  |        |        |         |      |           |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Drain headroom margin, fast       | OUT 0.75 and 1.05 V      | 60.7   | 110.3  | 194.4   | mV   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Load resistance A to C, fast      | C within 50 mV           | 12.0   | 13.5   | 16.0    | kOhm | schematic |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Load resistance A to C, low-power | C within 50 mV           | 84.0   | 93.8   | 108.6   | kOhm | schematic |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Model settling error              | fast range, each corner  | 4.8    | 6.5    | 26.3    | %    | model     |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Supply current, EN low            | both ranges, IBIAS on or | 0.0002 | 0.0007 | 0.054   | uA   | extracted |
|                                   | open                     |        |        |         |      |           |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Wake time, fast range             | EN rising to 0.3 mV      | 1.28   | 1.42   | 1.73    | us   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Wake time, low-power              | EN rising to 0.3 mV      | 5.05   | 5.67   | 7.69    | us   | extracted |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+
| Supply current, EN high, IBIAS    | not a supported state,   | 0.0003 | 0.34   | 2.59    | uA   | extracted |
| open                              | both ranges              |        |        |         |      |           |
+-----------------------------------+--------------------------+--------+--------+---------+------+-----------+

Where a row spans several loads or levels, the typical figure is the one at
10 pF and 0.9 V. The settling time is timed from the input edge to the last exit of the
sampled node from 0.3 mV around its own final value, the worse of both edges.
The quiescent current is the VDD pin current averaged from 5 to 6 us with the
sampling switch closed. The noise is integrated from ``.noise`` at the
sampled node, with the testbench's 1 kOhm source resistor left out. The
sampling switch is in the figure (12 uV at tt in the fast range), and the
poly resistors give 4.8 % of the noise power at tt. ngspice has no periodic
noise analysis, so this is an estimate of the noise that the sampling
capacitor holds. The acquisition error compares each 300 ns acquisition with
a 3 us acquisition of the same level after the same preset, in LSB of
0.293 mV. The load resistance rows drive a schematic copy of the load, which
is not drawn on its own. The off testbench (bench/off.spice) holds EN low
for 4 us with the sampling switch closed, averages the VDD pin current from
1 us to the end of that interval, and then raises EN. The wake time runs from
EN rising to the last exit of OUT from 0.3 mV around its own final value.
With IBIAS open it prints the VDD pin current 8 us (fast) or 24 us
(low-power) after EN rises instead.

5.1 Runs
--------

The figures come from the ``signoff run signoff/amidra.toml`` that ``make
test`` made in the clean-clone CI run of the chopped buffer on 2026-12-25,
with these exceptions. The spread of the quiescent current, the unity-gain
frequency and the typical gain and low-power phase margin at 0.9 V come from
the model testbench's transistor runs in that same sign-off run. The offset
sigma and the pair offset sigma at ss_cold and ff_hot come from ``make
mismatch`` (2026-12-25). The load resistance rows and the input chopper's
on-resistance are schematic figures of the same sign-off run, and the model
row is the model testbench's. Both phase margin rows include the phase-B
rows (pm_chop) and the 30 mismatch samples at tt.

6. Typical performance curves
=============================

Every curve below was made by ``make plots`` (scripts/plots.tcl) from
simulations of the extracted layout, except where the caption says model.

.. figure:: plots/amidra_step.png

   Settling of the sampled node after a 0.75 to 1.05 V step and back, both
   ranges, at tt and at the slowest corner of each range (scripts/plots.tcl).

.. figure:: plots/amidra_loop.png

   Loop gain and phase at tt, 0.9 V, 10 pF with the switch closed
   (scripts/plots.tcl).

.. figure:: plots/amidra_transfer.png

   Output current against differential input with OUT held at 0.9 V, at tt:
   the extracted transistors and the model fitted to them, both ranges
   (scripts/plots.tcl).

.. figure:: plots/amidra_supply.png

   VDD pin current and load current during the fast step at tt
   (scripts/plots.tcl).

.. figure:: plots/amidra_wake.png

   Wake from power-down at tt, both ranges: the distance of OUT from its
   final value and the VDD pin current, averaged over two time steps
   (scripts/plots.tcl).

.. figure:: plots/amidra_ron.png

   On-resistance of the sampling switch over the input range at the four
   corners, with the behavioural gate level (scripts/plots.tcl).

.. figure:: plots/amidra_noise.png

   Output noise density at the sampled node at tt, both ranges, including the
   testbench's 1 kOhm source resistor that the integrated figure leaves out
   (scripts/plots.tcl).

7. Application information
==========================

7.1 Reference current
---------------------

IBIAS must sink 1 uA from a current source to VDD. The pin is the gate and
drain of an NMOS diode and sits near 0.54 V at tt. Every bias line of the
buffer is a mirror of this current, so the quiescent current and the
settling time scale with it, and the buffer is off with IBIAS open.

7.2 Range control
-----------------

RNG selects the fast range when high and the low-power range when low. The
fast range must be selected at least 1 us before an acquisition starts,
which is what the function testbench does, so that the bias lines and the
load have settled. Between conversions RNG can be held low, and OUT then
follows INP within 0.293 mV peak to peak from 1 us after RNG falls (own row
lp_ripple).

7.3 Feedback and load
---------------------

INN must be tied to OUT next to the cell, because the buffer is
compensated for that connection and the resistance of a long wire would sit
inside the loop. The load was specified and verified as the SAR's sampling
switch into 10 pF of cap_mim_m3_1: a transmission gate of
nfet_01v8_lvt (6/0.15 um) and pfet_01v8_lvt (6/0.35 um) whose NMOS gate is
bootstrapped to about V(IN) + VDD while sampling. Its on-resistance stays
under 500 Ohm over 0.75 to 1.05 V. ``make ron`` gave at most 197 Ohm over the
corners and the crossings with the behavioural gate level, and the transistor
bootstrap of the function testbench held the gate at least 1.54 V above the
input on the extraction. With the switch open the buffer stays stable on its
own C_out (phase margin at least 48.2 deg at the sign-off corners and
45.2 deg at the crossings of ``make crossings``, on the extraction).

7.4 Power-down
--------------

EN high turns the buffer on. With EN low every mirror gate and bias line is
clamped, node C and the gates of both M4 are held, and a series switch opens
the drain of each level shifter, so the VDD pin draws only leakage: at most
0.054 uA over the corners (ff_hot) and 0.0007 uA at tt, with IBIAS
delivering or open. IBIAS may keep sinking its 1 uA, which then flows to VSS
through the clamp on the IBIAS node, and OUT floats, so the SAR's sampling
switch should be open. After EN rises, with RNG held, OUT is within 0.3 mV
of its final value after at most 1.73 us in the fast range and 7.69 us in
the low-power range (ss_cold is slowest). The VBPC line sets most of that
time, because it is held at VDD in power-down and falls by about 1.1 V at
Ib / 4 into its 2 pF hold capacitor on wake. Raise EN at least 3 us (fast)
or 15 us (low-power) before an acquisition.

EN high with IBIAS open is not a supported state. The buffer then drew 0.33
to 2.59 uA at tt and ff_hot and under 0.04 uA at ss_cold and ss_hot, with
OUT at neither INP nor a defined level.

7.5 Chopped offset mode
-----------------------

In the chopped mode the buffer swaps the polarity of its offset between two
acquisitions of the same level and reports the phase of each, so that the
SAR's back end can average each pair of conversions of a DC channel. Three
chopper sets swap the two halves of the signal path: transmission gates at
the inputs (S_in), four switched cascodes in place of M7c and M8c (S_p) and
four series switches at the NMOS mirror (S_n). Phase A is the plain buffer.
The mean of a pair had an offset sigma of 11.3 uV (fast) and
11.4 uV (low-power) over 30 fixed-seed samples at tt, against
1.99 and 1.86 mV in phase A alone (extracted, section 5.1).

The sequencer amidra_seq, synthesisable SystemVerilog hardened by the stock
OpenROAD flow on sky130_fd_sc_hd, drives CHA and CHB from the SAR's clock.
Its pins are listed below.

+--------+-----------+-----------------------------------------------------------+
| Pin    | Direction | Function                                                  |
+========+===========+===========================================================+
| CLK    | input     | the SAR's clock, at most 50 MHz                           |
+--------+-----------+-----------------------------------------------------------+
| RST_N  | input     | reset, asserted low at any time, released synchronously   |
+--------+-----------+-----------------------------------------------------------+
| CHOP   | input     | high: chopped mode, low: phase A held, synchronous to CLK |
+--------+-----------+-----------------------------------------------------------+
| SAMPLE | input     | the SAR's acquisition, high while its switch is closed,   |
|        |           | synchronous to CLK, changing 0.5 to 10 ns after a rising  |
|        |           | edge                                                      |
+--------+-----------+-----------------------------------------------------------+
| CHA    | output    | to the CHA pin of the buffer                              |
+--------+-----------+-----------------------------------------------------------+
| CHB    | output    | to the CHB pin of the buffer                              |
+--------+-----------+-----------------------------------------------------------+
| PHASE  | output    | phase of the acquisition in progress (0 A, 1 B)           |
+--------+-----------+-----------------------------------------------------------+

Reset opens both phases at once, and phase A closes on the first CLK edge
after release. At the first CLK edge with SAMPLE low after an acquisition
the closed phase opens, and one cycle later (DEAD, a parameter) the other
phase closes, or phase A when CHOP is low. PHASE changes with the closing
phase, so it is stable while SAMPLE is high. A change of CHOP takes effect at
the next fall of SAMPLE. The SAR must leave at least three cycles between
acquisitions, keep CLK running from one cycle before SAMPLE falls until two
cycles after, start a channel with a phase-A acquisition after a reset or a
change of CHOP, convert each level twice and average the pair.

Each swap draws 7.7 fC from the source at INP (tt), or 7.7 nA at
1 MS/s, and leaves VBPC within 2.7 mV of its level when the next
acquisition starts 0.7 us later. The sequencer holds 26 cells on a die of
40.02 x 40.8 um, meets its 20 ns clock with 8.07 ns of setup slack at ss,
-40 C, 1.60 V and 0.239 ns of hold slack at ff, -40 C, 1.95 V with a 5 %
derate, and draws 3.2 pC over one nine-cycle burst and 0.49 nA
with CLK stopped (tt, from its own supply).

8. Behavioural model
====================

8.1 Equations
-------------

model/amidra.va is a continuous-time Verilog-A model with the pins of the
cell. For each range it carries the figures below, and RNG blends the two
sets through a logistic function of V(RNG) centred on VDD/2 with a 20 mV
slope. The differential input reaches the output stage through a
non-dominant pole tau2, and the output current is

  I = isrc tanh((gm v + beta v abs(v)) / isrc) for a sourced current, and the
  same with isnk for a sunk one,

where v is the lagged input. tau2 shrinks by the output current over irel
while that current is larger than the law gives for the present input, as
the transistors' current collapses faster than it builds up. irel has a
floor of 1 uA, so that with EN low the pole does not shrink a millionfold. OUT carries
rout to mid-supply and cout to VSS. VDD draws iq plus ksrc times the sourced
current and ksnk times the sunk one, and the currents scale with the
reference current at IBIAS. EN blends in the same way as RNG: with EN low
the output stage and rout carry no current, OUT floats with only a 1 TOhm
leak to VSS, IBIAS sees 5 kOhm to VSS, and VDD draws iq_off. CHA and CHB
blend in the same way. vos is the input offset in phase A (CHA high) and
changes sign in phase B (CHB high). With both phases open, as in the dead
time between them, the output stage and rout carry no current and OUT holds
on cout, while VDD still draws iq. Cross, timer, transition, idtmod and
absdelay are not used.

The parameters below were fitted at tt by the model testbench in the
sign-off run of section 5.1.

+-------------+----------------------------------------------+------------+------------+-------+
| Parameter   | Meaning                                      | Fast       | Low-power  | Unit  |
+=============+==============================================+============+============+=======+
| iq          | quiescent supply current (idle testbench)    | 104.2      | 13.43      | uA    |
+-------------+----------------------------------------------+------------+------------+-------+
| gm          | small-signal transconductance (transfer)     | 1.060      | 0.167      | mS    |
+-------------+----------------------------------------------+------------+------------+-------+
| beta        | square-law boost (transfer)                  | 25.0       | 22.0       | mA/V2 |
+-------------+----------------------------------------------+------------+------------+-------+
| isrc, isnk  | largest sourced and sunk current (transfer)  | 429, 384   | 262, 217   | uA    |
+-------------+----------------------------------------------+------------+------------+-------+
| rout        | output resistance, DC gain gm rout (loop)    | 4.65       | 28.6       | MOhm  |
+-------------+----------------------------------------------+------------+------------+-------+
| cout        | output capacitance, crossover (loop)         | 7.42       | 7.51       | pF    |
+-------------+----------------------------------------------+------------+------------+-------+
| fp2         | non-dominant pole, phase margin (loop)       | 27.9       | 3.72       | MHz   |
+-------------+----------------------------------------------+------------+------------+-------+
| irel        | collapse rate of a large current (pulse)     | 98         | 46         | uA    |
+-------------+----------------------------------------------+------------+------------+-------+
| ksrc, ksnk  | supply overhead per load ampere (step)       | 0.16, 1.27 | 0.07, 1.12 |       |
+-------------+----------------------------------------------+------------+------------+-------+
| vos         | systematic input offset, phase A (transfer)  | 50         |            | uV    |
+-------------+----------------------------------------------+------------+------------+-------+
| iq_off      | supply current with EN low (off testbench)   | 0.67       | 0.58       | nA    |
+-------------+----------------------------------------------+------------+------------+-------+

8.2 Fitting and accuracy
------------------------

The model testbench (scripts/model_bench.tcl, the command bench ``model``
of signoff/amidra.toml) runs at each corner. It simulates the extracted
transistors in the idle, loop, step and small-step testbenches and in two
open-loop testbenches with OUT held at 0.9 V: a sweep of the differential
input (bench/transfer.spice) and a 250 mV pulse (bench/pulse.spice). gm and
vos come from the zero crossing of the sweep, beta from a least-squares fit
of the law to the sweep, rout from the DC gain and cout and fp2 from the
model's own loop run, moved until crossover and phase margin match the
transistors'. irel is fitted to the pulse and ksrc, ksnk to the current
efficiency of each edge of the step. The model then runs the same step, and
the testbench prints the difference in settling time (row model_settle, at
most 15 %). The table gives the fast-range settling time of both in the
sign-off run of section 5.1, with the phase margin of transistors and model
at 10 pF and 0.9 V.

+----------+---------------------+----------------+-----------+-------------------+
| Corner   | Transistors (ns)    | Model (ns)     | Error (%) | Phase margin      |
+==========+=====================+================+===========+===================+
| tt       | 63.7                | 59.5           | 6.5       | 74.0 / 74.2 deg   |
+----------+---------------------+----------------+-----------+-------------------+
| ss_cold  | 80.2                | 59.1           | 26.3      | 74.1 / 74.2 deg   |
+----------+---------------------+----------------+-----------+-------------------+
| ss_hot   | 73.9                | 77.4           | 4.8       | 72.9 / 73.0 deg   |
+----------+---------------------+----------------+-----------+-------------------+
| ff_hot   | 65.2                | 59.8           | 8.3       | 74.6 / 74.4 deg   |
+----------+---------------------+----------------+-----------+-------------------+

At ss_cold the model misses the 15 % of model_settle, which stands in
signoff/pending. The transistors' rising edge there approaches the 0.3 mV
band without overshoot, while the two-pole model, which matches their phase
margin, overshoots a little and stays inside the band sooner. The note
"Model settling at ss_cold with the choppers" gives the three attempts to
mend it. The small-step overshoot (2 mV at 0.9 V) in the fast range is 0 to
0.06 % for the transistors and 0.16 to 0.68 % for the model. In the
low-power range, which no row compares, the model settles 16 to 43 % sooner
than the transistors, and its small-step overshoot is 0.3 to 1.6 % higher.
Every model run uses ngspice's KLU solver. The model testbench also runs the
off testbench's power-down interval on both, and the model's supply current
with EN low equals the transistors' at every corner, as it is fitted to it.
The model does not carry noise, mismatch, temperature (it is fitted at each
corner), the transient of a range change or of a wake, or the behaviour
outside the signal range.

8.3 Replay
----------

The replay (bench/replay.spice, generated by scripts/replay_deck.tcl) drives
the model through 1000 input levels drawn from seed 7411, uniform over 0.75
to 1.05 V. Each level is acquired for 300 ns after the preset switch has put
the previous level on the sampling capacitor, and the sampled value is
compared with the buffer output just before the switch closed. The model
testbench prints the worst error (own row model_replay, at most 1 LSB). The
model gave 0.0034 LSB (1 uV, ngspice's voltage tolerance) at every corner.

``make replay`` runs the first 50 acquisitions of the same sequence on the
extracted transistors and on the model fitted at tt (scripts/replay.toml).
Its last run, on the drawing before the choppers (2026-12-25), gave a largest difference of the sampled values of
0.0051 LSB (target at most 0.5 LSB), and the transistors took 12.7 times
as long as the model (37.5 s against 3.0 s for the 50 acquisitions).

The chopped replay converts the first 32 levels of the same sequence in
pairs, each level acquired in phase A and then in phase B. Before each
acquisition the preset switch puts the opposite end of the range on the
sampling capacitor (1.05 V for a level below 0.90 V, 0.75 V otherwise). CHA
and CHB are driven by sources with 1 ns edges. The closed phase opens one
20 ns clock cycle after SAMPLE falls, and the other phase closes one cycle
later. The model runs with vos = 8 mV (3 sigma of the buffer's offset)
beside the same card with no offset in the plain mode, each with its own
sampler, and the pair means of the two are compared. The model testbench
prints the worst pair (own row model_chop, at most 0.5 LSB) and half the
difference between the phase A and phase B samples, averaged over the pairs.
It fails when that half-difference is more than 10 % away from -8 mV,
because the offset then did not follow the phases and the pair figure
proves nothing. The figures below come from the sign-off run of section 5.1
on the card fitted at each corner.

+-------------------------------------------+-----------+-----------+-----------+-----------+------+
| Figure                                    | tt        | ss_cold   | ss_hot    | ff_hot    | Unit |
+===========================================+===========+===========+===========+===========+======+
| worst pair mean against the plain model   | 0.0017    | 0.0017    | 0.0017    | 0.0017    | LSB  |
+-------------------------------------------+-----------+-----------+-----------+-----------+------+
| half-difference of phase A and phase B    | -7.998    | -7.999    | -7.998    | -7.998    | mV   |
+-------------------------------------------+-----------+-----------+-----------+-----------+------+

8.4 Compiling and using the model
---------------------------------

``make model`` compiles the model with OpenVAF into build/model/amidra.osdi.
An ngspice deck loads it before the netlist is read and instantiates it
through a subcircuit with the cell's pins:

::

  .control
  pre_osdi build/model/amidra.osdi
  .endc

  .model amidra_model amidra_va iq_fast=104.4u gm_fast=1.066m ...
  .subckt amidra VDD VSS IBIAS RNG INP INN OUT EN CHA CHB
  NDUT VDD VSS IBIAS RNG INP INN OUT EN CHA CHB amidra_model
  .ends amidra

The model testbench writes the fitted card of each corner as model.spice in
its run folder (build/signoff/amidra/spec/model/CORNER/), ready to include.
Tie EN and CHA to VDD and CHB to VSS where the model stands in for a plain
buffer that is always on.

9. Layout
=========

The whole buffer is drawn by layout/amidra.tcl in Magic from the PDK's device
generators (doc/layout.rst). It is clean in Magic's and KLayout's DRC and
matches its schematic in netgen's LVS. The areas are the sign-off's figures.

+-------------+---------------+------------+
| Cell        | Size (um)     | Area (um2) |
+=============+===============+============+
| amidra_bias | 57.5 x 30.0   | 1725       |
+-------------+---------------+------------+
| amidra_core | 68.0 x 138.5  | 9415       |
+-------------+---------------+------------+
| amidra      | 80.7 x 166.9  | 13465      |
+-------------+---------------+------------+

The bias block lies over the core, turned by 180 degrees, so that the two
share the VDD rail between them. The input chopper is a row of its own at the
bottom of the core, and the cascode and mirror switches sit in the output
stage beside the devices that they swap. The sign-off holds the top cell to at most
14,000 um2. ``make layout`` also writes the LEF abstract
build/layout/amidra.lef, with every pin on its own metal and the rest of the
cell as obstruction, and the sign-off's lef check holds it to the layout.
INP, CHA and CHB are on the left edge, and IBIAS, RNG, EN, INN and OUT are
on the right edge, all on met2. VDD is the met1 rail that the two blocks share, and VSS
the bias block's met1 rail along the top edge.

.. figure:: amidra_layout.png

   The top cell amidra (scripts/layout_png.py).

10. Open items
==============

The stretch row ce_fast (current efficiency of the fast step, at least 0.8)
is missed at 0.371, and three recorded attempts are in "Current efficiency of
the fast step". It carries them as out_of_reach in the locked limits, gates
nothing and stands in signoff/pending with that figure.

model_settle (the model's fast-range settling within 15 % of the
transistors') is missed at ss_cold since the choppers were added, at
26.3 % (model 59.1 ns against transistors 80.2 ns, extracted),
and met at tt, ss_hot and ff_hot. Three recorded attempts are in "Model
settling at ss_cold with the choppers", and the row stands in
signoff/pending with that figure. Every other row is met at the four corners
in CI and at the four crossings of ``make crossings`` (2026-12-25). Antenna and density rules are
not run, because the sign-off does not run them for this kit.
