# =============================================================================
# Makefile  Netlists, benches and sign-off of sbpll
# =============================================================================

PYTHON   ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test lock tuning rtl signoff clean
all: netlists

# -----------------------------------------------------------------------------
# Netlists from xschem
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt line, so it is restored here.
# Runs with an empty HOME exit 1 with no netlist unless ~/.xschem exists.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist/raw
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/netlist/raw -N $*.spice $<
	@test -s build/netlist/raw/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/netlist/raw/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

test: netlists rtl
	$(PYTHON) -m pytest -q tests

# Lock run of the whole transistor loop at tt, and its plot
lock: netlists
	signoff sim signoff/sbpll.toml loop --corner tt --out build/lock
	$(PYTHON) -m sbpll.plots lock doc/img/lock_tt.png build/lock/spec/loop/tt \
	    --title "Lock from a 3 ns step, N = 28, 700 MHz, tt (schematic, bench loop)"

# Tuning curves at the three corners, and their plot
tuning: netlists
	signoff sim signoff/sbpll.toml tuning --corner tt,ss,ff --out build/tuning
	$(PYTHON) -m sbpll.plots tuning doc/img/tuning.png \
	    tt=build/tuning/spec/tuning/tt ss=build/tuning/spec/tuning/ss ff=build/tuning/spec/tuning/ff \
	    --title "Tuning curves of every band (schematic, bench tuning)"

# Lint and generic synthesis of the controller, failing on any inferred latch
rtl:
	verilator --lint-only -Wall rtl/sbpll_ctrl.sv
	@mkdir -p build
	TMPDIR=/tmp yosys -q -p 'read_slang rtl/sbpll_ctrl.sv; synth -top sbpll_ctrl; select -assert-none t:$$dlatch t:$$_DLATCH*; tee -o build/rtl_stat.txt stat'

signoff: netlists
	signoff run signoff/sbpll.toml

clean:
	rm -rf build
