PYTHON ?= python3
# the machine image's Python with the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/gaydpa.toml

include mk/logic.mk

.PHONY: all netlists layout png test signoff check typical sweeps clean

all: netlists layout cosim synth

netlists: cells/unit_array.spice cells/gaydpa_core.spice

cells/unit_array.spice cells/gaydpa_core.spice: scripts/netlists.py
	$(PYTHON) scripts/netlists.py

layout: build/layout/unit_array.gds

build/layout/unit_array.gds: scripts/layout/unit_array.py
	mkdir -p build/layout
	$(PYTHON_EXE) scripts/layout/unit_array.py $@

# the committed picture of the drawn array
png: doc/unit_array.png

doc/unit_array.png: build/layout/unit_array.gds scripts/layout/png.py
	$(PYTHON_EXE) scripts/layout/png.py $< $@ 1300 760

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; signoff run $$config || exit 1; done

check: test signoff

typical: all
	signoff sim $(CONFIG) function --corner typical

# recorded sweeps, too long for ci
sweeps: all
	$(PYTHON) scripts/sweeps.py

clean:
	rm -rf build
