#------------------------------------------------------------------------------
# Makefile  orgmtune build, main run and tests
#------------------------------------------------------------------------------
PYTHON  ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps netlist layout layout-picture main test signoff pending clean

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

clean:
	rm -rf build
