PYTHON ?= python3
CONFIG := signoff/gaydpa.toml

include mk/logic.mk

.PHONY: all netlists test signoff check typical sweeps clean

all: netlists cosim synth

netlists: cells/unit_array.spice cells/gaydpa_core.spice

cells/unit_array.spice cells/gaydpa_core.spice: scripts/netlists.py
	$(PYTHON) scripts/netlists.py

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
