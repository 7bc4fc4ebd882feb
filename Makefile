# snapquad make targets

CONFIG := signoff/snapquad.toml
PYDEPS := build/pydeps
PYTHON := python3
SEED ?= 7
SIGNOFF_CORES ?= $(shell nproc)

.PHONY: typ corners mc tune skew stab stress test extractor-test signoff pending layout drc lvs pex model datasheet clean

# whole circuit at typical, nominal devices
typ: stress
	signoff sim $(CONFIG) quad --corner tt --samples 0 --out build/sim/typ

# whole circuit at every corner, nominal devices
corners: stress
	signoff sim $(CONFIG) quad --corner tt,slow,fast --samples 0 --out build/sim/corners

# ten mismatch samples at every corner from one seed
mc: stress
	signoff sim $(CONFIG) quad --corner tt,slow,fast --samples 10 --seed $(SEED) --out build/sim/mc_$(SEED)

tune skew stab: stress
	signoff sim $(CONFIG) $@ --corner tt --out build/sim/$@

# regenerate the device-voltage vectors from the netlists
stress: benches/stress_save.inc benches/stress_vectors.inc

benches/stress_save.inc benches/stress_vectors.inc: benches/stress.py $(wildcard spice/*.spice)
	$(PYTHON) benches/stress.py

extractor-test:
	PYTHONPATH=$(PYDEPS) $(PYTHON) -m pytest -v tests

signoff: stress
	signoff run $(CONFIG) -j $(SIGNOFF_CORES)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# extractor tests, then every configuration, then the open items, whatever failed
test:
	$(MAKE) extractor-test
	status=0; $(MAKE) signoff || status=$$?; $(MAKE) pending; exit $$status

layout drc lvs pex:
	@echo "make $@: the drawn core is not built yet; it is listed in signoff/pending" >&2
	@exit 1

model:
	@echo "make model: the SystemVerilog model is not built yet; it is listed in signoff/pending" >&2
	@exit 1

datasheet:
	@echo "make datasheet: the datasheet is not built yet; it is listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build/sim build/signoff
