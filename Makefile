# NORVA: make targets. Sign-off is the machine's `signoff` command (see README).
#   make build            every block parsed and wired (benches/pll_op.sp); the model's compiled parts
#   make sim              the main job: the model's cold start at tt, and its lock-transient plot
#   make bench B=cp C=tt  one bench at one corner, through signoff sim
#   make test             signoff run, whole, on each configuration in signoff/ (side by side), then the pending list
#   make behavioural      the model bench (rows and cold start) at corner C
#   make loop C=ss        the loop bench at one corner (two-run substitute, model comparison)
#   make loop-full C=ff   all nine blocks on transistors until settled (SETTLE=1.5e-6 s)
#   make drift            calibrated cold then warmed, and the reverse, in the model
#   make layout           the pump and the detector drawn by Magic (layout/norva_cp.tcl, layout/norva_pfd.tcl)
#                         into build/layout/norva_cp.gds and build/layout/norva_pfd.gds
#   make pex              the pump extracted (signoff extract), parallel fingers merged for simulation

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
B ?= vco
C ?= tt
SETTLE ?= 1.5e-6
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup setup-plot build model-build layout pex sim bench test behavioural plot loop loop-full drift clean

# The Python packages that the benches (numpy) and the plots (matplotlib) import.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy

setup-plot: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

build: model-build
	@mkdir -p build/op
	@printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n' > build/op/.spiceinit
	cd build/op && SPICE_USERINIT_DIR=$$PWD ngspice -b ../../benches/pll_op.sp > pll_op.log 2>&1
	@if grep -iE '^[[:space:]]*error|aborted|timestep too small' build/op/pll_op.log; then echo "build: ngspice errors in build/op/pll_op.log"; exit 1; fi
	@grep -q '^supply_ma' build/op/pll_op.log || { echo "build: the wiring check printed no supply current"; exit 1; }
	@grep '^supply_ma' build/op/pll_op.log

# The pump drawn: Magic runs the block's script on the kit's device generators and writes the GDS (nothing of it
# is committed); signoff extracts it (capacitance only) with the schematic's net names, and
# layout/merge_parallel.py writes the parallel fingers as mult=N m=N, the netlist that the configurations simulate.
# The detector is drawn the same way (its 98 fingers simulate as they are, so its extraction needs no merge);
# signoff/pfd.toml and signoff/norva.toml extract it themselves.
layout:
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/norva_cp.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/norva_cp.gds || { tail -20 build/layout/magic.log; echo "layout: Magic wrote no build/layout/norva_cp.gds"; exit 1; }
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/norva_pfd.tcl < /dev/null > magic_pfd.log 2>&1 || { tail -20 magic_pfd.log; exit 1; }
	@grep -q '^norva_pfd: drawn,' build/layout/magic_pfd.log || { tail -20 build/layout/magic_pfd.log; echo "layout: layout/norva_pfd.tcl did not finish"; exit 1; }
	@test -s build/layout/norva_pfd.gds || { tail -20 build/layout/magic_pfd.log; echo "layout: Magic wrote no build/layout/norva_pfd.gds"; exit 1; }

pex: layout
	signoff extract layout/extract.toml norva_cp
	$(PYTHON) layout/merge_parallel.py build/extracted/norva_cp.spice build/pex/norva_cp.spice

# The model's compiled parts, from source: the Verilog-A oscillator and filter (OpenVAF) and the logic through
# Verilator for ngspice's d_cosim (the library is named after the first .v file).
model-build:
	@mkdir -p build/model/vl
	openvaf model/norva_vco_model.va -o build/model/norva_vco_model.osdi
	openvaf model/norva_lf_model.va -o build/model/norva_lf_model.osdi
	cd build/model/vl && rm -rf norva_ctrl_cosim_obj_dir && ngspice vlnggen -- -I../../../rtl ../../../model/norva_ctrl_cosim.v \
	  $(addprefix ../../../,$(wildcard rtl/*.sv)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	mv build/model/vl/norva_ctrl_cosim.so build/model/norva_ctrl_cosim.so
	$(PYTHON) benches/loop.py --stamp

sim: setup-plot build
	$(PYTHON) benches/loop.py --mode model --corner tt --out build/model/sim_tt
	$(MAKE) plot

plot: setup-plot
	$(PYTHON) doc/plots/lock_transient.py build/model/sim_tt doc/plots/lock_transient_tt.png \
	  "Model: cold start at tt with the logic by d_cosim (make sim)"

# The loop bench at one corner (the specification's two-run substitute and the model comparison).
loop: setup build
	$(PYTHON) benches/loop.py --mode split --corner $(C) --out build/model/loop_$(C)

# All nine blocks on transistors from the logic's band and trim until settled (about 30 minutes or more a corner).
loop-full: setup build
	$(PYTHON) benches/loop.py --mode full --corner $(C) --settle $(SETTLE) --out build/model/full_$(C)

# Calibrated at -40 C and warmed to 90 C, and the reverse, in the model with the oscillator measured at both.
drift: setup build
	$(PYTHON) benches/loop.py --mode drift --corner tt --out build/model/drift

bench:
	signoff sim signoff/norva.toml $(B) --corner $(C)

behavioural: setup build
	$(PYTHON) benches/loop.py --mode model --corner $(C) --out build/model/model_$(C)

# The configurations run side by side, sharing the cores (the drawn pump's a quarter of them, signoff/norva.toml the
# rest: more ngspice runs than cores would stretch each run towards its time-out); each logs to build/ci/NAME.log,
# printed whole when all have ended; then the pending list and the ngspice run-minutes of the runs (doc/ci_cost.py,
# a report that judges nothing).
CORES := $(shell nproc)
CORES_CP := $(shell n=$(CORES); q=$$((n / 4)); echo $$((q < 1 ? 1 : q)))
CORES_REST := $(shell n=$(CORES); r=$$((n - $(CORES_CP))); echo $$((r < 1 ? 1 : r)))
test: setup build pex
	@mkdir -p build/ci; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  jobs=$(CORES_REST); [ $$name = cp ] && jobs=$(CORES_CP); \
	  ( signoff run $$config -j $$jobs > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.rc ) & done; wait; \
	status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); echo "== signoff run $$config"; \
	  cat build/ci/$$name.log; test "$$(cat build/ci/$$name.rc 2>/dev/null)" = 0 || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== ngspice run-minutes of this run (doc/ci_cost.py)"; $(PYTHON) doc/ci_cost.py build/signoff || echo "ci_cost: no table"; \
	echo "== the rows' figures of this run (doc/results_table.py)"; $(PYTHON) doc/results_table.py build/signoff || echo "results_table: no table"; \
	exit $$status

# The logic through the kit's stock OpenROAD flow ($$FLOW_HOME, sky130hd), outside signoff: build/flow.
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py

# The logic bench: Verilator cases, Icarus reset test, Yosys latch and driver check (tb/run_logic.py).
.PHONY: logic
logic:
	$(PYTHON) tb/run_logic.py

clean:
	rm -rf build

# Each block's shortest bench at the crossing corners (tests/cases/crossings.toml), outside CI:
# build/crossings/table.md; then the static-phase bench on the drawn detector and pump at sf and fs, both ends of
# the temperature range (tests/cases/crossings_drawn.toml): build/crossings_drawn/table.md.
.PHONY: crossings
crossings:
	$(PYTHON) benches/crossings.py; a=$$?; \
	  $(PYTHON) benches/crossings.py --config tests/cases/crossings_drawn.toml --out build/crossings_drawn; \
	  b=$$?; exit $$((a | b))
