#------------------------------------------------------------------------------
# Makefile  orgmtune build, main run and tests
#------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps netlist main test signoff pending crossings montecarlo clean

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

#---------------------------------------------------------------- main run
# whole circuit at tt: cutoff and attenuation of the filter testbench
main: deps netlist
	signoff sim signoff/orgmtune.toml filter --corner tt

#---------------------------------------------------------------- tests
test: deps netlist
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; status=$$?; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "signoff verdict: $$last"; exit 1;; esac; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

#---------------------------------------------------------------- long runs outside CI
# three simulations at a time, so the machine stays usable; each leaves its table
# and figures beside its configuration, to be committed with the design they judge
RUNS ?= 3

crossings: deps netlist
	mkdir -p build
	-signoff run crossings/orgmtune_crossings.toml -j $(RUNS) -v --out build/crossings > build/crossings.log 2>&1
	cat build/crossings.log
	cp build/crossings/spec/table.md crossings/table.md
	cp build/crossings/spec/values.csv crossings/values.csv

montecarlo: deps netlist
	mkdir -p build
	-signoff run montecarlo/orgmtune_montecarlo.toml -j $(RUNS) -v --out build/montecarlo > build/montecarlo.log 2>&1
	cat build/montecarlo.log
	cp build/montecarlo/spec/table.md montecarlo/table.md
	cp build/montecarlo/spec/values.csv montecarlo/values.csv

clean:
	rm -rf build
