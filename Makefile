# rivertune build and sign-off
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff clean

# main job: both bands at the power-up codes, typical corner
sim:
	$(SIGNOFF) sim signoff/rivertune.toml osc --corner tt

pytest:
	python3 -m pytest -q tests

# every configuration, whole; the last line of each run is its verdict
signoff:
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config | tee build/signoff.$$(basename $$config .toml).log || status=1; \
		tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest
	@mkdir -p build
	$(MAKE) signoff

clean:
	rm -rf build
