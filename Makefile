PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

VENV = build/venv
PY = $(VENV)/bin/python
OPENVAF ?= openvaf
KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: run test netlist tables benchmark model osdi layout lef rules signoff clean

run: $(VENV)/ready
	$(PY) -m ocobleed size lna

test: $(VENV)/ready
	$(PY) -m pytest -q

netlist: $(VENV)/ready
	$(PY) -m ocobleed write

tables: $(VENV)/ready
	$(PY) -m ocobleed devices --stale

benchmark: $(VENV)/ready
	$(PY) -m ocobleed devices --benchmark tt --jobs 1

model: $(VENV)/ready
	$(PY) -m ocobleed model

osdi: build/osdi/lna.osdi

# OpenVAF compiles for the processor that it runs on unless it is given a target, so the library is built for a
# generic one.
build/osdi/lna.osdi: cells/lna.va
	@command -v $(OPENVAF) >/dev/null || { echo "$(OPENVAF) is not installed on this machine" >&2; exit 1; }
	mkdir -p build/osdi
	$(OPENVAF) --target_cpu generic -o $@ cells/lna.va

layout: build/gds/lna.gds

# The kit's PCell library writes and deletes fixed file names in the temporary folder, so two
# KLayout runs that share one remove each other's files. Each run gets a folder of its own.
build/gds/lna.gds: $(wildcard layout/*.py) cells/lna.spice
	mkdir -p build/gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/lna.py -rd netlist=cells/lna.spice -rd gds=$@; \
	status=$$?; rm -rf $$tmp; exit $$status

# The LEF abstract of the layout. The committed lef/lna.lef is a copy of this file, which signoff's rebuilt check
# and the tests hold equal to it. The generator draws no PCells, but gets a temporary folder of its own too.
lef: build/lef/lna.lef

build/lef/lna.lef: build/gds/lna.gds layout/lef.py layout/connectivity.py layout/layers.py ocobleed/designs/lna.toml
	mkdir -p build/lef
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r layout/lef.py -rd gds=build/gds/lna.gds -rd lef=$@; \
	status=$$?; rm -rf $$tmp; exit $$status

# The rule script draws no PCells, but KLayout loads the kit's library where the environment names it, so this
# run too gets a temporary folder of its own.
rules: build/gds/lna.gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r layout/rules.py -rd gds=build/gds/lna.gds; \
	status=$$?; rm -rf $$tmp; exit $$status

signoff: layout
	signoff run signoff/lna.toml

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -e '.[test]'
	touch $@

clean:
	rm -rf build
