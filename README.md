<!-- ======================================================================
     README.md -- AMIDRA class AB buffer overview
     ====================================================================== -->

# AMIDRA

AMIDRA is a super class AB unity-gain buffer for the SKY130 PDK. It drives the
10 pF sampling capacitor of a 10-bit SAR converter over an input range of
0.75 to 1.05 V, from a 1.6 to 1.98 V supply over -40 to 85 C. The input stage
is a low-threshold NMOS pair cross-coupled through two flipped voltage
followers (FVF), loaded by a PMOS pair with local common-mode feedback (LCMFB)
through two matched resistors. A large step drives the input pair far past
its quiescent point, so the output current grows roughly with the square of
the step while the quiescent current stays at a few Ib. The RNG pin selects a
low-power range (Ib = 1.5 uA) for the time between conversions and a fast
range (Ib = 12 uA) for acquisition. EN powers the buffer down: with EN low
every branch is off and the supply current falls to leakage. CHA and CHB
select the phase of three chopper sets, and in the chopped mode a sequencer
(amidra_seq, in standard cells) swaps the phase between the two acquisitions
of each pair, so that the mean of a pair of conversions has almost no offset
(section 8). Tied to VDD and VSS they give the plain buffer. The datasheet is
doc/datasheet.rst, and a continuous-time Verilog-A model (model/amidra.va)
stands in for the transistors in system simulations.

## 1. Block diagram

```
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
```

The buffer is closed by tying INN to OUT next to the cell. Each FVF loop
leaves amidra_core at a port pair (GD_A to G_A, GD_B to G_B) that the top cell
joins, so the fvf testbench can open each loop.

The top cell has the following ports.

| Port  | Direction | Level                       | Function                        |
|-------|-----------|-----------------------------|---------------------------------|
| VDD   | supply    | 1.6 to 1.98 V               | supply                          |
| VSS   | ground    | 0 V                         | ground and substrate            |
| IBIAS | input     | 1 uA sunk, node near 0.6 V  | reference current               |
| RNG   | input     | VSS or VDD                  | 0 low-power range, 1 fast range |
| INP   | input     | 0.75 to 1.05 V              | signal input                    |
| INN   | input     | tied to OUT                 | feedback input                  |
| OUT   | output    | 0.75 to 1.05 V              | drives the sampling switch      |
| EN    | input     | VSS or VDD                  | 1 on, 0 power-down              |
| CHA   | input     | VSS or VDD                  | 1 chopper phase A closed        |
| CHB   | input     | VSS or VDD                  | 1 chopper phase B closed        |

With EN low the IBIAS node and the NMOS bias lines are held at VSS, the PMOS
bias lines and node C at VDD and the gates of both M4 at VSS, and a series
pfet_01v8 opens the drain of each level shifter M5. IBIAS may keep sinking its
reference current, which then flows to VSS, and OUT floats. EN high with
IBIAS open is not a supported state.

## 2. Results

The table below gives the worst figure of each row at each corner on the
extracted layout, from the run of `signoff run signoff/amidra.toml` that
`make test` made in the clean-clone CI run of section 4 (2026-12-25), and
beside it the worst figure over the corners on the schematic of the same
sizes, from `signoff sim signoff/amidra.toml step loop fvf idle function
headroom rload noise off ron_chop function_chop --corner
tt,ss_cold,ss_hot,ff_hot --schematic --samples 0` and, for the rows with
mismatch samples, `signoff sim signoff/amidra.toml offset chop_offset step
loop idle --corner tt --schematic` (for the rows held at tt only, its tt
figure). That schematic carries junction areas but no wire loads, because
the extraction replaced them, and the sequencer of function_chop is its
typed-out routed netlist in both columns. The model, sequencer and flow rows
have no schematic figure. The corners are tt (1.8 V, 27 C), ss_cold (1.6 V,
-40 C, resistors and capacitors high), ss_hot (1.6 V, 85 C, high) and ff_hot
(1.98 V, 85 C, low). The rows from headroom_fast down are the project's own,
and the two stretch rows (ce_fast, settle_fast_1v45) gate nothing.
model_settle misses at ss_cold and stands in signoff/pending, with the three
recorded attempts of the note "Model settling at ss_cold with the choppers"
in doc/.

| Row                    | Limit         | Unit | tt      | ss_cold | ss_hot  | ff_hot  | schematic |
|------------------------|---------------|------|--------:|--------:|--------:|--------:|----------:|
| settle_fast            | at most 300   | ns   |    63.7 |    80.2 |    73.9 |    65.2 |      72.9 |
| settle_lp              | at most 2500  | ns   |   477.3 |   530.7 |   614.3 |   469.4 |     474.7 |
| iq_fast                | at most 130   | uA   |   104.2 |         |         |         |     109.7 |
| iq_lp                  | at most 16    | uA   |    13.4 |         |         |         |      14.1 |
| pm_fast                | at least 55   | deg  |    65.8 |    68.0 |    64.4 |    67.4 |      67.4 |
| pm_lp                  | at least 55   | deg  |    62.3 |    67.3 |    60.8 |    61.2 |      65.2 |
| gain_fast              | at least 46   | dB   |    73.4 |    74.5 |    71.2 |    71.0 |      69.2 |
| gain_lp                | at least 46   | dB   |    73.1 |    73.5 |    72.3 |    71.6 |      69.7 |
| fvf_pm                 | at least 45   | deg  |    74.6 |    76.2 |    74.5 |    74.5 |      74.2 |
| offset_fast            | at most 4     | mV   |    1.99 |         |         |         |      2.67 |
| offset_lp              | at most 4     | mV   |    1.86 |         |         |         |      2.53 |
| function_tt            | at most 1     | LSB  | 0.00068 |         |         |         |   0.00068 |
| function               | at most 1     | LSB  | 0.00068 |   0.002 | 0.00034 |       0 |    0.0017 |
| model_settle           | at most 15    | %    |    6.54 |    26.3 |    4.82 |    8.28 |           |
| ce_fast                | at least 0.8  |      |   0.371 |         |         |         |     0.386 |
| settle_fast_1v45       | at most 300   | ns   |   132.6 |   162.2 |   162.2 |   134.9 |     155.6 |
| headroom_fast          | at least 50   | mV   |   110.3 |    60.7 |    76.0 |   153.6 |      61.8 |
| headroom_lp            | at least 50   | mV   |   138.3 |   114.6 |    82.2 |    98.3 |      93.9 |
| rac_fast               | 10 to 20      | kOhm |    13.5 |    14.5 |    16.0 |    12.0 |      16.0 |
| rac_lp                 | 75 to 135     | kOhm |    93.8 |   102.2 |   108.6 |    84.0 |     108.6 |
| switch_share           | at most 5     | %    |    2.03 |   0.618 |    4.45 |    1.17 |      4.33 |
| pm_open                | at least 45   | deg  |    49.0 |    54.2 |    48.2 |    48.4 |      53.9 |
| function_follow        | at most 10    | mV   |   0.081 |   0.063 |   0.083 |   0.120 |     0.141 |
| lp_ripple              | at most 0.293 | mV   |   0.001 |   0.002 |   0.004 |   0.002 |     0.002 |
| boost_fast             | at least 150  | uA   |   195.4 |   156.1 |   164.1 |   192.1 |     155.8 |
| source_headroom_fast   | at least 50   | mV   |   398.0 |    70.9 |   235.7 |   712.4 |      90.8 |
| noise_fast             | at most 88    | uV   |    60.5 |    51.7 |    71.8 |    67.4 |      76.7 |
| noise_lp               | at most 88    | uV   |    57.5 |    43.2 |    66.3 |    68.5 |      78.7 |
| iq_off                 | at most 1     | uA   | 0.00067 | 0.00027 |  0.0017 |   0.054 |     0.053 |
| iq_off_tt              | at most 0.1   | uA   | 0.00067 |         |         |         |   0.00049 |
| wake_fast              | at most 3     | us   |    1.42 |    1.73 |    1.59 |    1.28 |      1.57 |
| wake_lp                | at most 15    | us   |    5.67 |    7.69 |    6.70 |    5.05 |      7.06 |
| model_replay           | at most 1     | LSB  |  0.0034 |  0.0034 |  0.0034 |  0.0034 |           |
| model_chop             | at most 0.5   | LSB  |  0.0017 |  0.0017 |  0.0017 |  0.0017 |           |
| ron_chop               | at most 2500  | Ohm  |   469.7 |  1969.4 |  1035.6 |   162.5 |    1969.4 |
| pm_chop                | at least 55   | deg  |    62.3 |    67.3 |    60.8 |    61.2 |      65.2 |
| settle_chop            | at most 300   | ns   |    63.6 |    80.1 |    73.9 |    65.1 |      72.9 |
| chop_offset_fast       | at most 88    | uV   |    11.3 |         |         |         |      12.7 |
| chop_offset_lp         | at most 88    | uV   |    11.4 |         |         |         |      11.8 |
| chop_plain_offset_fast | at most 4     | mV   |    1.99 |         |         |         |      2.67 |
| chop_plain_offset_lp   | at most 4     | mV   |    1.86 |         |         |         |      2.53 |
| function_chop          | at most 1     | LSB  | 0.00068 |   0.002 | 0.00034 |       0 |    0.0014 |
| function_chop_phase    | at most 0     |      |       0 |       0 |       0 |       0 |         0 |
| chop_kick              | at most 5     | mV   |    1.42 |    1.60 |    2.65 |    1.16 |      1.78 |
| seq_failures           | at most 0     |      |       0 |         |         |         |           |
| flow_setup             | at least 0    | ns   |    8.07 |         |         |         |           |
| flow_hold              | at least 0    | ns   |   0.239 |         |         |         |           |
| flow_drc               | at most 0     |      |       0 |         |         |         |           |
| flow_unrouted          | at most 0     |      |       0 |         |         |         |           |
| flow_antenna           | at most 0     |      |       0 |         |         |         |           |
| settle_fast_mismatch   | at most 300   | ns   |    66.5 |         |         |         |      57.3 |
| pm_fast_mismatch       | at least 55   | deg  |    63.6 |         |         |         |      66.1 |
| pm_lp_mismatch         | at least 55   | deg  |    58.8 |         |         |         |      63.4 |
| iq_fast_mismatch       | at most 130   | uA   |   111.0 |         |         |         |     116.7 |

iq_off and iq_off_tt hold the VDD pin current with EN low in both ranges,
with IBIAS delivering 1 uA and open, averaged over 3 us of transient. The
off testbench (bench/off.spice) then raises EN, and wake_fast and wake_lp
time OUT from EN rising until it stays within 0.3 mV of its own final value.
Its post (bench/measure/devices.tcl) prints the current of each clamp and of
M6b, M2 and M4a, summed over their extracted fingers. With EN low at tt
every clamp carries under 0.2 nA apart from the IBIAS clamp, which sinks the
1 uA reference when it is delivered. With EN high and IBIAS open, a state
that the buffer does not support, the same runs drew 0.34 uA (low-power) and
0.33 uA (fast) at tt, 2.59 and 1.31 uA at ff_hot, and under 0.04 uA at
ss_cold and ss_hot, against 10.3 to 115.7 uA before EN was added (see "No
off state with IBIAS open" in doc/). The chopper inverters first raised the
off current at ff_hot from 0.054 to 0.149 uA, until they were drawn at
L = 0.5 (see "Chopper inverters leaked with EN low" in doc/).

The offset rows are the sigma of 30 fixed-seed mismatch samples at tt, and the
four rows ending in _mismatch hold every one of 30 samples at tt to the limit.
The quiescent current rows and function_tt are held at tt only, as the
specification states them. settle_fast_1v45 runs at 1.45 V and 0 and 70 C, so
its ss_cold and ss_hot columns are the same process at the same conditions.
rac_fast, rac_lp and switch_share are schematic figures in both columns,
because the rload testbench drives a copy of amidra_load that is not drawn on
its own. The drawn low-power segments read about 6 % higher than the one-piece
schematic resistor (a hand ngspice run at tt, 85.3 against 80.6 kOhm for
R_lp), which the extracted loop and step rows include. For rac_fast and rac_lp
the largest value of each corner is given. ce_fast misses and stands in
signoff/pending with its three recorded attempts. model_settle compares the
Verilog-A model, fitted at each corner to the extracted transistors, with
those transistors on the fast step, and model_replay is the model's worst
acquisition error over the 1000 levels of the replay, and model_chop the
chopped replay's worst pair against the plain model. They are model figures
and have no schematic column. The noise rows integrate the output noise at
the sampled node from 1 Hz to 10 GHz with the testbench's source resistor
left out, and print the poly resistors' share of it (4.8 % at tt in the fast
range).

The model testbench (scripts/model_bench.tcl) fits the model at each corner
from the extracted transistors' idle, loop, open-loop sweep and open-loop
pulse runs, and then runs both through the step testbench. In the sign-off
run above it gave at tt settling times of 63.7 ns (transistors) and 59.5 ns
(model), phase margins of 74.0 and 74.2 deg and small-step overshoots of 0
and 0.23 %. At ss_cold the transistors took 80.2 ns and the model 59.1 ns,
26.3 % apart, which is the open row. Every model run uses ngspice's KLU
solver (see "Model off runs stalled in tiny time steps" in doc/). It also runs the power-down interval of the off testbench on
both, and the model's supply current with EN low, fitted to the
transistors', equals theirs at every corner. `make replay` ran the first 50
acquisitions of the replay on the extracted transistors and on the model
fitted at tt on the drawing before the choppers: the sampled values differed
by at most 0.0051 LSB (target at most 0.5 LSB), and the transistors took 12.7
times as long as the model (37.5 s against 3.0 s). It was not run again on
the chopped buffer. The datasheet gives the model's
equations, parameters and limits.

The supply current is held at tt only, and its spread is given here for the
datasheet. The model testbench's idle runs of the extraction in the same
sign-off run gave 86.9 to 115.0 uA in the fast range and 11.0 to 15.4 uA in
the low-power range over the four corners (ss_cold lowest, ff_hot highest),
and the 30 mismatch samples of iq_fast_mismatch ran from 97.2 to 111.0 uA at
tt. `make mismatch` (2026-12-25, on the extraction) gave these figures
outside CI.

| Row                | Figure                                   | Limit        |
|--------------------|------------------------------------------|--------------|
| settle_lp_mismatch | 371.8 to 498.0 ns over 30 samples, tt    | at most 2500 |
| iq_lp_mismatch     | 12.27 to 14.44 uA over 30 samples, tt    | at most 16   |
| offset_fast        | sigma 2.09 mV at ss_cold, 1.96 at ff_hot | at most 4    |
| offset_lp          | sigma 1.96 mV at ss_cold, 1.86 at ff_hot | at most 4    |
| chop_offset_fast   | sigma 9.8 uV at ss_cold, 14.7 at ff_hot  | at most 88   |
| chop_offset_lp     | sigma 10.5 uV at ss_cold, 14.0 at ff_hot | at most 88   |

The chopper devices shifted the fixed-seed mismatch draws of every later
device, so the 30 samples are a new set again. The offset sigma at tt went
from 2.96 to 1.99 mV (fast) and from 2.90 to 1.86 mV (low-power) on the
extraction. The standard error of a 30-sample sigma is about 13 %. No
longer run was made to tell how much of the change is the new set of draws
and how much the circuit, which now has the input chopper in front of the
quad.

The sampling switch of the testbench holds at most 500 Ohm over 0.75 to
1.05 V. `make ron` printed a worst case of 197 Ohm (ss at 1.45 V and 70 C)
over the four corners and the crossings, with the behavioural gate level that
every testbench closing the switch from t = 0 or running AC uses. The function
testbench, which has hold and sample phases, drives the NMOS gate from a
transistor bootstrap (bench/sar_bootstrap.spice, 2 pF) and prints boot_min_v,
the smallest gate-to-input voltage while sampling. On the extraction in the
run above it was 1.72 V at tt, 1.56 V at ss_cold, 1.54 V at ss_hot and
1.88 V at ff_hot. The function testbench powers up with EN low, raises it
at 2 us, and holds EN low from 52 to 57 us between its two groups of
acquisitions, with the second wake in the fast range 4 us before the first
acquisition of its group.

`make crossings` runs the block testbenches (bias, rload, fvf, headroom, loop,
step, function, off, ron_chop and function_chop) at four crossings outside
CI: ss at -40 C and 1.98 V, ff at 85 C and 1.6 V, and slow transistors with
low passives (ss, -40 C, 1.6 V) and fast transistors with high passives (ff,
85 C, 1.98 V). Its last run (2026-12-25, on the extraction of the chopped
buffer) met every row and printed "0 rows missed" (the stretch row ce_fast
gave 0.36 to 0.39 and is not counted). The tightest figures were pm_open at
45.2 deg (ss, -40 C, 1.98 V, and fast transistors with high passives),
pm_lp_mismatch at 55.1 deg (the same two), boost_fast at 151.4 uA (slow
transistors, low passives), headroom_fast at 56.7 mV (ss, -40 C, 1.98 V) and
pm_chop at 57.9 deg (fast transistors, high passives). ron_chop reached
1969 Ohm (slow transistors, low passives), function_chop 0.0034 LSB and
chop_kick 1.95 mV. The off state drew at most 0.054 uA, and the slowest
wakes were 1.63 us (fast) and 6.95 us (low-power) at ss, -40 C, 1.98 V.
These margins are thinner than before the choppers (pm_open was 47.8 deg at
its worst crossing). A schematic loop run at ss_cold, 10 pF, 0.9 V gave
75.3 deg with the choppers, 77.1 deg with S_in 200 um wide and 78.1 deg on
the tree before them, so the input chopper takes about 1.8 deg and the
cascode and mirror switches about 1 deg.

## 3. Layout

The whole buffer is drawn in Magic by layout/amidra.tcl from the PDK's device
generators, as described in doc/layout.rst. Every drawn cell is clean in
Magic's and KLayout's DRC and matches its schematic in netgen's LVS
(signoff/amidra_drawn.toml). The areas below are the sign-off's figures from
the same `make test`.

| Cell        | Size (um)     | Area (um2) |
|-------------|---------------|-----------:|
| amidra_bias | 57.5 x 30.0   | 1725       |
| amidra_core | 68.0 x 138.5  | 9415       |
| amidra      | 80.7 x 166.9  | 13465      |

The bias block lies over the core, turned by 180 degrees so that both share
one VDD rail, and its lines reach the core through a channel of met3 tracks
on the left. The input chopper is a row of its own under the input section,
which took the core 5.3 um higher. The whole buffer takes 13465 um2, inside
the bound of
14,000 um2 that signoff/amidra_drawn.toml holds as a goal on
amidra.area_um2. `make layout` also writes the LEF abstract of the top cell,
build/layout/amidra.lef (pins on their own metal, the rest obstruction),
which the sign-off's lef check compares with the layout. doc/amidra_layout.png
shows the top cell (scripts/layout_png.py).

![AMIDRA layout](doc/amidra_layout.png)

## 4. Getting started

The typical step response in the fast range runs with

```
make sim
make sim CORNER=ss TEMP=-40 VDD=1.6 RNG=fast
```

the layout, its checks and its extraction with

```
make layout
make lvs
make pex
```

the model, the replay on the transistors and the datasheet curves with

```
make model
make replay
make plots
```

the chopper sequencer's flow and the check of its typed-out netlist in
ngspice (section 8) with

```
make flow
make seq-spice
```

and the whole sign-off, as CI runs it, with

```
make test
```

`.ci/run` on a clean clone with an empty HOME ran `make test` whole in
12 min 28 s on 8 cores (2026-12-25), ending SIGNOFF PASS for the measurement
tests, SIGNOFF PASS for the drawn cells (DRC, LVS, LEF, the area goal and
the layout fault) and SIGNOFF OPEN for signoff/amidra.toml (51 of 52
rows, every fault caught, model_settle open at ss_cold). `make flow` ran
the sequencer's flow in it from an empty build/flow. Its figures are the
extracted column of the results table.

`make sim` runs the step testbench through `signoff sim` (defaults tt, 27 C,
1.8 V, fast) and prints the step testbench's own figures for that point:
settling time, peak load current and current efficiency of each edge and of
the worse edge (settle_ns, ipk_ua, ce). It leaves out signoff's verdicts on
the rows of that bench, which are judged at their own ranges, and fails when a
figure is missing. CORNER takes a corner name or a process (ss maps to ss_cold
and ff to ff_hot, whose resistor and capacitor corners they carry), and RNG
takes fast or lp. It simulates the extraction of the drawn buffer, and draws
the layout first, as `make mismatch` and `make crossings` do.

`make layout` writes the cells and their GDS to build/layout. `make lvs` and
`make pex` both run `signoff extract`, which runs Magic's extraction and
netgen's LVS of each drawn cell and writes the extracted netlists (C only) to
build/extracted. `make test` checks that the generated function testbench is
up to date, runs the measurement tests, draws the layout, runs
`signoff run signoff/amidra_drawn.toml` and `signoff run signoff/amidra.toml`
whole and prints signoff/pending. `make mismatch` runs the mismatch samples
that CI leaves out, `make ron` the switch on-resistance sweep and
`make crossings` the crossings. `make model` compiles model/amidra.va with
OpenVAF into build/model/amidra.osdi, for use outside the sign-off (the model
testbench compiles its own copy in each run folder). `make replay` fits the
model at tt and runs the first 50 acquisitions of the replay on it and on the
extracted transistors (scripts/replay.toml), and writes
build/replay/summary.txt. `make plots` runs scripts/plots.tcl, which
simulates the extraction and the model and draws the datasheet's curves into
doc/plots with gnuplot, and redraws doc/amidra_layout.png. It stops at once
with a message naming the package when gnuplot is not on PATH: install
Debian's gnuplot-nox (`apt-get install gnuplot-nox`).

## 5. Tools

The project needs the following tools on PATH.

| Tool    | Use                                                            |
|---------|----------------------------------------------------------------|
| signoff | the project's sign-off; only SIGNOFF PASS on its last line is signed off, and SIGNOFF OPEN means that every failure stands in signoff/pending |
| ngspice | every simulation (version 45, run by signoff)                 |
| magic   | the layout script, and the extraction run by signoff (8.3)    |
| netgen  | LVS, run by signoff                                            |
| klayout | DRC run by signoff, and the layout picture through $PYTHON_EXE |
| sky130A | the PDK under PDK_ROOT, device models from libs.tech/combined   |
| openvaf | compiles the Verilog-A model (in the model testbench and `make model`) |
| tclsh   | the deck generators, the sweeps, the model testbench, the plots and the garbled-input test (Tcl 8.6) |
| gnuplot | the datasheet curves of `make plots` only (Debian's gnuplot-nox, not used by CI) |
| iverilog, vvp | the sequencer's testbench (Icarus Verilog 13, -g2012)    |
| yosys, openroad | the stock OpenROAD flow under FLOW_HOME (/opt/orfs/flow), platform sky130hd, run by `make flow` |
| make    | the targets above                                              |

`.ci/run` installs make and Tcl from the Debian packages and expects signoff,
ngspice, OpenVAF, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD,
the stock flow and the PDK where the machine provides them.

## 6. Repository layout

The repository is organised as follows.

| Path                     | Contents                                                   |
|--------------------------|------------------------------------------------------------|
| spice/                   | hand-written SPICE, one block a file, amidra.spice on top  |
| model/amidra.va          | the Verilog-A model                                        |
| layout/amidra.tcl        | the Magic script that draws the whole buffer               |
| bench/                   | ngspice testbenches, SAR sampler and bootstrap, fixtures   |
| bench/measure/           | measurement includes shared by testbenches and tests       |
| scripts/                 | deck generators, sweeps, model testbench, plots, crossings.toml, mismatch.toml, replay.toml, layout picture |
| tests/                   | measurement tests: measure.toml, cases/, garbled.tcl       |
| tests/faults/            | planted faults, applied by signoff to a copy               |
| signoff/amidra.toml      | sign-off of every row on the extraction, own rows, faults  |
| signoff/amidra_drawn.toml | DRC, LVS and one row of the drawn cells, layout fault     |
| signoff/amidra.limits.toml | locked copy of the specification's limits              |
| signoff/pending          | every open row and part, with its reason                   |
| doc/                     | datasheet, design review, layout, design failure notes, layout picture |
| doc/plots/               | datasheet curves made by scripts/plots.tcl                 |
| bench/bias.spice         | bias block alone, run by `signoff sim ... bias` and crossings |
| bench/off.spice          | power-down current, wake and device currents, with bench/off_devices.txt |
| rtl/amidra_seq.sv        | the chopper sequencer (synthesisable SystemVerilog)        |
| tb/amidra_seq_tb.sv      | its self-checking Icarus testbench with a reference model  |
| flow/                    | the stock flow's config.mk, SDC and hooks for the sequencer |
| tests/seq_spice.tcl      | the typed-out sequencer in ngspice at tt (`make seq-spice`) |
| bench/ron_chop.spice     | on-resistance of the input chopper, both phases            |
| bench/chop_offset.spice  | OUT - INP in phase A and phase B, one mismatch sample a run |
| bench/function_chop.spice | the whole circuit in the chopped mode, with the sequencer |
| .ci/run                  | CI entry point                                             |

bench/function.spice is generated by scripts/function_deck.tcl,
bench/function_chop.spice by scripts/function_chop_deck.tcl and
bench/replay.spice by scripts/replay_deck.tcl, and none of them must be
edited by hand. build/seq/amidra_seq.spice, the sequencer's netlist for
ngspice, is generated by scripts/seq_netlist.tcl at the end of `make flow`
and is never committed. The planted faults are tests/faults/crossed_fvf_joins.patch, which
crosses the FVF joins of the top cell and is caught by the LVS of amidra,
tests/faults/swapped_range_lines.patch, which exchanges FAST and FAST_B
between the bias block and the core in the netlist and the layout together
and is caught by pm_fast, and tests/faults/master_strip_on_vbp.patch, which
draws one strip of the bias mirror on VBP instead of the master leg, in the
netlist and the layout together, so the low-power bias current (a parameter
of the model) is a third high and iq_lp catches it, and
tests/faults/missing_m5_drain_switch.patch, which leaves out the drain switch
of one level shifter in the netlist and the layout together (its device-table
row goes with it), so that with EN low M5a drives the clamped G_A from VDD
and iq_off catches it (63 uA at tt), and tests/faults/seq_swap_on_rise.patch,
which starts the sequencer's swap on the rising edge of SAMPLE, so that the
chopper moves in the middle of an acquisition, and seq_failures catches it.

## 7. Measurement tests

The testbenches take their measurements from shared include files in
bench/measure/ (settling, peak load current and current efficiency, loop
margin, the Tian loop gain, the acquisition error, the smallest value over
repeated windows, the overshoot of a step, the replay error and the
integrated noise with its parts). Current efficiency is the peak load current of each edge
over the current that the VDD pin delivers at the instant of that peak.
tests/measure.toml runs them on synthetic decks in tests/cases/ whose answers
are known in closed form: exponential edges of 10 and 20 ns with load current
peaks of 1 and 0.5 mA in both orders, where the VSS pin carries another
current than VDD on the falling edge, a two-pole loop, a loop broken between a
loaded driver and a loaded gate, two acquisitions with set errors in both
orders, two windows with set dips in both orders, a second-order step of
damping 0.5 rising and falling, three replayed acquisitions with set errors
in both orders, resistors in series into 10 pF with a known split of the
noise, two chopped pairs against plain acquisitions with set errors in both
orders (the pair measurement of the chopped replay), and three chopped
acquisitions with set phases and swap kicks of either sign in both orders
(the phase and kick measurement of the chopped function testbench).
tests/garbled.tcl feeds the same decks a missing edge, a missing load
current or VDD current on the falling edge, a loop without crossover, an
acquisition, a window, a step or a replayed read past the end of the run or
missing, noise decks with a generator or a group missing, chopped pairs that
end early, never close phase B, hold phase A or count an odd number, and
swap cases that end before the last read, and requires that no figure is
printed. The post of the off testbench,
bench/measure/devices.tcl, sums the drain currents of the devices that
bench/off_devices.txt finds by model, gate and channel nets, so that it reads
the extraction and the schematic alike. Its case holds three diode-connected
devices at 3, 5 and 7 uA from ideal sources, one of them in two unequal
fingers in both orders, and the garbled runs drop the block labels or an end
line, garble an id or add a table row that matches no device. The headroom,
load resistance and ripple figures are plain node differences and ngspice
measures and have no test of their own.

## 8. Chopped offset mode

In the chopped mode the buffer swaps the polarity of its offset from one
acquisition to the next and reports the phase of each one, so that the SAR's
back end can average each pair of conversions of a DC channel. The
averaging belongs to the SAR. The plain buffer is phase A, which is what
every testbench that does not test the mode holds (CHA at VDD, CHB at VSS).

### 8.1 Choppers

Three sets of switches swap the two halves of the signal path. In phase B
INP drives M2 through FVF b, so node B carries the signal, M8 sources OUT
and M10 becomes the diode of the NMOS mirror. Every mismatch between the two
halves (the quad, the FVFs and their sources, M6a and M6b, R_a and R_b, M7 and
M8, M9 and M10) then changes sign with the phase.

| Set  | Phase A                    | Phase B                    | Devices                                                      |
|------|----------------------------|----------------------------|--------------------------------------------------------------|
| S_in | IN_A = INP, IN_B = INN     | IN_A = INN, IN_B = INP     | four transmission gates, nfet_01v8_lvt and pfet_01v8_lvt 12 um each |
| S_p  | P7 to OUT, P8 to D         | P8 to OUT, P7 to D         | four pfet_01v8 cascodes 68/0.3 in place of M7c and M8c, gate at VBPC when closed and VDD when open |
| S_n  | N9 to M9c, N10 to M10c     | N10 to M9c, N9 to M10c     | four series nfet_01v8 30/0.15                                |

S_p puts nothing in series with the boosted output current, because each of
the four cascodes is a full-size cascode whose gate an NMOS pass device
takes to VBPC when it closes and a PMOS takes to VDD when it opens. Two
inverters at L = 0.5 make CHA_B and CHB_B for the input gates. S_in is drawn
in a row of its own under the input section, with IN_A and IN_B routed as
mirror images, S_p as two mirrored rows in place of M7c and M8c and S_n as one
self-symmetric row between M9/M10 and their cascodes.

### 8.2 Results of the mode

The chopped mode's own rows are in the results table of section 2, from
ron_chop to chop_kick, with model_chop and the sequencer's rows.
chop_offset_fast and chop_offset_lp are the sigma over 30 fixed-seed
mismatch samples at tt of the mean of OUT - INP in phase A and phase B at
0.9 V, each phase held by the testbench's sources (bench/chop_offset.spice).
chop_plain_offset_fast and chop_plain_offset_lp are the phase-A offset of the
same samples. pm_chop and settle_chop are the loop and step rows with
phase B held.

The spread of a pair's mean is about 170 times smaller than the plain
offset. What is left comes from the cascodes, whose mismatch reaches OUT only
through the output conductance of M7 and M8, and from the switches' own
mismatch. The systematic offset (about -50 uV at tt, from the finite loop
gain) has the same sign in both phases and stays in the pair mean, but not
in its sigma. `make mismatch` (2026-12-25, on the
extraction) ran the same 30 samples at ss_cold and ff_hot: a pair sigma of 9.8 uV (fast) and 10.5 uV (low-power) at ss_cold and
14.7 and 14.0 uV at ff_hot, against a plain sigma of 2.09 and 1.96 mV at
ss_cold and 1.96 and 1.86 mV at ff_hot.

function_chop runs the whole circuit: the extraction of amidra and the
sequencer's standard cells from the routed netlist, each from its own supply
at the corner's vdd (bench/function_chop.spice, generated by
scripts/function_chop_deck.tcl). It powers up with EN low, raises EN at
2 us and releases the sequencer's reset at 5 us, then acquires pairs at
0.75, 0.90 and 1.05 V with the SAR's capacitor preset to the opposite end
before each acquisition. Each acquisition lasts 3 us and is followed by
0.7 us of conversion, in which the swap and the preset fall. The row compares
the sample after 300 ns with the sample after 3 us of the same acquisition,
which is in the same phase. CLK runs through 100 Ohm with 1 ns edges, in
bursts of nine cycles around the reset release and each fall of SAMPLE, and
is stopped otherwise. function_chop_phase counts the acquisitions whose
PHASE breaks the order A, B, A, ..., and chop_kick is the change of VBPC from
10 ns before a swap to 1 ns before the next acquisition starts. The deck took
142 s at ss_cold on the extraction, in the run above.

The same deck prints the charge that a swap draws from the input source and
the sequencer's own supply. At tt each swap drew 7.7 fC from INP, which
is 7.7 nA at 1 MS/s. The sequencer drew 3.2 pC from its supply
over one burst of nine cycles and 0.49 nA with CLK stopped. With CLK stopped
it drew 14 nA at ss_cold, 4.7 nA at ff_hot and 347 nA at ss_hot; the ss_hot
figure, above that of ff_hot, has not been traced to a cell.

### 8.3 Using the mode

The SAR drives CLK, RST_N, CHOP and SAMPLE of amidra_seq and connects its
CHA and CHB outputs to the pins of amidra. It raises CHOP for a DC channel,
starts each channel after a reset or a change of CHOP with a phase-A
acquisition, and converts every level twice in a row. It reads PHASE while
SAMPLE is high and averages the two conversions of each pair. A change of
CHOP takes effect at the next falling edge of SAMPLE. At least DEAD + 2
cycles (3 cycles, 60 ns, at 50 MHz) must separate two acquisitions, and the
CLK edges must run from one cycle before SAMPLE falls until the swap has
ended, two cycles after it. The fast range must be selected during the
acquisitions as in the plain mode.

### 8.4 Sequencer

amidra_seq (rtl/amidra_seq.sv) is synthesisable SystemVerilog with one
clock and five flip-flops. Its ports are listed below.

| Port   | Direction | Function                                                                   |
|--------|-----------|----------------------------------------------------------------------------|
| CLK    | input     | the SAR's clock, at most 50 MHz                                            |
| RST_N  | input     | reset, asserted low at any time, released synchronously                    |
| CHOP   | input     | 1 chopped mode, 0 plain mode (phase A held), synchronous to CLK            |
| SAMPLE | input     | the SAR's acquisition, high while its sampling switch is closed, synchronous to CLK, changing 0.5 to 10 ns after a rising edge |
| CHA    | output    | phase A closed                                                             |
| CHB    | output    | phase B closed                                                             |
| PHASE  | output    | phase of the acquisition in progress (0 A, 1 B)                            |

Reset opens both phases at once, and phase A closes on the first CLK edge
after release. At the first CLK edge with SAMPLE low after an acquisition
the closed phase opens, both stay open for DEAD cycles (a parameter,
default 1) and the other phase closes, or phase A when CHOP is low. PHASE
follows the phase that closes, so it is stable while SAMPLE is high. CHA,
CHB and PHASE are the Q outputs of dfrtp flip-flops with no cell after them,
so no glitch can close both phases. Its rows are own rows of
signoff/amidra.toml, each judged once (at tt), since neither the RTL
simulation nor the flow's reports depend on an analog corner.

| Row           | Bench | Limit       | Figure   | What it holds                                              |
|---------------|-------|-------------|---------:|------------------------------------------------------------|
| seq_failures  | seq   | at most 0   | 0  | failures of the Icarus testbench, 2 x 100,000 cycles        |
| flow_setup    | flow  | at least 0  | 8.07 ns | worst setup slack at 50 MHz, ss, -40 C, 1.60 V, 5 % derate  |
| flow_hold     | flow  | at least 0  | 0.239 ns | worst hold slack, ff, -40 C, 1.95 V, 5 % derate             |
| flow_drc      | flow  | at most 0   | 0  | violations left by the detailed router                      |
| flow_unrouted | flow  | at most 0   | 0  | signal nets with no routed wire                             |
| flow_antenna  | flow  | at most 0   | 0  | nets that break the antenna rule after routing              |

The testbench (tb/amidra_seq_tb.sv, run by scripts/seq_bench.tcl) runs two
harnesses, DEAD = 1 and DEAD = 3, each from its own fixed seed for 100,000
cycles of 20 ns: acquisitions of random length and spacing (at least
DEAD + 2 cycles apart, a quarter of them exactly that), CHOP toggled at
random cycles, and reset asserted at random points inside a cycle and
released just after an edge. A reference model of the sequence kept in the
testbench predicts every output at every edge and at every reset. A harness
counts a failure for an X or Z on any output from the first reset on, CHA
and CHB high together, a change of any output at an edge with SAMPLE high
on either side of it (reset and the first close after release excepted, as
finding CM1 of doc/design_review.rst allows), any difference from the
reference, and any situation that the run failed to meet: a swap each way,
a return to phase A with CHOP low, a fall in phase A with CHOP low, the
shortest spacing, two resets, a reset with SAMPLE high and one with both
phases open, a first close with SAMPLE high, and a change of CHOP. The last run met 310 and
313 resets, and 3777 and 3290 swaps, with no failure; the planted fault gives
77,977.

`make flow` (scripts/flow.tcl) empties build/flow and runs the stock
OpenROAD flow there on flow/config.mk: synthesis with Yosys' slang front end,
a die of 40.02 x 40.8 um, timing repair at the slow (ss_n40C_1v60) and fast
(ff_n40C_1v95) Liberty corners with a hold margin of 0.1 ns, the port delays
set again once the clock tree is built, and fixed seeds. flow/constraint.sdc
clocks CLK at 20 ns with 5 % early and late derates, and budgets 10 ns for
the SAR's inputs and for the outputs against the registers' mean clock
arrival. The routed block holds 26 cells (5 flip-flops, 3 clock buffers and
a dummy clock load, 3 input buffers, a hold delay on RST_N and 13 gates),
beside 13 taps and 101 fill cells; the flow took 83 s in the clean-clone CI
run.
scripts/flow_figures.tcl (the flow bench) reads the slacks by corner and the
unrouted nets that the flow's final report hook writes
(flow/final_figures.tcl), and the detailed router's DRC count and antenna
check from its report and log, and fails when any is missing or does not
parse.

At the end of `make flow`, scripts/seq_netlist.tcl types the routed netlist
out to build/seq/amidra_seq.spice as
`.subckt amidra_seq VDDD VSSD CLK RST_N CHOP SAMPLE CHA CHB PHASE`: one
instance for each of the 26 cells in the port order of the kit's
sky130_fd_sc_hd.spice, a renamed copy (seq_hd_*) of each cell used with
ad = as = 0.29 w and
pd = ps = 2 (w + 0.29) on each transistor (the kit's cells carry no
junctions, finding CM2 of doc/design_review.rst), and on each of the 29 nets a
capacitor to VSSD of the flow's own extracted total from its SPEF (63 fF in
all). It fails when CHA, CHB or PHASE is not driven straight from a
flip-flop. `make seq-spice` (tests/seq_spice.tcl) simulates that netlist in
plain ngspice at tt with the kit's models (pfet_01v8_hvt among them), CLK at
50 MHz with 1 ns edges, through a reset release, five falls of SAMPLE (two
swaps with CHOP high, a fall in phase A with CHOP low that moves nothing, a
swap to B and the return to A with CHOP low) and a reset in the middle of a
cycle, and compares CHA, CHB and PHASE in 23 cycles with the sequence. Its
last run matched all 23, CHA and CHB were never above 18 mV together, and the
sequencer drew 14.3 uA from its 1.8 V supply on average; it takes about
100 s and is not in CI.
