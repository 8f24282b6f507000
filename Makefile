# =============================================================================
# Makefile  Netlists, benches and sign-off of sbpll
# =============================================================================

PYTHON   ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/ring_lvs.spice

.PHONY: all netlists layout extract wireloads datasheet layout-plot test lock loop-full tuning phase-noise ferr dutymon-trips crossings rtl flow ripple signoff clean FORCE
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

# The drawn ring's LVS netlist leaves out its wire loads (lvs_ignore=open), which
# LVS would refuse as ideal elements.
build/netlist/%_lvs.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist/raw
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1' \
	    -o build/netlist/raw -N $*_lvs.spice $<
	@test -s build/netlist/raw/$*_lvs.spice || { echo "xschem wrote no netlist for $*_lvs"; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/netlist/raw/$*_lvs.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $*_lvs has no .subckt $*"; exit 1; }
	@! grep -q '^C' $@ || { echo "netlist of $*_lvs still holds wire loads"; exit 1; }

# -----------------------------------------------------------------------------
# Layout of the ring from its Magic script
# -----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ring.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@! grep -e 'problems occurred' -e '^Error' build/layout/magic.log
	@test -s $@

# Magic writes every finger and dummy as a device, which doubled the benches'
# time, so sbpll simulates this copy with parallel fingers merged into m.
extract: build/layout/ring_merged.spice

build/layout/ring_merged.spice: build/layout/ring.gds $(NETLISTS)
	signoff extract signoff/ring.toml ring
	$(PYTHON) -m sbpll.fingers build/extracted/ring.spice $@

# Wire loads of the ring schematic from the drawing, named by the script's last
# commit, so the script must be committed first
wireloads: build/layout/ring_merged.spice
	$(PYTHON) -m sbpll.wireloads build/extracted/ring.spice xschem/ring.sch \
	    $$(git log -1 --format=%h -- layout/ring.tcl)
	$(MAKE) netlists

# Picture of the drawn ring for the layout note
layout-plot: build/layout/ring.gds
	$(PYTHON_EXE) layout/plot.py build/layout/ring.gds doc/img/ring_layout.png

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

test: netlists rtl
	$(PYTHON) -m pytest -q tests

# Whole transistor loop for 40 cycles a sign at one corner, outside CI
# because a run takes over 30 CPU minutes (results in the loop-whole-run note)
CORNER ?= tt
loop-full: netlists extract
	signoff sim signoff/sbpll.toml loop_full --corner $(CORNER) --out build/loop-full/$(CORNER)

# Whole transistor loop in lock under 50 mV of 1 MHz supply ripple at tt, outside
# CI because each of its two runs takes about 30 CPU minutes (ripple note)
ripple: netlists extract
	signoff sim signoff/sbpll.toml ripple_run --corner tt --out build/ripple

# Lock runs of the whole transistor loop at tt, and their plot
lock: netlists extract
	$(MAKE) loop-full CORNER=tt
	$(PYTHON) -m sbpll.plots lock doc/img/lock_tt.png build/loop-full/tt/spec/loop_full/tt \
	    --title "Lock from a 3 ns step, N = 28, 700 MHz, tt (extracted ring, bench loop_full)"

# Tuning curves at the three corners, and their plot
tuning: netlists extract
	signoff sim signoff/sbpll.toml tuning --corner tt,ss,ff --out build/tuning
	$(PYTHON) -m sbpll.plots tuning doc/img/tuning.png \
	    tt=build/tuning/spec/tuning/tt ss=build/tuning/spec/tuning/ss ff=build/tuning/spec/tuning/ff \
	    --title "Tuning curves of every band (extracted ring, bench tuning)"

# Jitter estimate at ss and its phase noise by source. signoff sim exits 1 on a
# missed row, so its status is dropped, and the plot fails if the run left no table.
phase-noise: netlists extract
	rm -rf build/jitter
	-signoff sim signoff/sbpll.toml jitter --corner ss --out build/jitter
	$(PYTHON) -m sbpll.plots phase-noise doc/img/phase_noise.png build/jitter/spec/jitter/ss \
	    --title "Phase noise by source at 700 MHz, ss, N = 28 (extracted ring, bench jitter)\nestimate from ISF and .noise, not a simulated random jitter"

# FERR against the true error from the model sweep and the extracted ring at tt,
# its table and its plot
ferr: netlists extract
	rm -rf build/ferr
	signoff sim signoff/sbpll.toml ferr --corner tt --out build/ferr
	cp build/ferr/spec/ferr/tt/ferr_table.txt doc/ferr_table.txt
	$(PYTHON) -m sbpll.plots ferr doc/img/ferr.png build/ferr/spec/ferr/tt \
	    --title "FERR against the true error (controller in Icarus with the model, N = 16 and 28;\nextracted ring and divider at tt, N = 28, bench ferr)"

# Trip points of the duty monitor at 400 and 700 MHz and three corners, each with
# its nominal run and two mismatch samples, and their table and plot. signoff sim
# exits 1 on a missed row, so its status is dropped, and the table fails if a run
# printed no trips.
dutymon-trips: netlists extract
	rm -rf build/dutymon-trips
	-signoff sim signoff/sbpll.toml dutymon --corner tt,ss,ff --samples 2 --at fclk=400e6,700e6 -j 2 \
	    --out build/dutymon-trips
	$(PYTHON) -m sbpll.dutymon doc/dutymon_trips.rst build/dutymon-trips/spec/dutymon
	$(PYTHON) -m sbpll.plots dutymon-trips doc/img/dutymon_trips.png build/dutymon-trips/spec/dutymon \
	    --title "Duty monitor flags against the duty of clk_out, nominal runs, ticks at every run's trips\n(schematic dutymon, d2s and outbuf, bench dutymon, 400 and 700 MHz, tt, ss, ff)"

# Lint and generic synthesis of the controller, failing on any inferred latch
rtl:
	verilator --lint-only -Wall rtl/sbpll_ctrl.sv
	@mkdir -p build
	TMPDIR=/tmp yosys -q -p 'read_slang rtl/sbpll_ctrl.sv; synth -top sbpll_ctrl; select -assert-none t:$$dlatch t:$$_DLATCH*; tee -o build/rtl_stat.txt stat'

# Controller through the stock OpenROAD flow, with its slow and fast timing
flow:
	$(PYTHON) -m sbpll.flow

# -----------------------------------------------------------------------------
# Corner crossings
# -----------------------------------------------------------------------------

CROSSINGS      := slow_cold fast_hot_low ss_low_rc ff_high_rc
CROSS_SHORT    := tuning biasgen_dc biasgen_startup bias_noise kick supply pump d2s_range duty dutymon
CROSS_LONG     := divider model
cross_logs      = $(foreach bench,$(1),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)/$(corner).log))

# Each run keeps its exit status in its log, so one miss does not stop the
# others. The summary then fails on any miss, unmeasured row or lost run.
crossings: netlists extract
	$(MAKE) -j 4 $(call cross_logs,$(CROSS_SHORT))
	$(MAKE) -j 4 $(call cross_logs,$(CROSS_LONG))
	@status=0; \
	for log in $(call cross_logs,$(CROSS_SHORT) $(CROSS_LONG)); do \
	    test -f $$log || { echo "$$log: no run"; status=1; continue; }; \
	    grep -H -e '^row .*missed' -e '^row .*not measured' -e '^exit [1-9]' $$log && status=1; \
	done; exit $$status

build/crossings/%.log: FORCE
	@mkdir -p $(dir $@)
	@git rev-parse HEAD | sed 's/^/commit /' > $@.part
	signoff sim crossings/crossings.toml $(word 1,$(subst /, ,$*)) --corner $(notdir $*) \
	    -j 1 --samples 0 --out build/crossings/$* >> $@.part 2>&1; echo "exit $$?" >> $@.part
	@mv $@.part $@

FORCE:

signoff: netlists extract
	signoff run signoff/sbpll.toml

# Results table of the datasheet from the last sign-off run, named by RUN
datasheet:
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN='the sign-off run on commit ...'"; exit 1; }
	$(PYTHON) -m sbpll.datasheet build/signoff/sbpll/spec/values.csv "$(RUN)" doc/results.rst

clean:
	rm -rf build
