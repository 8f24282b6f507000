# =============================================================================
# Makefile  Netlists, benches and sign-off of sbpll
# =============================================================================

PYTHON   ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test lock tuning signoff clean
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

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/sbpll.toml

clean:
	rm -rf build
