# NORVA: make targets. Sign-off is the machine's `signoff` command (see README).
#   make build            every block parsed and wired (benches/pll_op.sp), with no ngspice error
#   make sim              the main job: the transistor loop at tt, and its lock-transient plot
#   make bench B=cp C=tt  one bench at one corner, through signoff sim
#   make test             signoff run, whole, on each configuration in signoff/, then the pending list
#   make behavioural      the loop with every block but the filter on its stand-in (model/behavioural.spice)

PYTHON ?= python3
B ?= vco
C ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup setup-plot build sim bench test behavioural plot clean

# The Python packages that the benches (numpy) and the plots (matplotlib) import.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy

setup-plot: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

build:
	@mkdir -p build/op
	@printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n' > build/op/.spiceinit
	cd build/op && SPICE_USERINIT_DIR=$$PWD ngspice -b ../../benches/pll_op.sp > pll_op.log 2>&1
	@if grep -iE '^[[:space:]]*error|aborted|timestep too small' build/op/pll_op.log; then echo "build: ngspice errors in build/op/pll_op.log"; exit 1; fi
	@grep -q '^supply_ma' build/op/pll_op.log || { echo "build: the wiring check printed no supply current"; exit 1; }
	@grep '^supply_ma' build/op/pll_op.log

sim: setup-plot build
	$(PYTHON) benches/loop.py --corner tt --out build/loop/tt --settle 1.0e-6
	$(MAKE) plot

plot: setup-plot
	$(PYTHON) doc/plots/lock_transient.py build/loop/tt doc/plots/lock_transient_tt.png \
	  "Schematic: the transistor loop at tt (make sim, benches/loop.py --corner tt)"

bench:
	signoff sim signoff/norva.toml $(B) --corner $(C)

behavioural:
	$(PYTHON) benches/loop.py --corner tt --out build/loop/behavioural --behavioural bias,pfd,cp,vco,coil,div2,div16,obuf

test: setup build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
