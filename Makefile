# the interpreter of both venvs, which tools/python-for-venvs chooses (the pinned Hdl21
# asks for Python below 3.13); make PYTHON=... overrides the choice
ifndef PYTHON
PYTHON := $(shell tools/python-for-venvs 2>/dev/null)
endif
HDL21_PYTHON := $(PYTHON)

# the tests hold both writers' netlists equal, so check and test stop here without Hdl21
ifneq ($(filter check test,$(MAKECMDGOALS)),)
ifeq ($(HDL21_PYTHON),)
$(error make $(firstword $(filter check test,$(MAKECMDGOALS))) compares the Hdl21 and plain writers and needs both. $(shell tools/python-for-venvs 2>&1))
endif
endif

# without Hdl21, a python3 of 3.13 or later builds with the plain writer unless another writer is asked
# for, and the chooser prints a line that says so
ifeq ($(PYTHON)$(filter-out plain,$(WRITER)),)
WRITER := plain
PYTHON := $(shell tools/python-for-venvs plain 2>/dev/null)
$(if $(PYTHON),$(shell tools/python-for-venvs plain >/dev/null))
endif

VENV := .venv
HDL21 := .venv-hdl21
DESIGN := designs/notch50.toml
CELLS := lossy_integrator tl_scaler_k tl_scaler_a ftrim ktrim
# the block's layout comes in step 7, so it has a netlist and no layout yet
BLOCK := lognotch
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/$(BLOCK).spice
LAYOUTS := $(CELLS:%=build/gds/%.gds)

# netlists come from Hdl21 unless WRITER=plain, which needs no Hdl21 venv
WRITER ?= hdl21
export OPHELIN_WRITER := $(WRITER)
WRITER_VENV := $(if $(filter hdl21,$(WRITER)),$(HDL21)/.done)
GENERATED := generators/parts.py generators/hdl21_writer.py generators/spice_writer.py build/netlist/.writer

.PHONY: all python venvs design netlist nodeset layout test paper devices noise weights size trims signoff check clean FORCE

all: venvs design netlist layout nodeset

venvs: $(VENV)/.done $(WRITER_VENV)

# prints the chosen interpreter, or without one the need and the versions found, and fails
python:
	$(if $(PYTHON),$(info $(PYTHON)),@tools/python-for-venvs $(WRITER))

$(VENV)/.done: pyproject.toml
	$(if $(PYTHON),,@tools/python-for-venvs $(WRITER))
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

$(HDL21)/.done: generators/requirements.txt
	$(if $(HDL21_PYTHON),,@tools/python-for-venvs)
	$(HDL21_PYTHON) -m venv $(HDL21)
	$(HDL21)/bin/pip install -q -r generators/requirements.txt
	touch $@

design: build/design/lognotch.json

build/design/lognotch.json: $(DESIGN) designs/trims.toml ophelin/system.py ophelin/conditions.py ophelin/khn.py ophelin/mapping.py ophelin/devices.py ophelin/characterise.py ophelin/trims.py $(VENV)/.done
	$(VENV)/bin/ophelin design $(DESIGN)

netlist: $(NETLISTS)

# the stamp changes only with the writer, so a change of writer rebuilds every netlist
build/netlist/.writer: FORCE
	@mkdir -p $(@D)
	@echo $(WRITER) | cmp -s - $@ || echo $(WRITER) > $@

build/netlist/%.spice: generators/%.py designs/%.toml $(GENERATED) ophelin/netlist.py $(VENV)/.done $(WRITER_VENV)
	$(VENV)/bin/ophelin netlist $*

build/netlist/tl_scaler_%.spice: generators/tl_scaler.py designs/tl_scaler.toml $(GENERATED) ophelin/netlist.py $(VENV)/.done $(WRITER_VENV)
	$(VENV)/bin/ophelin netlist tl_scaler_$*

build/netlist/ftrim.spice build/netlist/ktrim.spice: build/netlist/%.spice: generators/trims.py designs/trims.toml $(GENERATED) ophelin/netlist.py $(VENV)/.done $(WRITER_VENV)
	$(VENV)/bin/ophelin netlist $*

build/netlist/lognotch.spice: generators/lognotch.py designs/lognotch.toml generators/lossy_integrator.py generators/tl_scaler.py generators/trims.py designs/lossy_integrator.toml designs/tl_scaler.toml designs/trims.toml $(GENERATED) ophelin/netlist.py $(VENV)/.done $(WRITER_VENV)
	$(VENV)/bin/ophelin netlist lognotch

# the block's benches start every op from this nodeset, made from ops of the schematic; benches that change
# the trim codes in a session start from lognotch_trim.spice
nodeset: build/nodeset/lognotch.spice build/nodeset/lognotch_trim.spice

build/nodeset/lognotch.spice build/nodeset/lognotch_trim.spice &: build/netlist/lognotch.spice build/design/lognotch.json benches/op.sp benches/lognotch_sources.sp designs/trims.toml ophelin/nodeset.py
	$(VENV)/bin/ophelin nodeset lognotch

layout: $(LAYOUTS)

build/gds/%.gds: build/netlist/%.spice ophelin/layout.py ophelin/layout_plans.py $(VENV)/.done
	$(VENV)/bin/ophelin layout $*

# the tests hold both writers' netlists equal, so they need the Hdl21 venv whatever the writer
test: $(HDL21)/.done all
	$(VENV)/bin/python -m pytest -q

paper: $(VENV)/.done $(WRITER_VENV)
	$(VENV)/bin/ophelin paper

# the whole device table, every cell at tt, ss and ff and at 0, 27 and 70 C, and its page
devices: all
	$(VENV)/bin/ophelin characterise --rst doc/device_tables.rst

# CI characterises only the integrator at tt and 27 C, which the noise comparison needs
noise: all
	$(VENV)/bin/ophelin characterise --cell lossy_integrator --corner tt --temp 27
	$(VENV)/bin/ophelin noise

# the cells' threshold weights, with the predicted sigmas held to 40 fixed-seed mismatch samples, and what
# two integrators and four scalers of these weights imply for the notch
weights: all
	$(VENV)/bin/ophelin weights lossy_integrator tl_scaler_k tl_scaler_a --check

# the committed design files must be what ophelin size writes from their sizing sources; both scalers are
# sized into one file, each keeping the other's sizes from it
size: all
	$(VENV)/bin/ophelin size lossy_integrator --output build/size/lossy_integrator.toml
	@cmp -s designs/lossy_integrator.toml build/size/lossy_integrator.toml || { \
	  echo "designs/lossy_integrator.toml is not what ophelin size writes now; run ophelin size lossy_integrator"; exit 1; }
	@rm -f build/size/tl_scaler.toml
	$(VENV)/bin/ophelin size tl_scaler_k --output build/size/tl_scaler.toml
	$(VENV)/bin/ophelin size tl_scaler_a --output build/size/tl_scaler.toml
	@cmp -s designs/tl_scaler.toml build/size/tl_scaler.toml || { \
	  echo "designs/tl_scaler.toml is not what ophelin size writes now; run ophelin size tl_scaler_k and tl_scaler_a"; exit 1; }

# each trim cell's ratio at code 0 and its centre code, and its mean step, against the hand count of its units
trims: all
	$(VENV)/bin/ophelin trims check ftrim
	$(VENV)/bin/ophelin trims check ktrim

signoff: all
	signoff run signoff/lognotch.toml

# the steps run one after another, since each batch takes every core, and each prints its time as it ends;
# pending is printed whatever the verdict, and the verdict sets the exit status
CHECKS := test paper noise weights size trims

check: all $(HDL21)/.done
	@for step in $(CHECKS); do \
	  start=$$(date +%s); $(MAKE) --no-print-directory $$step || exit $$?; \
	  echo "make $$step: $$(( $$(date +%s) - start )) s"; \
	done
	@start=$$(date +%s); signoff run signoff/lognotch.toml; status=$$?; \
	echo "signoff run: $$(( $$(date +%s) - start )) s"; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
