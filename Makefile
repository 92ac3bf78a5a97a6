PYTHON ?= python3
# the machine image's Python with the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/gaydpa.toml

include mk/logic.mk

.PHONY: all netlists layout png test signoff check typical trim-picks sweeps model-records datasheet clean

all: netlists layout cosim synth

netlists: cells/unit_array.spice cells/gaydpa_core.spice benches/model_sites.sp

cells/unit_array.spice cells/gaydpa_core.spice benches/model_sites.sp: scripts/netlists.py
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

# every configuration at once, each one's output printed whole when it ends; any failure fails
signoff: all
	@status=0; runs=""; \
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  log=build/$$(basename $$config .toml).signoff.log; signoff run $$config > $$log 2>&1 & runs="$$runs $$!:$$log"; done; \
	for run in $$runs; do wait $${run%%:*} || status=1; cat $${run#*:}; done; \
	exit $$status

# the tester's pick at each process, which the benches take and the trim bench checks
trim-picks: all
	$(PYTHON) scripts/trim_picks.py

check: test signoff

typical: all
	signoff sim $(CONFIG) function --corner typical

# recorded sweeps, too long for ci
sweeps: all
	$(PYTHON) scripts/sweeps.py

# the model's long 16-QAM run, recorded
model-records: all
	$(PYTHON) scripts/sweeps.py model_records

# the datasheet's plots, from the codes runs of a whole signoff run, the trim_curve sweep and the model's long run
PLOTENV := build/plotenv
DATASHEET_CORNERS := typical slow_cold slow_hot fast_cold
# a signoff run folder whose spec/codes/CORNER/command.log holds the staircase and the model's lines
CODES_RUNS ?= build/signoff/gaydpa
TRIM_CURVE_RUN ?= build/sweeps/trim_curve
MODEL_RECORDS_RUN ?= build/sweeps/model_records/spec/model_records/typical

datasheet: $(PLOTENV)/bin/python
	$(PLOTENV)/bin/python scripts/datasheet_plots.py --out doc \
		$(foreach corner,$(DATASHEET_CORNERS),--codes $(corner)=$(CODES_RUNS)) \
		$(foreach corner,typical slow_cold fast_cold,--trim $(corner)=$(TRIM_CURVE_RUN)) \
		--spectrum $(MODEL_RECORDS_RUN)

$(PLOTENV)/bin/python:
	python3 -m venv $(PLOTENV)
	$(PLOTENV)/bin/python -m pip install -q --disable-pip-version-check numpy matplotlib

clean:
	rm -rf build
