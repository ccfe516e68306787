# oscsampclk: the make targets of the IP. Only signoff's last line SIGNOFF PASS is signed off.
CORNER ?= tt
CONFIG := signoff/oscsampclk.toml
PYTHON ?= python3
RTL    := rtl/dlf.sv rtl/lock_detect.sv rtl/oscsampclk_ctrl.sv
COSIM  := build/cosim/oscsampclk_cosim.vvp

.PHONY: all cosim loop unit test lint plot clean

all: cosim

# The logic as the transistor loop co-simulates it (d_cosim runs it in Icarus).
cosim: $(COSIM)
$(COSIM): $(RTL) benches/oscsampclk_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL) benches/oscsampclk_cosim.sv

# The whole loop on transistors with the logic co-simulated, at one corner (default tt).
loop: cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

lint:
	verilator --lint-only -Wall --top-module oscsampclk_ctrl $(RTL)

# Short tests of the measurement code, then the whole sign-off, then what is not met yet.
unit:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: cosim lint unit
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# The lock transient plot from a loop run at the typical corner: by default the one that make loop
# left; RUN=build/signoff/oscsampclk/spec/loop/tt takes the one of make test's signoff run.
RUN ?= build/signoff/oscsampclk.sim.loop/spec/loop/tt
plot:
	$(PYTHON) scripts/plot_lock.py $(RUN) docs/lock_transient_tt.png

clean:
	rm -rf build
