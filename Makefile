CONFIG := signoff/dolmen_rail.toml
PYTHON ?= python3

.PHONY: all check test signoff sim tables pass-dc phase ring tools-present clean

all: check

tools-present:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set (the IHP kit must be at \$$PDK_ROOT/ihp-sg13g2)"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "error: no ihp-sg13g2 kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }

test: tools-present
	$(PYTHON) -m pytest -q tests

signoff: tools-present
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: test signoff

tables: tools-present
	$(PYTHON) tools/gmid_table.py tables/gmid.csv

sim: tools-present
	signoff sim $(CONFIG) loop --corner tt
	PYTHONPATH=tools $(PYTHON) tools/plot_loop.py build/signoff/dolmen_rail.sim.loop/spec/loop/tt doc/loop_settling.png

TARGETS := benches/targets.toml

pass-dc: tools-present
	signoff sim $(TARGETS) pass_dc --corner slow_cold --schematic | tee doc/runs/pass_dc.slow_cold.txt

phase: tools-present
	for corner in tt slow_cold fast_hot; do signoff sim $(TARGETS) phase --corner $$corner; done | tee doc/runs/phase.txt

ring: tools-present
	for corner in tt slow_cold fast_hot; do signoff sim $(TARGETS) ring --corner $$corner; done | tee doc/runs/ring.txt

clean:
	rm -rf build
