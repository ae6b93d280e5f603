# ============================================================================
# Makefile -- AMIDRA simulation and sign-off targets
# ============================================================================

CONFIG ?= signoff/amidra.toml
CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
RNG    ?= fast

# process names map onto the corner that carries their resistor and capacitor
SIGNOFF_CORNER = $(or $(if $(filter ss,$(CORNER)),ss_cold),$(if $(filter ff,$(CORNER)),ff_hot),$(CORNER))
RNG_LEVEL      = $(if $(filter fast,$(RNG)),1,$(if $(filter lp,$(RNG)),0,$(error RNG must be fast or lp)))

.PHONY: sim test ron crossings mismatch replay plots plot-tools decks check-decks measure-tests \
        layout lvs pex model flow seq-spice clean

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# Every simulation target draws the layout first, because the rows run on its
# extraction.

# One nominal run (--samples 0 leaves out the mismatch samples of any row).
# signoff sim also judges every row of the step bench at the point asked, and
# exits 1 when one misses (settle_fast under RNG=lp, say); those verdicts are
# not this target's. The filter prints the step bench's own figures and fails
# when the run or a figure is missing.
sim: layout
	mkdir -p build
	signoff sim $(CONFIG) step --corner $(SIGNOFF_CORNER) --at temp=$(TEMP) \
	    --at vdd=$(VDD) --at rng=$(RNG_LEVEL) --samples 0 --out build/sim \
	    > build/sim.log 2>&1 || true
	tclsh scripts/step_figures.tcl build/sim.log

ron:
	tclsh scripts/ron_sweep.tcl

crossings: layout flow
	tclsh scripts/crossings.tcl

# The mismatch samples that CI leaves out: low-power settling and supply
# current at tt (rows of scripts/mismatch.toml), and the plain and chopped
# offset sigma at the extreme corners. Each run is
# BENCH:CORNER:RNG:ROW, and only that row's verdict is kept, because signoff
# sim judges every row of the bench at the range asked.
MISMATCH_RUNS = step:tt:0:settle_lp_mismatch idle:tt:0:iq_lp_mismatch \
                offset:ss_cold:1:offset_fast offset:ss_cold:0:offset_lp \
                offset:ff_hot:1:offset_fast offset:ff_hot:0:offset_lp \
                chop_offset:ss_cold:1:chop_offset_fast chop_offset:ss_cold:0:chop_offset_lp \
                chop_offset:ff_hot:1:chop_offset_fast chop_offset:ff_hot:0:chop_offset_lp

mismatch: layout
	rm -rf build/mismatch
	mkdir -p build/mismatch
	date -u '+%Y-%m-%d %H:%M UTC' > build/mismatch/summary.txt
	for run in $(MISMATCH_RUNS); do \
	    set -- $$(echo $$run | tr : ' '); \
	    log=build/mismatch/$$1_$$2_$$3.log; \
	    signoff sim scripts/mismatch.toml $$1 --corner $$2 --at rng=$$3 \
	        --out build/mismatch/$$1_$$2_$$3 > $$log 2>&1; \
	    grep "^row $$4," $$log >> build/mismatch/summary.txt || \
	        { echo "no verdict of row $$4 in $$log"; exit 1; }; \
	done
	cat build/mismatch/summary.txt

# The first 50 acquisitions of the replay on the extracted transistors and
# on the model fitted at tt, for the recorded model-to-transistor difference
replay: layout
	rm -rf build/replay
	mkdir -p build/replay
	date -u '+%Y-%m-%d %H:%M UTC' > build/replay/summary.txt
	signoff sim scripts/replay.toml model_replay --corner tt --out build/replay/run \
	    > build/replay/run.log 2>&1 || true
	grep -E '^row |^model_replay tt' build/replay/run.log >> build/replay/summary.txt
	grep -q '^row replay_difference' build/replay/run.log || \
	    { echo "no verdict of row replay_difference in build/replay/run.log"; exit 1; }
	cat build/replay/summary.txt

# datasheet curves in doc/plots and the layout picture
plots: plot-tools layout
	tclsh scripts/plots.tcl

plot-tools:
	@command -v gnuplot >/dev/null 2>&1 || { \
	    echo "make plots needs gnuplot on PATH (Debian package gnuplot-nox)"; exit 1; }

# ----------------------------------------------------------------------------
# Generated decks
# ----------------------------------------------------------------------------

decks:
	tclsh scripts/function_deck.tcl
	tclsh scripts/function_chop_deck.tcl
	tclsh scripts/replay_deck.tcl

check-decks:
	mkdir -p build/decks
	tclsh scripts/function_deck.tcl build/decks/function.spice
	cmp bench/function.spice build/decks/function.spice || \
	    { echo "bench/function.spice differs from scripts/function_deck.tcl"; exit 1; }
	tclsh scripts/function_chop_deck.tcl build/decks/function_chop.spice
	cmp bench/function_chop.spice build/decks/function_chop.spice || \
	    { echo "bench/function_chop.spice differs from scripts/function_chop_deck.tcl"; exit 1; }
	tclsh scripts/replay_deck.tcl build/decks/replay.spice
	cmp bench/replay.spice build/decks/replay.spice || \
	    { echo "bench/replay.spice differs from scripts/replay_deck.tcl"; exit 1; }

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

# known answers and garbled input for the testbench measurements
measure-tests:
	mkdir -p build
	signoff run tests/measure.toml 2>&1 | tee build/measure.log
	@tail -n 1 build/measure.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	    { echo "measurement tests ended neither PASS nor OPEN"; exit 1; }
	tclsh tests/garbled.tcl

# the drawn cells first (DRC, LVS, the top cell's own row and the layout
# fault), then every row on their extraction; the sequencer's flow runs once
# before them, from an empty build/flow, for the flow rows
test: check-decks measure-tests layout flow
	signoff run signoff/amidra_drawn.toml 2>&1 | tee build/signoff_drawn.log
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@for log in build/signoff_drawn.log build/signoff.log; do \
	    tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	        { echo "sign-off run in $$log ended neither PASS nor OPEN"; exit 1; }; \
	done

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

DRAWN = amidra amidra_bias amidra_core

layout:
	magic -dnull -noconsole -T sky130A layout/amidra.tcl

# signoff extract runs Magic's extraction and netgen's match of each drawn
# cell and writes its extracted netlist (C only) to build/extracted
lvs pex: layout
	signoff extract signoff/amidra_drawn.toml $(DRAWN)
	@ls -l $(addprefix build/extracted/,$(addsuffix .spice,$(DRAWN)))

# ----------------------------------------------------------------------------
# Chopper sequencer
# ----------------------------------------------------------------------------

# The stock OpenROAD flow on flow/config.mk, from an empty build/flow, then
# the routed netlist typed out for ngspice in build/seq/amidra_seq.spice.
# NUM_CORES caps the flow's threads (default: nproc).
flow:
	tclsh scripts/flow.tcl

# The typed-out sequencer in ngspice at tt through a reset release and five
# falls of SAMPLE (about 2 minutes; not in CI)
seq-spice:
	tclsh tests/seq_spice.tcl

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

# The model bench compiles its own copy in each run folder; this one is for
# use outside sign-off (load it with pre_osdi build/model/amidra.osdi).
model:
	mkdir -p build/model
	openvaf model/amidra.va -o build/model/amidra.osdi

clean:
	rm -rf build
