# ============================================================================
# Makefile   akitune build, benches and sign-off
# ============================================================================

PYTHON ?= python3
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZES  := design/gmc_lpf/sizes.json
PARTS  := gmc_transconductor gmc_bias gmc_vcm gmc_cmfb gmc_trim_array
CELLS  := $(PARTS) gmc_lpf
DRAWN  := $(CELLS)
RINGS  ?= $(DRAWN)

NETLISTS := $(CELLS:%=netlist/%.spice)
LAYOUTS  := $(DRAWN:%=build/gds/%.gds)

.PHONY: all size check-size plan check-plan netlist layout bench fit check-cards compare check-ring check-capm deps test signoff lock clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: size plan netlist layout bench compare

# Sizes and the sizing report from the default specification
size:
	$(PYTHON) -m akitune.cli size

check-size:
	$(PYTHON) -m akitune.cli size --check

# Trim array, predicted codes, trim report and the ac bench's search. The
# plan covers the wiring of the whole block as drawn from the committed sizes,
# so a new plan is drawn and planned again until sizes.json stays put.
EXTRACTED := build/extracted/gmc_lpf.spice

plan: $(EXTRACTED)
	$(PYTHON) -m akitune.cli plan --extracted build/extracted

check-plan: $(EXTRACTED)
	$(PYTHON) -m akitune.cli plan --check --extracted build/extracted

build/extracted/gmc_lpf.spice: $(LAYOUTS) $(NETLISTS)
	rm -f $@
	signoff extract signoff/gmc_lpf.toml gmc_lpf
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

netlist: $(NETLISTS)

netlist/%.spice: $(SIZES) akitune/netlist.py
	$(PYTHON) -m akitune.netlist $(SIZES) $* $@

layout: $(LAYOUTS)

# Magic exits 0 after a script error, so the GDS itself is the proof of a run.
build/gds/gmc_lpf.gds: $(PARTS:%=build/gds/%.gds) $(NETLISTS)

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
	@for cell in $(RINGS); do \
	    $(PYTHON) -m akitune.guard_ring build/gds/$$cell.gds $$cell || exit 1; \
	done

check-capm: layout
	@for cell in $(DRAWN); do \
	    $(PYTHON) -m akitune.capm build/gds/$$cell.gds $$cell || exit 1; \
	done

# ----------------------------------------------------------------------------
# Hdl21 back end
# ----------------------------------------------------------------------------

# Hdl21 runs in a venv of its own and is never imported by the package
VENV_HDL21   := .venv-hdl21
HDL21_PYTHON ?= $(VENV_HDL21)/bin/python
HDL21_DIR    ?= build/hdl21

.PHONY: venv-hdl21 netlist-hdl21

venv-hdl21: $(VENV_HDL21)/.done

$(VENV_HDL21)/.done:
	$(PYTHON) -m venv --clear $(VENV_HDL21)
	$(VENV_HDL21)/bin/python -m pip install --quiet --disable-pip-version-check hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

netlist-hdl21: $(CELLS:%=$(HDL21_DIR)/%.spice)

$(HDL21_DIR)/%.spice: $(SIZES) akitune/netlist.py akitune/hdl21_writer.py akitune/hdl21_backend.py
	$(PYTHON) -m akitune.hdl21_backend --python $(HDL21_PYTHON) $(SIZES) $* $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# Only packages that the project imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest klayout

test: deps
	$(PYTHON) -m pytest -q tests
	rm -rf build/gds $(NETLISTS)
	$(MAKE) check-size check-plan netlist layout check-ring check-capm check-cards compare
	$(MAKE) signoff

signoff:
	signoff run signoff/gmc_lpf.toml

# Not part of CI, which compares the lock through signoff itself
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
