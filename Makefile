# oscsampclk: the make targets of the IP. Only signoff's last line SIGNOFF PASS is signed off.
#   make loop CORNER=ss        the whole loop on transistors with the logic co-simulated (default tt)
#   make blocks CORNER=ff      the block benches: tuning, pushing, fll, divider, offset
#   make model CORNER=tt       the block figures at one corner, then the loop model and the budget
#   make budget MODE=lownoise  the noise budget by source, and its phase-noise plot (or lowpower)
#   make logic                 the self-checking SystemVerilog bench and the Icarus reset test
#   make params                the model parameters per corner from the last signoff run's benches
#   make test                  the unit tests, then signoff run on every configuration, then pending
CORNER ?= tt
MODE   ?= lownoise
CONFIG := signoff/oscsampclk.toml
PYTHON ?= python3
RTL    := $(sort $(wildcard rtl/*.sv))
COSIM  := build/cosim/oscsampclk_cosim.vvp
DEPS   := build/.deps
BLOCKS := tuning pushing fll divider offset

.PHONY: all deps cosim loop blocks model budget logic params unit lint test plot clean

all: cosim

# The Python packages that the benches, the model and the tests import (requirements.txt).
deps: $(DEPS)
$(DEPS): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@) && touch $@

# The logic as the transistor loop co-simulates it (d_cosim runs it in Icarus).
cosim: $(COSIM)
$(COSIM): $(RTL) benches/oscsampclk_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL) benches/oscsampclk_cosim.sv

loop: deps cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

blocks: deps
	@for bench in $(BLOCKS); do echo "signoff sim $(CONFIG) $$bench --corner $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

model: deps cosim
	signoff sim $(CONFIG) model --corner $(CORNER)

budget: deps
	$(PYTHON) model/budget.py --mode $(MODE)

logic: deps
	signoff sim $(CONFIG) logic --corner tt

# The real-number models' parameters per corner (model/params/<corner>.txt, committed), made by
# model/make_params.py from the block benches' run folders that a whole signoff run leaves
# (build/signoff by default; it takes the signoff run's folders where a signoff sim's exist too).
params: deps
	$(PYTHON) model/make_params.py --build build/signoff --out model/params

lint:
	verilator --lint-only -Wall --top-module oscsampclk_ctrl $(RTL)

# Short tests of the measurement, model and logic code, then the whole sign-off, then what is
# not met yet.
unit: deps cosim
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: deps cosim lint unit
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# The lock transient plot from a loop run at the typical corner: by default the one that make loop
# left; RUN=build/signoff/oscsampclk/spec/loop/tt takes the one of make test's signoff run.
RUN ?= build/signoff/oscsampclk.sim.loop/spec/loop/tt
LABEL ?= the run in $(RUN)
plot: deps
	$(PYTHON) scripts/plot_lock.py $(RUN) docs/lock_transient_tt.png "$(LABEL)"

clean:
	rm -rf build/cosim build/signoff build/.deps
