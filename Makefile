# ============================================================================
# Makefile   akitune build, benches and sign-off
# ============================================================================

PYTHON ?= python3
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZES  := design/gmc_lpf/sizes.json
CELLS  := gmc_transconductor

NETLISTS := $(CELLS:%=netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlist layout bench fit check-cards compare check-ring deps test signoff lock clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: netlist layout bench compare

netlist: $(NETLISTS)

netlist/%.spice: $(SIZES) akitune/netlist.py
	$(PYTHON) -m akitune.netlist $(SIZES) $* $@

layout: $(LAYOUTS)

# Magic exits 0 after a script error, so the GDS itself is the proof of a run.
build/gds/%.gds: layout/%.tcl layout/lib.tcl $(SIZES)
	@mkdir -p build/logs
	rm -f $@
	$(MAGIC) $< < /dev/null > build/logs/layout_$*.log 2>&1
	@test -s $@ || { tail -n 20 build/logs/layout_$*.log; echo "layout of $* failed"; exit 1; }

bench: netlist
	$(PYTHON) -m akitune.cli bench transconductor --corner tt_27

# Level 1 cards of the kit's transistors, rewritten only on request
fit:
	$(PYTHON) -m akitune.cli fit

check-cards:
	$(PYTHON) -m akitune.cli fit --check

compare: netlist
	$(PYTHON) -m akitune.cli compare

check-ring: layout
	$(PYTHON) -m akitune.guard_ring build/gds/gmc_transconductor.gds gmc_transconductor

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# Only packages that the project imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest klayout

test: deps
	$(PYTHON) -m pytest -q tests
	rm -rf build/gds $(NETLISTS)
	$(MAKE) netlist layout check-ring check-cards compare
	$(MAKE) signoff

signoff:
	signoff run signoff/gmc_lpf.toml

# Not part of CI, which compares the lock through signoff itself
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
