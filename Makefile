# krater-optic: the two commands of the README, and the whole CI.
# signoff is a tool that the project needs; only its last line SIGNOFF PASS is a sign-off.

CONFIG := signoff/tia.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/installed

# signoff runs the benches' scripts as python3, so the environment's python3 comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: typical test poles curves pulse-plot sensitivity model-records crossings layout layout-png ci clean

# Python packages that the measurements and their tests import, in a virtual environment,
# since a system Python may refuse pip installs
$(READY): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(READY)

# Main job: the function and ac benches at the typical corner, with the core extracted, then the table
typical: $(READY) layout
	signoff sim $(CONFIG) function --corner tt --samples 0
	cp build/signoff/tia.sim.function/spec/table.md build/typical_function.md
	signoff sim $(CONFIG) ac --corner tt --samples 0
	cp build/signoff/tia.sim.ac/spec/table.md build/typical_ac.md
	@cat build/typical_function.md build/typical_ac.md

# Tests of the measurement scripts
test: $(READY)
	$(PYTHON) -m pytest -q tests

# Each core stage's pole at tt and slow_cold (no row reads it, so signoff run skips it)
poles: layout
	signoff sim $(CONFIG) poles --corner tt --samples 0
	signoff sim $(CONFIG) poles --corner slow_cold --samples 0

# The datasheet's curves at tt, drawn into doc/ (no row reads the bench, so signoff run skips it)
CURVES := build/curves
curves: $(READY) layout
	signoff sim $(CONFIG) curves --corner tt --samples 0 --out $(CURVES)
	$(PYTHON) doc/plots/curves.py $(CURVES)/spec/curves/tt doc

# The datasheet's pulse train at tt, input and output overlaid
PULSE_RUN ?= build/pulse_plot
pulse-plot: $(READY) layout
	signoff sim $(CONFIG) pulse --corner tt --samples 0 --out $(PULSE_RUN)
	$(PYTHON) doc/plots/pulse.py $(PULSE_RUN)/spec/pulse/tt/pulse.txt doc/pulse_train.png

# Sensitivity at 155.52 Mb/s for a bit error ratio of 1e-12, and the PRBS-7 eye, at tt
# (no row reads the bench, so signoff run skips it)
SENSITIVITY_RUN ?= build/sensitivity
sensitivity: $(READY) layout
	signoff sim $(CONFIG) sensitivity --corner tt --samples 0 --out $(SENSITIVITY_RUN)
	$(PYTHON) benches/sensitivity.py --dir $(SENSITIVITY_RUN)/spec/sensitivity/tt
	$(PYTHON) doc/plots/eye.py $(SENSITIVITY_RUN)/spec/sensitivity/tt doc/eye_prbs7.png

# The model bench at every corner, then its models past CI's range (10 nA to 15 mA): the records
# table and the transimpedance plot in doc/. A corner that fails is recorded as failed.
MODEL_RUN ?= build/model
model-records: $(READY) layout
	-signoff sim $(CONFIG) model --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 5 --out $(MODEL_RUN)
	$(PYTHON) model/records.py $(MODEL_RUN)/spec/model doc --source "make model-records on commit $$(git rev-parse --short HEAD)"

# The benches of every row but the model's at the crossings of the specification's ranges, outside CI
CROSSINGS := x_slow_cold_fast_passives,x_slow_hot_fast_passives,x_fast_cold_slow_passives,x_fast_hot_slow_passives,x_fast_hot_low_supply,x_slow_cold_high_supply,x_sf_cold,x_sf_hot,x_fs_cold,x_fs_hot
crossings: $(READY) layout
	-signoff sim crossings/crossings.toml ac loop noise pulse startup saturation settle function recovery pulse_sweep --corner $(CROSSINGS) --samples 0 -j 8 --out build/crossings
	$(PYTHON) crossings/table.py build/crossings/spec/values.csv > build/crossings/table.md
	@cat build/crossings/table.md

# The core's layout from the kit's PCells, and its picture for the documents
KLAYOUT := KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/tia_core.py -rd out=build/layout/tia_core.gds

layout-png: layout
	$(KLAYOUT) -r layout/png.py -rd gds=build/layout/tia_core.gds -rd png=doc/tia_core_layout.png -rd width=900 -rd height=840

# Everything that CI runs
ci:
	.ci/run

clean:
	rm -rf build
