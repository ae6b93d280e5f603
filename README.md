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
range (Ib = 12 uA) for acquisition.

## 1. Block diagram

```
                 +--------------+  VBP VBN VBPC VBNC   +------------------------------------+
 IBIAS (1 uA) -->| amidra_bias  |--------------------->| amidra_core                        |
 RNG ----------->| range decode |  FAST FAST_B ------->|                                    |
                 +--------------+                      |  INP -> FVF a --X_a--> source of M2 |
                                                       |  INN -> FVF b --X_b--> source of M1 |
 INP ------------------------------------------------->|  M1 (INP), M2 (INN) -> A, B        |
 INN ------------------------------------------------->|  LCMFB load M6a/b, R_a, R_b -> C   |
                                                       |  A -> M7/M7c ----------+--> OUT     |
                                                       |  B -> M8/M8c -> M9/M10 mirror -+    |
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

## 2. Results

The table below gives the worst figure of each row at each corner. Every
figure is from the schematic (transistors with junction areas and estimated
wire loads, no layout yet), from the run of `signoff run signoff/amidra.toml`
that `make test` makes in `.ci/run`. The corners are tt (1.8 V, 27 C),
ss_cold (1.6 V, -40 C, resistors and capacitors high), ss_hot (1.6 V, 85 C,
high) and ff_hot (1.98 V, 85 C, low). Rows below the line are the project's
own, and the two stretch rows gate nothing.

| Row              | Limit         | Unit | tt        | ss_cold   | ss_hot    | ff_hot    |
|------------------|---------------|------|----------:|----------:|----------:|----------:|
| settle_fast      | at most 300   | ns   | 85.5      | 121.8     | 97.9      | 82.1      |
| settle_lp        | at most 2500  | ns   | 382.2     | 483.3     | 420.1     | 347.4     |
| iq_fast          | at most 130   | uA   | 107.0     |           |           |           |
| iq_lp            | at most 16    | uA   | 13.73     |           |           |           |
| pm_fast          | at least 55   | deg  | 69.4      | 72.6      | 69.2      | 70.4      |
| pm_lp            | at least 55   | deg  | 66.1      | 69.9      | 63.8      | 65.2      |
| gain_fast        | at least 46   | dB   | 78.0      | 80.0      | 75.4      | 74.1      |
| gain_lp          | at least 46   | dB   | 80.9      | 82.3      | 79.9      | 77.7      |
| fvf_pm           | at least 45   | deg  | 73.6      | 77.5      | 74.1      | 73.0      |
| offset_fast      | at most 4     | mV   | 2.55      |           |           |           |
| offset_lp        | at most 4     | mV   | 2.44      |           |           |           |
| function_tt      | at most 1     | LSB  | 0.0003    |           |           |           |
| function         | at most 1     | LSB  | 0.0003    | 0         | 0         | 0         |
| model_settle     | at most 15    | %    | pending   | pending   | pending   | pending   |
| ce_fast          | at least 0.8  |      | 0.20      |           |           |           |
| settle_fast_1v45 | at most 300   | ns   | 165.5     | 233.2     | 233.2     | 155.0     |
| headroom_fast    | at least 50   | mV   | 102.8     | 57.9      | 108.1     | 119.6     |
| headroom_lp      | at least 50   | mV   | 94.1      | 84.8      | 129.9     | 94.3      |
| rac_fast         | 10 to 20      | kOhm | 13.4      | 14.5      | 16.0      | 12.0      |
| rac_lp           | 75 to 135     | kOhm | 93.8      | 102.2     | 108.6     | 84.0      |
| switch_share     | at most 5     | %    | 1.77      | 0.53      | 4.35      | 1.17      |
| pm_open          | at least 45   | deg  | 49.5      | 54.1      | 48.4      | 48.5      |
| function_follow  | at most 10    | mV   | 0.042     | 0.029     | 0.048     | 0.073     |
| lp_ripple        | at most 0.293 | mV   | 0.001     | 0         | 0         | 0         |

The offset rows are the sigma of 30 fixed-seed mismatch samples at tt. The
quiescent current rows and function_tt are held at tt only, as the
specification states them. settle_fast_1v45 runs at 1.45 V and 0 and 70 C, so
its ss_cold and ss_hot columns are the same process at the same conditions.
For rac_fast the largest value of each corner is given, and for rac_lp the
only one. ce_fast misses and stands in signoff/pending with its reason.
model_settle has no model yet. No row has been run on an extracted layout,
because none is drawn yet.

The sampling switch of the testbench holds at most 500 Ohm over 0.75 to
1.05 V. `make ron` printed a worst case of 197 Ohm (ss at 1.45 V and 70 C)
over the four corners and the crossings, on the schematic. That sweep, like
every bench that closes the switch from t = 0 or runs AC, drives the NMOS
gate from a behavioural V(IN) + VDD. The function testbench, which has hold
and sample phases, drives it from a transistor bootstrap
(bench/sar_bootstrap.spice, 2 pF) and prints boot_min_v, the smallest gate
to input voltage while sampling: 1.72 V at tt (1.8 V) and 1.56 V at ss_cold
(1.6 V), from `signoff sim signoff/amidra.toml function --corner tt` and
`--corner ss_cold` on the schematic.

`make crossings` runs the block testbenches (bias, rload, fvf, headroom, loop,
step and function) at four crossings outside CI: ss at -40 C and 1.98 V, ff at
85 C and 1.6 V, and slow transistors with low passives (ss, -40 C, 1.6 V) and
fast transistors with high passives (ff, 85 C, 1.98 V). In its last run every
row was met on the schematic except the stretch row ce_fast (0.20 at most).
The tightest figures were pm_open at 45.6 deg (ss, -40 C, 1.98 V),
headroom_fast at 51.9 mV (same crossing) and rac_lp at 76.5 kOhm (slow
transistors with low passives).

## 3. Getting started

The typical step response in the fast range runs with

```
make sim
make sim CORNER=ss TEMP=-40 VDD=1.6 RNG=fast
```

and the whole sign-off, as CI runs it, with

```
make test
```

`make sim` runs the step testbench through `signoff sim` (defaults tt, 27 C,
1.8 V, fast) and prints the step testbench's own figures for that point:
settling time, peak load current and current efficiency of each edge and of
the worse edge (settle_ns, ipk_ua, ce). It leaves out signoff's verdicts on
the rows of that bench, which are judged at their own ranges, and fails when a
figure is missing. CORNER takes a corner name or a process (ss maps to ss_cold
and ff to ff_hot, whose resistor and capacitor corners they carry), and RNG
takes fast or lp. `make test` checks that the generated function testbench is
up to date, runs the measurement tests, runs `signoff run signoff/amidra.toml`
whole and prints signoff/pending. `make ron` runs the switch on-resistance
sweep and `make crossings` the crossings. `make layout`, `make lvs`,
`make pex` and `make model` stop with a message until those parts exist.

## 4. Tools

The project needs the following tools on PATH.

| Tool    | Use                                                            |
|---------|----------------------------------------------------------------|
| signoff | the project's sign-off; only SIGNOFF PASS on its last line is signed off, and SIGNOFF OPEN means that every failure stands in signoff/pending |
| ngspice | every simulation (version 45, run by signoff)                 |
| sky130A | the PDK under PDK_ROOT, device models from libs.tech/combined   |
| tclsh   | the deck generator, the sweeps and the garbled-input test (Tcl 8.6) |
| make    | the targets above                                              |

`.ci/run` installs make and Tcl from the Debian packages and expects signoff,
ngspice and the PDK where the machine provides them.

## 5. Repository layout

The repository is organised as follows.

| Path                     | Contents                                                   |
|--------------------------|------------------------------------------------------------|
| spice/                   | hand-written SPICE, one block a file, amidra.spice on top  |
| bench/                   | ngspice testbenches, SAR sampler and bootstrap, fixtures   |
| bench/measure/           | measurement includes shared by testbenches and tests       |
| scripts/                 | the function deck generator, the sweeps, crossings.toml    |
| tests/                   | measurement tests: measure.toml, cases/, garbled.tcl       |
| signoff/amidra.toml      | sign-off configuration with the project's own rows         |
| signoff/amidra.limits.toml | locked copy of the specification's limits              |
| signoff/pending          | every open row and part, with its reason                   |
| doc/                     | design review, layout plan and design failure notes        |
| bench/bias.spice         | bias block alone, run by `signoff sim ... bias` and crossings |
| .ci/run                  | CI entry point                                             |

bench/function.spice is generated by scripts/function_deck.tcl and must not
be edited by hand.

## 6. Measurement tests

The testbenches take their measurements from shared include files in
bench/measure/ (settling, peak load current and current efficiency, loop
margin, the Tian loop gain, the acquisition error and the smallest value over
repeated windows). Current efficiency is the peak load current of each edge
over the current that the VDD pin delivers at the instant of that peak.
tests/measure.toml runs them on synthetic decks in tests/cases/ whose answers
are known in closed form: exponential edges of 10 and 20 ns with load current
peaks of 1 and 0.5 mA in both orders, where the VSS pin carries another
current than VDD on the falling edge, a two-pole loop, a loop broken between a
loaded driver and a loaded gate, two acquisitions with set errors in both
orders, and two windows with set dips in both orders. tests/garbled.tcl feeds
the same decks a missing edge, a missing load current or VDD current on the
falling edge, a loop without crossover, and an acquisition or a window past
the end of the run, and requires that no figure is printed. The headroom, load
resistance and ripple figures are plain node differences and ngspice measures
and have no test of their own.
