# snapquad make targets

CONFIG := signoff/snapquad.toml
CORE_CONFIG := signoff/snapquad_core.toml
# Each KLayout run gets its own temporary folder: the kit's PCell library writes its preprocessed
# modules there under fixed names and deletes them, so two runs at once would collide.
KLAYOUT := TMPDIR=$$(mktemp -d) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
PYDEPS := build/pydeps
PYTHON := python3
SEED ?= 7
SIGNOFF_CORES ?= $(shell nproc)

.PHONY: typ corners mc draws tune skew stab tank crossings stress test extractor-test signoff pending layout layout-picture drc lvs pex model datasheet clean

# whole circuit at typical, nominal devices
typ: stress pex-merged
	signoff sim $(CONFIG) quad --corner tt --samples 0 --out build/sim/typ

# whole circuit at every corner, nominal devices
corners: stress pex-merged
	signoff sim $(CONFIG) quad --corner tt,slow,fast --samples 0 --out build/sim/corners

# ten mismatch samples at every corner from one seed
mc: stress pex-merged
	signoff sim $(CONFIG) quad --corner tt,slow,fast --samples 10 --seed $(SEED) --out build/sim/mc_$(SEED)

# the draws of seeds 7 and 8 at typical, two mismatch sets beside the thirty of the signoff rows
DRAW_SEEDS := 7 8

draws: stress pex-merged
	status=0; for seed in $(DRAW_SEEDS); do \
	    signoff sim $(CONFIG) quad --corner tt --samples 10 --seed $$seed --out build/sim/draws_$$seed || status=$$?; \
	done; exit $$status

tune skew stab tank: stress pex-merged
	signoff sim $(CONFIG) $@ --corner tt --out build/sim/$@

# crossed corners, outside CI; the run's table is build/signoff/snapquad_crossings/spec/table.md
crossings: stress pex-merged
	signoff run crossings/snapquad_crossings.toml -j $(SIGNOFF_CORES)

# regenerate the device-voltage vectors from the netlists
stress: benches/stress_save.inc benches/stress_vectors.inc

benches/stress_save.inc benches/stress_vectors.inc: benches/stress.py $(wildcard spice/*.spice)
	$(PYTHON) benches/stress.py

extractor-test:
	PYTHONPATH=$(PYDEPS) $(PYTHON) -m pytest -v tests

signoff: stress layout pex-merged
	status=0; \
	signoff run $(CORE_CONFIG) -j $(SIGNOFF_CORES) || status=$$?; \
	signoff run $(CONFIG) -j $(SIGNOFF_CORES) || status=$$?; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# extractor tests, then every configuration, then the open items, whatever failed
test:
	$(MAKE) extractor-test
	status=0; $(MAKE) signoff || status=$$?; $(MAKE) pending; exit $$status

# drawn core and its checks
layout: build/snapquad_core.gds

build/snapquad_var.gds: layout/snapquad_var.py layout/kit.py
	$(KLAYOUT) -r layout/snapquad_var.py

build/snapquad_core.gds: layout/snapquad_core.py layout/kit.py build/snapquad_var.gds
	$(KLAYOUT) -r layout/snapquad_core.py

layout-picture: build/snapquad_core.gds
	$(KLAYOUT) -rd gds=build/snapquad_core.gds -rd png=doc/snapquad_core_layout.png -r layout/picture.py

drc lvs: layout
	signoff run $(CORE_CONFIG) --only $@ -v

pex: layout
	signoff extract $(CORE_CONFIG) snapquad_core

# Magic's netlist with the ring's single fingers merged back to ng=10 in the kit's pre-layout
# description and the HBTs kept as the schematic's instances, which the whole circuit runs on
# (design notes, "The ring's description on the extracted core" and "HBT units on the extracted core")
pex-merged: pex
	$(PYTHON) layout/merge_fingers.py --pre-layout 1 --schematic spice/snapquad_core.spice build/extracted/snapquad_core.spice build/extracted/snapquad_core_merged.spice

# fit the SystemVerilog model to transistor runs at typical, then run it in Icarus and Verilator
model:
	signoff sim $(CONFIG) model --corner tt --out build/sim/model
	mkdir -p build/model
	cp build/sim/model/spec/model/tt/snapquad_params.svh build/sim/model/spec/model/tt/points.csv build/model/

# datasheet tables and curves from one run folder
RUN ?= build/signoff/snapquad

datasheet: $(PYDEPS)/matplotlib/__init__.py
	PYTHONPATH=$(PYDEPS) $(PYTHON) doc/datasheet.py $(RUN)

$(PYDEPS)/matplotlib/__init__.py:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-warn-script-location \
	    --target $(PYDEPS) "matplotlib==3.10.3" "numpy==2.4.6"

clean:
	rm -rf build/sim build/signoff build/extracted build/snapquad_core.gds build/snapquad_var.gds
