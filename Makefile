# rivertune build and sign-off
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps sim test pytest signoff timestep crossings coverage trimwindow layout osdi model datasheet clean

# Python packages that the project imports, pinned
PYTHON_PACKAGES := pytest==9.2.0 numpy==2.4.6 klayout==0.30.12 matplotlib==3.11.2
deps:
	python3 -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)

# main job: both bands at the power-up codes, typical corner
sim: deps layout osdi
	$(SIGNOFF) sim signoff/rivertune.toml osc --corner tt

pytest: deps
	python3 -m pytest -q tests

# every configuration, whole; the last line of each run is its verdict
signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config | tee build/signoff.$$(basename $$config .toml).log || status=1; \
		tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: deps pytest layout osdi
	$(MAKE) signoff

# osc bench at typical with half the time step, beside the plain run
timestep: layout osdi
	@mkdir -p build/timestep
	sed -e 's/0\.4p/0.2p/g' -e 's#\.\./cells/#../../cells/#' -e 's#^\.include macro\.inc#.include ../../benches/macro.inc#' \
		benches/osc.sp > build/timestep/osc.sp
	sed -e 's#^deck = "benches/osc.sp"#deck = "build/timestep/osc.sp"#' -e '1a name = "timestep"' \
		signoff/rivertune.toml > build/timestep/timestep.toml
	$(SIGNOFF) sim signoff/rivertune.toml osc --corner tt --samples 0 | tee build/timestep/step_0p4.log
	$(SIGNOFF) sim build/timestep/timestep.toml osc --corner tt --samples 0 | tee build/timestep/step_0p2.log

# each block's shortest bench at the crossings, outside CI; results in build/crossings/summary.txt
# The tune bench runs where the supply pushing and the passives move the bands the most.
CROSSINGS := slow_cold_high fast_hot_low sf fs ss_bcs ff_wcs
CROSSING_BENCHES ?= osc vce refstart
CROSSING_TUNE ?= fast_hot_low slow_cold_high ss_bcs ff_wcs
crossings: layout osdi
	@mkdir -p build/crossings
	sed -e '1a name = "crossings"' signoff/rivertune.toml > build/crossings/crossings.toml
	cat benches/crossings.toml >> build/crossings/crossings.toml
	@{ for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done; \
		for corner in $(CROSSING_TUNE); do echo $$corner tune; done; } | \
		xargs -P 6 -n 2 sh -c '$(SIGNOFF) sim build/crossings/crossings.toml $$1 --corner $$0 --samples 0 \
			--out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@{ for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done; \
		for corner in $(CROSSING_TUNE); do echo $$corner tune; done; } | while read corner bench; do \
		echo "== $$corner $$bench"; grep -E "^(row|$$bench |error)" build/crossings/$$corner.$$bench.log || echo "no result"; \
	done | tee build/crossings/summary.txt

# each band's trim window at the four corners, outside CI (no row holds it); results in
# build/trimwindow/summary.txt
TRIMWINDOW_CORNERS := tt slow_cold slow_hot fast_hot
trimwindow: layout osdi
	@mkdir -p build/trimwindow
	@for corner in $(TRIMWINDOW_CORNERS); do echo $$corner; done | \
		xargs -P 4 -n 1 sh -c '$(SIGNOFF) sim signoff/rivertune.toml trimwindow --corner $$0 --samples 0 \
			--out build/trimwindow/$$0 > build/trimwindow/$$0.log 2>&1; echo "$$0 exit $$?"'
	@for corner in $(TRIMWINDOW_CORNERS); do echo "== $$corner"; \
		grep -E "^(trimwindow|error)" build/trimwindow/$$corner.log || echo "no result"; done | tee build/trimwindow/summary.txt

# the low band's trim and coverage on each die at both ends of the supply and temperature ranges, outside
# CI; results in build/coverage/summary.txt (slow_cold and fast_hot stand for the ss and ff dies with
# their wcs and bcs passives, moved to each supply and temperature)
COVERAGE_DIES := tt slow_cold fast_hot
coverage: layout osdi
	@mkdir -p build/coverage
	@for die in $(COVERAGE_DIES); do for vdd in 1.08 1.32; do for temp in -20 85; do echo $$die $$vdd $$temp; done; done; done | \
		xargs -P 6 -n 3 sh -c '$(SIGNOFF) sim signoff/rivertune.toml lowband --corner $$0 --at vdd=$$1 --at temp=$$2 \
			--samples 0 --out build/coverage/$$0_$$1_$$2 > build/coverage/$$0_$$1_$$2.log 2>&1; echo "$$0 $$1 V $$2 C exit $$?"'
	@for die in $(COVERAGE_DIES); do for vdd in 1.08 1.32; do for temp in -20 85; do \
		echo "== $$die $$vdd V $$temp C"; grep -E "^(lowband|error)" build/coverage/$${die}_$${vdd}_$${temp}.log || echo "no result"; \
	done; done; done | tee build/coverage/summary.txt

# datasheet tables and plots from a whole sign-off run, with the sweeps that CI does not run
# (make datasheet RUN=folder RUN_COMMIT=hash; DATASHEET_FLAGS=--reuse keeps sweeps that finished with the same
# command). The tables name the run by RUN_COMMIT and its command, never by the folder.
RUN ?= build/signoff/rivertune
RUN_COMMIT ?=
DATASHEET_FLAGS ?=
datasheet: deps layout osdi
	python3 -m rivertune.datasheet $(RUN) --run-commit "$(RUN_COMMIT)" $(DATASHEET_FLAGS)

# drawn core, build/gds/vco_core.gds and its picture
layout:
	KLAYOUT_PATH=$${KLAYOUT_PATH:-$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout} $${PYTHON_EXE:-python3} layout/vco_core.py

# Verilog-A frequency model, compiled for ngspice; every signoff run loads it
osdi: build/model/rivertune.osdi

build/model/rivertune.osdi: model/rivertune.va
	@mkdir -p build/model
	openvaf model/rivertune.va -o build/model/rivertune.osdi

# model bench at every corner and on the typical die at the supply's and temperature's ends, two runs at
# a time; writes model/params/*.inc and prints the pushing and drift against the transistors
model: layout osdi
	@mkdir -p build/model
	python3 -m rivertune.params > build/model/params.log; status=$$?; cat build/model/params.log; exit $$status

clean:
	rm -rf build
