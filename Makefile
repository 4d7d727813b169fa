# krater-optic: the two commands of the README, and the whole CI.
# signoff is a tool that the project needs; only its last line SIGNOFF PASS is a sign-off.

CONFIG := signoff/tia.toml

.PHONY: typical test poles layout layout-png ci clean

# Main job: the function and ac benches at the typical corner, with the core extracted, then the table
typical: layout
	signoff sim $(CONFIG) function --corner tt --samples 0
	cp build/signoff/tia.sim.function/spec/table.md build/typical_function.md
	signoff sim $(CONFIG) ac --corner tt --samples 0
	cp build/signoff/tia.sim.ac/spec/table.md build/typical_ac.md
	@cat build/typical_function.md build/typical_ac.md

# Tests of the measurement scripts
test:
	python3 -m pytest -q tests

# Each core stage's pole at tt and slow_cold (no row reads it, so signoff run skips it)
poles: layout
	signoff sim $(CONFIG) poles --corner tt --samples 0
	signoff sim $(CONFIG) poles --corner slow_cold --samples 0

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
