# =============================================================================
# Makefile  Build, test and sign off cerloom
# =============================================================================
PYTHON_BASE ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
CELLS       := lvt_min translinear_core pmos_mirror row_end_drain mim_pair cascode_mirror_n hcrc_mirror_n \
               unit_array_13 unit_array_5n cascode_mirror_n8 quad_cc_p routed_halves
MATCHED     := translinear_core pmos_mirror row_end_drain cascode_mirror_n hcrc_mirror_n unit_array_13 \
               unit_array_5n cascode_mirror_n8 quad_cc_p routed_halves
GDS         := $(CELLS:%=build/gds/%.gds) build/gds/integrator.gds
BLOCK       := blocks/integrator

TWINS       := routed_halves
DIE_BENCHES := supply ac distortion enable offset
CORES       ?= 3
NETLISTS    := build/signoff/integrator/netlists

.PHONY: all install layouts devices schematic constraints check-matching check-twins check-junctions judge-junctions \
        test pytest \
        signoff pending \
        datasheet datasheet-runs datasheet-signoff datasheet-samples clean

all: install layouts devices

# -----------------------------------------------------------------------------
# Package
# -----------------------------------------------------------------------------
install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test,doc]'
	touch $@

# -----------------------------------------------------------------------------
# Layouts
# -----------------------------------------------------------------------------
layouts: $(GDS)

# The tree's own package comes first, so a patched copy of the project draws with its own code.
build/gds/%.gds: cells/%.py cells/%.spice cerloom/*.py $(VENV)/installed | build/gds
	PYTHONPATH=$(CURDIR) $(PYTHON) cells/$*.py build/gds

build/gds:
	mkdir -p $@

# The block prints its area and the time to draw and route it; neither is a limit.
build/gds/integrator.gds: $(BLOCK)/layout.py $(BLOCK)/integrator.spice cerloom/*.py $(VENV)/installed | build/gds
	PYTHONPATH=$(CURDIR) $(PYTHON) $(BLOCK)/layout.py build/gds

# The constraints are written from the schematic by the block's rules; commit the result. The unrouted
# drawing goes to its own folder, because one in build/gds would stand newer than its sources and never be routed.
constraints: $(VENV)/installed
	mkdir -p build/constraints
	PYTHONPATH=$(CURDIR) $(PYTHON) $(BLOCK)/layout.py --unrouted --constraints build/constraints

# -----------------------------------------------------------------------------
# Device data and the integrator's schematic
# -----------------------------------------------------------------------------
devices: build/devices/tt.json

build/devices/tt.json: cerloom/devicedata.py cerloom/spice.py signoff/integrator.limits.toml $(VENV)/installed
	$(PYTHON) -m cerloom.devicedata build/devices

# The schematic is committed; this rewrites it from cerloom/sizing.py.
schematic: $(VENV)/installed
	$(PYTHON) -m cerloom.sizing

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
# Every stage runs whatever the ones before it give, and any failing fails the target.
test: all
	@status=0; \
	$(PYTHON) -m pytest || status=1; \
	$(MAKE) --no-print-directory check-matching || status=1; \
	signoff run signoff/integrator.toml || status=1; \
	$(MAKE) --no-print-directory check-twins || status=1; \
	$(MAKE) --no-print-directory -j 5 check-junctions || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# Every matched cell is checked, and any failure fails the target.
check-matching: $(MATCHED:%=build/gds/%.gds) build/gds/integrator.gds
	@status=0; \
	for cell in $(MATCHED); do \
		PYTHONPATH=$(CURDIR) $(PYTHON) -m cerloom.rules build/gds/$$cell.gds cells/$$cell.spice \
			cells/$$cell.matching.toml || status=1; \
	done; \
	PYTHONPATH=$(CURDIR) $(PYTHON) -m cerloom.rules build/gds/integrator.gds $(BLOCK)/integrator.spice \
		$(BLOCK)/matching.toml || status=1; \
	exit $$status

# Twin nets of the routed cells, in the netlists that sign-off extracted, agree within 1 %, and those of the
# block within 2 %. The block's check is always run and printed; while signoff/pending holds its row, a pair past
# the limit (exit 3) does not fail the target, a netlist that cannot be read does, and so does a row under which
# nothing fails.
TWIN_ROW := cerloom:integrator_twin_capacitance
check-twins:
	@status=0; \
	for cell in $(TWINS); do \
		$(PYTHON) benches/twin_wiring.py --limit 1 $(NETLISTS)/$$cell.spice || status=1; \
	done; \
	$(PYTHON) benches/twin_wiring.py --limit 2 $(NETLISTS)/integrator.spice; found=$$?; \
	if [ $$found -eq 0 ] && grep -q '^$(TWIN_ROW) ' signoff/pending; then \
		echo "check-twins: the block holds 2 %, so $(TWIN_ROW) must leave signoff/pending"; status=1; \
	elif [ $$found -eq 3 ] && grep -q '^$(TWIN_ROW) ' signoff/pending; then \
		echo "check-twins: the block's miss stands in signoff/pending as $(TWIN_ROW)"; \
	elif [ $$found -ne 0 ]; then \
		status=1; \
	fi; \
	exit $$status

# The extraction hands twin nets unequal junction areas (signoff/pending, the enable_held row). This check stands
# in for the enable rows: each corner's extracted enable and enable_held run, with the junction areas of every twin
# pair of devices made equal by benches/twin_junctions.py, is run again by ngspice and judged against its row's limit.
SPEC         := build/signoff/integrator/spec
JUNCTIONS    := build/junctions
HELD_CORNERS := tt ss ff sf fs
HELD_BENCHES := enable:enable_settling enable_held:enable_held
HELD_RUNS    := $(foreach pair,$(HELD_BENCHES),$(foreach corner,$(HELD_CORNERS),$(word 1,$(subst :, ,$(pair)))/$(corner)))

check-junctions: $(HELD_RUNS:%=$(JUNCTIONS)/%/settle.txt)
	@$(MAKE) --no-print-directory judge-junctions

# Judges the figures that check-junctions left in $(JUNCTIONS); a figure missing or past its row's limit fails.
judge-junctions:
	@status=0; \
	for pair in $(HELD_BENCHES); do \
		bench=$${pair%%:*}; row=$${pair#*:}; \
		limit=$$($(PYTHON) -c 'import sys, tomllib; print(next(row["max"] for path in sys.argv[2:] for row in tomllib.load(open(path, "rb")).get("spec", []) if row["name"] == sys.argv[1]))' $$row signoff/integrator.limits.toml signoff/integrator.toml) || { echo "check-junctions: no limit for $$row"; exit 1; }; \
		for corner in $(HELD_CORNERS); do \
			value=$$(sed -n 's/^settle_us = //p' $(JUNCTIONS)/$$bench/$$corner/settle.txt); \
			if [ -z "$$value" ]; then \
				echo "check-junctions: $$bench at $$corner: settle.py gave no settle_us"; status=1; \
			elif awk -v v="$$value" -v l="$$limit" 'BEGIN { exit !(v <= l) }'; then \
				echo "check-junctions: $$row at $$corner, twin junctions equal: $$value us (at most $$limit)"; \
			else \
				echo "check-junctions: $$row at $$corner, twin junctions equal: $$value us, more than $$limit"; status=1; \
			fi; \
		done; \
	done; \
	exit $$status

$(JUNCTIONS)/%/settle.txt: FORCE
	@rm -rf $(@D) && mkdir -p $(@D)
	@test -f $(SPEC)/$*/run.sp -a -f $(SPEC)/$*/cells.spice || { echo "check-junctions: no run $* in $(SPEC)"; exit 1; }
	@cp $(SPEC)/$*/run.sp $(@D)/
	@$(PYTHON) benches/twin_junctions.py $(SPEC)/$*/cells.spice --equal $(@D)/cells.spice > $(@D)/junctions.txt
	@cd $(@D) && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1 || { echo "check-junctions: ngspice failed on $*"; exit 1; }
	@SIGNOFF_DIR=$(@D) $(PYTHON) benches/settle.py > $@ || { echo "check-junctions: settle.py failed on $*"; exit 1; }

FORCE:

pytest:
	$(PYTHON) -m pytest

signoff:
	signoff run signoff/integrator.toml

# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------
# Each run leaves its command and commit in its own folder, so every plot and table names the run that made it.
# The tree must be committed first.
datasheet-runs: datasheet-signoff datasheet-samples

datasheet-signoff: all
	$(PYTHON) doc/plots.py record build/signoff/integrator -- signoff run signoff/integrator.toml -j $(CORES)

datasheet-samples: all
	@for bench in $(DIE_BENCHES); do \
		$(PYTHON) doc/plots.py record build/signoff/integrator.sim.$$bench -- \
			signoff sim signoff/integrator.toml $$bench --samples 40 --corner tt -j $(CORES) || exit 1; \
	done

datasheet: all
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots.py

pending:
	@echo "Open items in signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

clean:
	rm -rf build spec
