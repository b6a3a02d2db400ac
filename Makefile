CONFIGS := signoff/dolmen_rail.toml signoff/rail_fcomp.toml
TARGETS := benches/targets.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all check test layout layout-plot signoff sim tables pass-dc phase ring fcomp brownout toggle supply-order relock load-step crossings mismatch tools-present clean

all: check

tools-present:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set (the IHP kit must be at \$$PDK_ROOT/ihp-sg13g2)"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "error: no ihp-sg13g2 kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }

test: tools-present
	$(PYTHON) -m pytest -q tests

# kit devices from the kit's pcells, then the drawn core from them
layout: tools-present
	rm -rf build/layout
	$(KLAYOUT_PYTHON) layout/devices.py build/layout/devices
	$(PYTHON) layout/rail_fcomp.py build/layout/devices build/layout/rail_fcomp.gds

layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/rail_fcomp.gds doc/rail_fcomp_layout.png "commit $$(git rev-parse --short HEAD)"

# every configuration runs even when an earlier one fails; the target fails if any did
signoff: tools-present layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

tables: tools-present
	$(PYTHON) tools/gmid_table.py tables/gmid.csv

sim: tools-present
	signoff sim signoff/dolmen_rail.toml loop --corner tt
	PYTHONPATH=tools $(PYTHON) tools/plot_loop.py build/signoff/dolmen_rail.sim.loop/spec/loop/tt doc/loop_settling.png

pass-dc: tools-present
	signoff sim $(TARGETS) pass_dc --corner slow_cold --schematic | tee doc/runs/pass_dc.slow_cold.txt

phase: tools-present
	for corner in tt slow_cold fast_hot; do signoff sim $(TARGETS) phase --corner $$corner; done | tee doc/runs/phase.txt

ring: tools-present
	for corner in tt slow_cold fast_hot; do signoff sim $(TARGETS) ring --corner $$corner; done | tee doc/runs/ring.txt

fcomp: tools-present
	for corner in tt slow_cold fast_hot; do signoff sim $(TARGETS) fcomp --corner $$corner; done | tee doc/runs/fcomp.txt

brownout toggle relock load-step: tools-present
	signoff sim $(TARGETS) $(subst -,_,$@) --corner tt | tee doc/runs/$@.tt.txt

supply-order: tools-present
	signoff sim $(TARGETS) supply_order --corner fast_hot | tee doc/runs/supply-order.fast_hot.txt

# two corners at a time, each in its own folder, since a run empties its folder first
CROSSINGS := ff_cold_1v5 ss_hot_1v5 ss_cold_3v3 ff_hot_1v5 ss_rcbcs ff_rcwcs
BLOCK_BENCHES := startup ring phase fcomp integ pass_dc

crossings: tools-present
	@mkdir -p build/crossings
	$(MAKE) -j 2 $(CROSSINGS:%=build/crossings/%.txt)
	cat $(CROSSINGS:%=build/crossings/%.txt) | tee doc/runs/crossings.txt

build/crossings/%.txt: tools-present
	signoff sim $(TARGETS) $(BLOCK_BENCHES) --corner $* -j 1 --out build/signoff/crossings.$* > $@ 2>&1; \
	echo "signoff sim exit status $$? at $*" >> $@

# fixed seeds at tt: 20 samples of the comparator and integrator benches, 5 of the whole loop
mismatch: tools-present
	signoff sim benches/mismatch.toml fcomp integ loop --corner tt -j 4 | tee doc/runs/mismatch.txt

clean:
	rm -rf build
