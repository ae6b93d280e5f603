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

.PHONY: sim test ron crossings decks check-decks measure-tests layout lvs pex model clean

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

sim:
	signoff sim $(CONFIG) step --corner $(SIGNOFF_CORNER) --at temp=$(TEMP) \
	    --at vdd=$(VDD) --at rng=$(RNG_LEVEL) --out build/sim

ron:
	tclsh scripts/ron_sweep.tcl

crossings:
	tclsh scripts/crossings.tcl

# ----------------------------------------------------------------------------
# Generated decks
# ----------------------------------------------------------------------------

decks:
	tclsh scripts/function_deck.tcl

check-decks:
	mkdir -p build/decks
	tclsh scripts/function_deck.tcl build/decks/function.spice
	cmp bench/function.spice build/decks/function.spice || \
	    { echo "bench/function.spice differs from scripts/function_deck.tcl"; exit 1; }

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

test: check-decks measure-tests
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	    { echo "sign-off run ended neither PASS nor OPEN"; exit 1; }

# ----------------------------------------------------------------------------
# Parts not built yet
# ----------------------------------------------------------------------------

layout lvs pex model:
	@echo "make $@: not built yet; the layout and the Verilog-A model are listed in signoff/pending"
	@exit 1

clean:
	rm -rf build
