PYTHON ?= python3
VENV := .venv
HDL21 := .venv-hdl21
DESIGN := designs/notch50.toml
CELLS := lossy_integrator tl_scaler_k tl_scaler_a
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all venvs design netlist layout test signoff check clean

all: venvs design netlist layout

venvs: $(VENV)/.done $(HDL21)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

$(HDL21)/.done: generators/requirements.txt
	$(PYTHON) -m venv $(HDL21)
	$(HDL21)/bin/pip install -q -r generators/requirements.txt
	touch $@

design: build/design/lognotch.json

build/design/lognotch.json: $(DESIGN) ophelin/system.py ophelin/conditions.py ophelin/khn.py ophelin/mapping.py ophelin/devices.py $(VENV)/.done
	$(VENV)/bin/ophelin design $(DESIGN)

netlist: $(NETLISTS)

build/netlist/%.spice: generators/%.py generators/parts.py designs/%.toml ophelin/netlist.py $(VENV)/.done $(HDL21)/.done
	$(VENV)/bin/ophelin netlist $*

build/netlist/tl_scaler_%.spice: generators/tl_scaler.py generators/parts.py designs/tl_scaler.toml ophelin/netlist.py $(VENV)/.done $(HDL21)/.done
	$(VENV)/bin/ophelin netlist tl_scaler_$*

layout: $(LAYOUTS)

build/gds/%.gds: build/netlist/%.spice ophelin/layout.py ophelin/layout_plans.py $(VENV)/.done
	$(VENV)/bin/ophelin layout $*

test: all
	$(VENV)/bin/python -m pytest -q

signoff: all
	signoff run signoff/lognotch.toml

# pending is printed whatever the verdict, and the verdict sets the exit status
check: test
	@signoff run signoff/lognotch.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
