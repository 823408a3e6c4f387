PYTHON ?= python3
CONFIG := signoff/ostinato.toml
PACKAGES := numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 pytest==9.2.0 cocotb==2.1.0

.PHONY: setup loop model ring divider taps gate supply logic loop-transistors ring-noise taps-settled range range-sweep plant-files signoff test lint clean layout extract layout-plot flow

# ngspice, yosys, openroad, signoff, magic, netgen and klayout come with the machine; Icarus and Verilator are installed from apt where missing
setup:
	@for tool in ngspice signoff yosys openroad magic netgen klayout; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed on this machine"; exit 1; }; done
	@command -v iverilog >/dev/null || { apt-get update -q && apt-get install -y -q iverilog; }
	@command -v verilator >/dev/null || { apt-get update -q && apt-get install -y -q verilator; }
	@for tool in iverilog vvp verilator; do \
	  command -v $$tool >/dev/null || { echo "$$tool could not be installed"; exit 1; }; done
	$(PYTHON) -m pip install -q $(PACKAGES)

# closed loop at the typical corner, figures printed
loop: setup extract
	signoff sim $(CONFIG) loop --corner tt --out build/sim-loop

model ring divider taps gate supply logic: setup extract
	signoff sim $(CONFIG) $@ --corner tt --out build/sim-$@

# the whole IP on transistors for 2 us at one corner (40 to 60 CPU-minutes), make loop-transistors CORNER=slow
CORNER ?= tt
loop-transistors: setup extract
	signoff sim bench/loop_transistors.toml looptransistors --corner $(CORNER) --out build/sim-loop-transistors-$(CORNER)

# the ring's phase noise at 1 MHz from 10,000 seeded cycles against the model's estimate (29 CPU-minutes at
# slow), make ring-noise CORNER=slow
ring-noise: setup extract
	signoff sim bench/ring_noise.toml ringnoise --corner $(CORNER) --out build/sim-ring-noise-$(CORNER)

# design aid, not in CI: the taps bench at one corner, then each mismatch sample's deck rerun with its duty and
# skew window at 190 to 247.5 ns, after the receivers' bias has settled (about 90 CPU-minutes at slow), make
# taps-settled CORNER=slow
taps-settled: setup extract
	signoff sim $(CONFIG) taps --corner $(CORNER) --out build/sim-taps-$(CORNER)
	$(PYTHON) bench/taps_settled.py build/sim-taps-$(CORNER)/spec/taps -j 4

# one bench at a corner of the specification's range outside the signed three, make range BENCH=taps CORNER=ss_cold_low
BENCH ?= ring
range: setup extract
	signoff sim bench/range.toml $(BENCH) --corner $(CORNER) --out build/sim-range-$(BENCH)-$(CORNER)

# design aid, not in CI: the taps bench with its mismatch samples at every corner of bench/range.toml, two at a
# time, and build/range-sweep/table.md of trim code, zero-phase code, detector offset, duty and skew per corner
# (5.5 to 6.5 CPU-minutes a corner); make range-sweep SWEEP_FLAGS=--schematic runs the schematic array
RANGE_CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' bench/range.toml)
SWEEP_FLAGS ?=
range-sweep: setup $(if $(findstring --schematic,$(SWEEP_FLAGS)),,extract)
	rm -rf build/range-sweep
	mkdir -p build/range-sweep
	printf '%s\n' $(RANGE_CORNERS) | xargs -P 2 -I CORNER sh -c \
	  'signoff sim bench/range.toml taps --corner CORNER -j 1 $(SWEEP_FLAGS) --out build/range-sweep/CORNER > build/range-sweep/CORNER.log 2>&1; true'
	$(PYTHON) bench/range_sweep.py build/range-sweep $(RANGE_CORNERS)

# the logic bench's plant files tests/cases/plant_{tt,slow,fast}.toml from this tree's model bench and the taps
# bench's nominal run (its mismatch samples left out) at each corner, two runs at a time, every file naming the
# commit that the runs started from (about 40 CPU-minutes)
PLANT_CORNERS := tt slow fast
plant-files: setup extract
	rm -rf build/plant-files
	mkdir -p build/plant-files
	git describe --always --dirty > build/plant-files/commit
	printf '%s\n' $(foreach corner,$(PLANT_CORNERS),"taps $(corner)" "model $(corner)") | xargs -P 2 -L 1 sh -c \
	  'signoff sim $(CONFIG) $$0 --corner $$1 -j 1 --samples 0 --out build/plant-files/$$0-$$1 > build/plant-files/$$0-$$1.log 2>&1; true'
	$(PYTHON) tb/plant_files.py build/plant-files/*/ --commit $$(cat build/plant-files/commit)

signoff: setup extract
	signoff run $(CONFIG)
	signoff run signoff/tap_array.toml

test: setup lint
	$(PYTHON) -m pytest -q tests

# verilator lint and a yosys read of the logic
lint:
	bash tb/lint.sh

# tap array drawn by Magic's device generators, build/layout/tap_array.gds
layout:
	rm -f build/layout/tap_array.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tap_array.tcl </dev/null
	test -s build/layout/tap_array.gds

# Magic's netlist of the drawn array with the line segments' body capacitance on their ends, which every bench
# simulates
extract: layout
	signoff extract layout/extract.toml tap_array
	$(PYTHON) layout/extracted.py build/extracted/tap_array.spice build/layout/tap_array.spice

# doc/tap_array.png, with KLayout's own Python
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

# the logic through the stock OpenROAD flow into build/flow, figures printed (about 4 CPU-minutes; sign-off runs it as the flow bench)
flow: setup
	flow/run.sh build/flow
	$(PYTHON) flow/bench.py build/flow

clean:
	rm -rf build
