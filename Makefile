# begin-rail: build and run.
#   make            netlist every xschem leaf into build/spice/
#   make run        the main job: the macro at the typical corner (trim and each row's bench)
#   make test       every test: pytest, then signoff run on each configuration in signoff/
#   run and test first install the Python packages of requirements.txt (build/.setup).
#   make layout     the drawn ea (build/layout/ea.gds and its .mag cells)
#   make rules      the project's own LU.b and wide-metal check on that GDS, and the divider
#                   netlist against the kit's rhigh width and length
#   make doc/ea_layout.png   the picture of the drawn ea
#   make logic      rail_ctrl's Icarus testbench (prints failures)
#   make logic-gates   the same testbench on the routed netlist (zero delay; after make flow)
#   make flow       rail_ctrl through the stock flow in build/flow (prints violations and slacks)
#   make cosim      rail_ctrl compiled for ngspice's d_cosim (the logic_startup bench)
#   make plots      the datasheet's plots (doc/*.png) from bench runs in build/plots
#   make trim-yield the trim yield through the model (doc/trim_yield.md)
SHELL      := bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=build/spice/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
PYTHON     ?= python3
export PYTHONPATH := $(CURDIR)/python

.PHONY: all netlist setup run test pytest signoff layout extracted rules crossings plots clean logic logic-gates flow cosim trim-yield
all: netlist
netlist: $(NETLISTS)

# PACKAGES
setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# PDK names the kit for the kit's xschemrc (the machine may set another).
# xschem writes the top cell as a .subckt (top_is_subckt) so the netlist runs as it is.
# undo_type memory: many xschem runs started in one second can fail without it.
build/spice/%.spice: xschem/%.sch | build/spice/.home
	HOME=$(CURDIR)/build/spice/.home PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/spice $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

build/spice/.home:
	mkdir -p $@/.xschem

# Magic writes its cells into the folder it runs in; a stale ea.mag would be edited, not redrawn.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/ea.gds

build/layout/ea.gds: layout/ea.tcl layout/rhigh_implants.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ea.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/magic.log)"; exit 1; }
	$(PYTHON) layout/rhigh_implants.py $@ ea

# The extracted ea with its fingers merged, which begin_rail.toml simulates.
extracted: build/extracted/ea_merged.spice
build/extracted/ea_merged.spice: build/layout/ea.gds layout/merge_fingers.py
	signoff extract signoff/ea.toml ea
	$(PYTHON) layout/merge_fingers.py build/extracted/ea.spice $@

rules: layout netlist
	$(PYTHON) layout/rule_check.py build/layout/ea.gds ea
	$(PYTHON) python/begin_rail/divider_rules.py build/spice/divider.spice

# The picture is committed; it is made from the GDS that make layout writes.
doc/ea_layout.png: build/layout/ea.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py build/layout/ea.gds $@

# CONTROL LOGIC
logic:
	$(PYTHON) tb/run_bench.py

FLOW_HOME ?= /opt/orfs/flow
logic-gates:
	$(PYTHON) tb/run_bench.py --rtl build/flow/results/ihp-sg13g2/rail_ctrl/base/6_final.v \
	  $(FLOW_HOME)/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v

flow:
	NUM_CORES=3 bash flow/run_flow.sh

COSIM := build/cosim/rail_ctrl_pins.vvp
cosim: $(COSIM)
$(COSIM): rtl/rail_ctrl.sv benches/rail_ctrl_pins.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

run: setup netlist layout extracted cosim
	$(PYTHON) benches/main_job.py

pytest: setup netlist
	$(PYTHON) -m pytest -q tests

# The open items are printed first: signoff prints its own keys' reasons, not the project's.
signoff: setup netlist layout extracted cosim
	@echo "== open items: signoff/pending"; cat signoff/pending
	@for c in $(CONFIGS); do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: pytest rules signoff

# One-off runs at the crossings that the locked corners miss (benches/crossings.toml); the
# figures are kept in doc/crossings.md. Not part of test: about 15 minutes on 8 cores.
CROSS_BENCHES := ls_vddc bias_start ea_dc ea_offset pass_ceiling trim_codes startup startup_light loadstep psrr loop
crossings: setup netlist layout extracted
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner ss_hot,ff_cold,ff_hot_low,ss_fastrc,ff_slowrc -j 8 \
	  --out build/crossings | tee build/crossings.log

# The datasheet's plots, committed: signoff sim runs of startup, loadstep, psrr, loop, noise
# and trim (over temperature) into build/plots, drawn by doc/plots.py. Not part of test.
plots: setup netlist layout extracted
	$(PYTHON) doc/plots.py -j 2

# Trim yield through the model: mismatch samples of the model bench at tt (fixed seeds), then
# parts drawn from their spread; the figures are kept in doc/trim_yield.md. Not part of test:
# about 5 minutes on 2 cores. signoff sim exits 1 as model_agreement misses under mismatch (the
# bench's ea and the macro's ea are separate draws); trim_yield reads every run's figures.
YIELD_SAMPLES := 30
YIELD_PARTS   := 10000
trim-yield: setup netlist layout extracted
	mkdir -p build/trim_yield
	signoff sim signoff/begin_rail.toml model --corner tt --samples $(YIELD_SAMPLES) -j 2 --out build/trim_yield/runs \
	  > build/trim_yield/sim.log; test $$? -le 1 || { tail -5 build/trim_yield/sim.log; exit 1; }
	$(PYTHON) -m begin_rail.trim_yield build/trim_yield/runs/spec/model $(YIELD_SAMPLES) $(YIELD_PARTS) \
	  | tee build/trim_yield/result.txt; test $${PIPESTATUS[0]} -eq 0

clean:
	rm -rf build
