# levelwake build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PRIM_CELLS := hbt_abba hbt_abba2 mirror_p112 mirror_n114
SOURCES := $(shell find levelwake -name '*.py') pyproject.toml

# Run the sources of this tree, also in a copy that signoff makes for a fault
export PYTHONPATH := $(CURDIR)

.PHONY: all test venv layouts check signoff compare drc lvs pex lock clean

all: signoff compare

# Install the package and its test tools into a local environment
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# Build each demo cell in its own run folder
build/prim/%.gds: $(VENV)/.installed $(SOURCES)
	$(PY) -m levelwake.build $* --out $@ --run-dir build/run/$*

layouts: $(PRIM_CELLS:%=build/prim/%.gds)

# Prove each built array's centroids, dummies and guard ring from its GDS
check: layouts
	$(PY) -m levelwake.check $(PRIM_CELLS:%=build/prim/%.gds)

signoff: layouts check
	signoff run signoff/prim.toml

# Second simulation of each primitive bench: schematic and hand value at the typical corner
compare: layouts
	$(PY) -m levelwake.compare signoff/prim.toml mirror --expect d1_d0=1 --expect d2_d0=2

drc lvs pex: layouts
	signoff run signoff/prim.toml --only $@

lock:
	signoff lock

test: venv
	$(PY) -m pytest -v
	$(MAKE) signoff compare

clean:
	rm -rf build
