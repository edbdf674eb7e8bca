#------------------------------------------------------------------------------
# Makefile  orgmtune build, main run and tests
#------------------------------------------------------------------------------
PYTHON  ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps netlist layout layout-picture main test signoff pending crossings montecarlo crossing_mismatch model-studies clean

all: netlist

#---------------------------------------------------------------- set-up
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

#---------------------------------------------------------------- logic netlist
build/tune_ctrl.json: rtl/tune_ctrl.sv synth/tune_ctrl.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -c synth/tune_ctrl.tcl > build/yosys.log

build/tune_ctrl.spice: build/tune_ctrl.json synth/netlist_spice.py
	$(PYTHON) synth/netlist_spice.py $< tune_ctrl $@

netlist: build/tune_ctrl.spice

#---------------------------------------------------------------- core layout
# PYTHON_EXE is the interpreter that carries the klayout module
build/layout/filter_core.gds: layout/filter_core.py
	$(PYTHON_EXE) layout/filter_core.py $@

layout: build/layout/filter_core.gds

layout-picture: layout/filter_core.py
	$(PYTHON_EXE) layout/filter_core.py build/layout/filter_core.gds doc/filter_core_layout.png

#---------------------------------------------------------------- main run
# whole circuit at tt: cutoff and attenuation of the filter testbench
main: deps netlist layout
	signoff sim signoff/orgmtune.toml filter --corner tt --samples 0

#---------------------------------------------------------------- tests
test: deps netlist layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

# the configurations run side by side, each into its own log, and each must end
# in SIGNOFF PASS or SIGNOFF OPEN. signoff shares its jobs among the three planted
# faults in whole numbers, so one job more than the cores lets the C_sc fault run
# its three corners at once on 8 cores instead of two and then one. The two small
# configurations run one simulation at a time beside it, so that about ten runs share
# the cores (failure note 2.16).
JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))
MAIN_CONFIG := orgmtune

signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=1; [ "$$name" = "$(MAIN_CONFIG)" ] && jobs=$(JOBS); \
	  ( signoff run $$config -j $$jobs > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.status ) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/$$name.signoff.log; \
	  last=$$(tail -n 1 build/$$name.signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "signoff verdict: $$last"; failed=1;; esac; \
	  [ "$$(cat build/$$name.signoff.status)" = 0 ] || failed=1; \
	done; exit $$failed

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

#---------------------------------------------------------------- long runs outside CI
# three simulations at a time, so the machine stays usable; each leaves its table
# and figures beside its configuration, to be committed with the design they judge
RUNS ?= 3

LONG_RUNS := crossings montecarlo crossing_mismatch

$(LONG_RUNS): deps netlist layout
	mkdir -p build
	-signoff run $@/orgmtune_$@.toml -j $(RUNS) -v --out build/$@ > build/$@.log 2>&1
	cat build/$@.log
	cp build/$@/spec/table.md $@/table.md
	cp build/$@/spec/values.csv $@/values.csv

#---------------------------------------------------------------- datasheet plots
# A missed row makes signoff sim exit 1, so its exit is ignored here and the
# plot script judges the records instead. The model's two plots read build/model
# and fail until the model has written it (PLOTS chooses the plots).
PLOTS ?= response im3 startup loop montecarlo dynamic_range

.PHONY: plots
plots: deps netlist layout
	-signoff sim signoff/orgmtune.toml filter startup --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/plots/corners
	-signoff sim signoff/orgmtune.toml im3 loop --corner tt --samples 0 -j 2 --out build/plots/tt
	-signoff sim signoff/orgmtune_core.toml core --corner tt,ss_cold,ff_hot -j 2 --out build/plots/core
	$(PYTHON) doc/plots.py build/plots/corners build/plots/tt build/plots/core --only $(PLOTS)

clean:
	rm -rf build

#---------------------------------------------------------------- model studies outside CI
# the model testbench at the corners and the crossings, then the cutoff Monte Carlo,
# the two-tone sweep and the unregulated ladder from the block runs it left
model-studies: deps netlist layout
	mkdir -p build/model
	signoff sim signoff/orgmtune.toml model noise --corner tt,ss_cold,ff_hot -j $(RUNS) --out build/model/corners > build/model/corners.log 2>&1
	signoff sim crossings/orgmtune_crossings.toml model -j $(RUNS) --out build/model/crossings > build/model/crossings.log 2>&1
	$(PYTHON) -m model.studies build/model/corners build/model/crossings build/model
