# levelwake build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PRIM_CELLS := hbt_abba hbt_abba2 mirror_p112 mirror_n114 cap_44 res_abba8 cap_cc cap_pair
SOURCES := $(shell find levelwake -name '*.py') pyproject.toml

# Run the sources of this tree, also in a copy that signoff makes for a fault
export PYTHONPATH := $(CURDIR)

.PHONY: all test venv layouts check signoff wur signoff-wur check-wur layout-wur vth compare sizing mc drc lvs pex lock clean

all: signoff check-wur signoff-wur compare sizing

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

# Block netlist: the primitives at their sizes and the xschem netlist of schematics/wur.sch
build/wur.spice: $(VENV)/.installed $(SOURCES) $(wildcard schematics/*.sch schematics/*.sym) schematics/xschemrc
	$(PY) -m levelwake.blocks.wur --out $@ --run-dir build/run

wur: build/wur.spice

# Block layout; levelwake.build writes the block's netlist beside it as build/wur.spice, as above
build/wur.gds: $(VENV)/.installed $(SOURCES) $(wildcard schematics/*.sch schematics/*.sym) schematics/xschemrc
	$(PY) -m levelwake.build wur --out $@ --run-dir build/run/wur

# Signed-off netlist: signoff's extraction of the layout, with selft=0 on every npn13G2 as in the schematic
build/wur_extracted.spice: build/wur.gds build/wur.spice
	signoff extract signoff/wur.toml -D signed_netlist= wur
	$(PY) -m levelwake.blocks.extracted build/extracted/wur.spice --out $@

# The block against its specification on the extracted netlist, with DRC, LVS and extraction
signoff-wur: build/wur_extracted.spice
	signoff run signoff/wur.toml

# The pair's matching inside the block, read from the GDS
check-wur: build/wur.gds
	$(PY) -m levelwake.check build/wur.gds --cell wur_pair --dummies 1 --guard ptap

# The block's layout alone: matching, DRC, LVS and extraction, while working on it.
# Each signoff run of wur empties build/signoff/wur, so run it apart from signoff-wur.
layout-wur: check-wur build/wur_extracted.spice
	signoff run signoff/wur.toml --only drc,lvs,pex

# Nominal rising trips of the offset bench at the typical corner; rewrites benches/wur_vth.csv
vth: build/wur.spice
	$(PY) -m levelwake.bench.vth

# Second simulation of each primitive bench: schematic and hand value at the typical corner.
# The capacitor array carries about 0.08 pF of routing against 4 pF, so it is held to 5 %.
compare: layouts
	$(PY) -m levelwake.compare signoff/prim.toml mirror --hand mirror_p112
	$(PY) -m levelwake.compare signoff/prim.toml res --hand res_abba8
	$(PY) -m levelwake.compare signoff/prim.toml cap --hand cap_cc --hand-tolerance 0.05 --tolerance 0.05

# gm/ID tables and the offset prediction of the detector
sizing: venv
	$(PY) -m levelwake.sizing wur

# The pair's and the block's offset Monte Carlo against the prediction, run outside CI with N=500.
# The sizing report runs first, because it writes the prediction that the block's runs are held to.
N ?= 40
mc: layouts build/wur.spice
	$(PY) -m levelwake.sizing wur --rst doc/sizing.rst
	$(PY) -m levelwake.sizing mc --samples $(N) --rst doc/sizing_mc.rst

drc lvs pex: layouts
	signoff run signoff/prim.toml --only $@

lock:
	signoff lock

test: venv build/wur.spice
	$(PY) -m pytest -v
	$(MAKE) all

clean:
	rm -rf build
