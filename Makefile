# oscsampclk: the make targets of the IP. Only signoff's last line SIGNOFF PASS is signed off.
#   make loop CORNER=ss        the whole loop on transistors with the logic co-simulated (default tt)
#   make blocks CORNER=ff      the block benches: tuning, pushing, fll, divider, offset
#   make model CORNER=tt       the block figures at one corner, then the loop model and the budget
#   make budget MODE=lownoise  the noise budget by source, and its phase-noise plot (or lowpower)
#   make logic                 the self-checking SystemVerilog bench and the Icarus reset test, the
#                              constraints checked on the flow's synthesised netlist, then the logic
#                              through the kit's stock OpenROAD flow (flow/run.sh)
#   make logic-power           the logic's power for the power rows (model/params/logic_power.txt): the
#                              flow, a VCD of the logic's bench at tt, OpenSTA's report_power
#   make params                the model parameters per corner from the last signoff run's benches
#   make wires2x               every corner-bearing bench at tt, ss, ff with the wire loads doubled,
#                              then docs/wires2x.md against the last signoff run of make test (or
#                              BASE=values.csv BASE_COMMIT=c BASE_DATE=d)
#   make carry-track           the loop at ss with its lock put on a major carry of the fine code
#                              (the reference moved to CARRY_F_REF_HZ), into build/signoff/carry_track
#   make ripple-sweep          the ripple bench at tt at 10, 50 and 200 MHz in both bias modes, into
#                              build/signoff/ripple_sweep, then docs/ripple-sweep.md
#   make plot-tuning LABEL=... frequency against fine code for every band, tt ss ff at -40 and 105 C,
#                              from RUN_DIR (a tuning bench's folders) into docs/tuning_curves.png or PNG
#   make plot-layout           the routed logic's PNG (docs/routed_logic.png) from make logic's flow run
#   make datasheet             docs/datasheet.md from the last signoff run that make test left
#   make datasheet-logic       only the logic's ports and register map in docs/datasheet.md, from rtl/ now
#   make readme-table          the README's results table from the last signoff run that make test left,
#                              each row with its least margin (scripts/readme_table.py)
#   make test                  the unit tests, then signoff run on every configuration, then pending
SHELL  := /bin/bash
CORNER ?= tt
MODE   ?= lownoise
CONFIG := signoff/oscsampclk.toml
PYTHON ?= python3
RTL    := $(sort $(wildcard rtl/*.sv))
COSIM  := build/cosim/oscsampclk_cosim.vvp
DEPS   := build/.deps
BLOCKS := tuning pushing fll divider offset

.PHONY: all deps cosim loop blocks model budget logic logic-power params wires2x carry-track unit lint test plot \
        plot-tuning plot-layout datasheet datasheet-logic readme-table clean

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

# The budget reads the typical corner's model run (make test's, or make model's); with neither
# there yet, it runs the model bench at tt first.
MODEL_RUN := build/signoff/oscsampclk/spec/model/tt/model_figures.json
MODEL_SIM := build/signoff/oscsampclk.sim.model/spec/model/tt/model_figures.json
budget: deps cosim
	@if [ ! -e $(MODEL_RUN) ] && [ ! -e $(MODEL_SIM) ]; then \
	  echo "no model run yet: signoff sim $(CONFIG) model --corner tt"; \
	  signoff sim $(CONFIG) model --corner tt || exit 1; fi
	$(PYTHON) model/budget.py --mode $(MODE)

# The logic bench, then the flow bench (flow/run.sh: the stock OpenROAD flow and the timing at the
# kit's slow and fast corners); both are benches with no analog corner.
logic: deps
	signoff sim $(CONFIG) logic --corner tt
	signoff sim $(CONFIG) constraints --corner tt
	signoff sim $(CONFIG) flow --corner tt

# The logic's power for the model bench's power rows (model/params/logic_power.txt, committed, made
# by scripts/logic_power.py): the flow (flow/run.sh into build/flow, about 23 minutes at two
# threads), a VCD of tb/tb.sv over a window of locked tracking at tt, then OpenSTA's report_power
# on the routed netlist with the kit's typical Liberty. Rerun it whenever rtl/ changes: the model
# bench refuses a file made from another rtl/. FLOW=DIR reads a finished flow run instead.
logic-power: deps
	$(PYTHON) scripts/logic_power.py $(if $(FLOW),--flow $(FLOW))

# The real-number models' parameters per corner (model/params/<corner>.txt, committed), made by
# model/make_params.py from the block benches' run folders that a whole signoff run leaves
# (build/signoff by default; it takes the signoff run's folders where a signoff sim's exist too).
params: deps
	$(PYTHON) model/make_params.py --build build/signoff --out model/params

# Tracking across a major carry of the fine code with the loop locked: at ss 105 C the loop's 4 GHz
# code lies about 27 LSB above the carry 511 -> 512, so the reference is moved until the lock falls
# on the carry: 251.61 MHz for this bank (a run at 251.36 MHz locked at fine 516 to 517, 0.805 MHz
# a fine LSB; benches/loop.py reads OSC_LOOP_F_REF_HZ, which nothing else sets); its figures in
# docs/carry-track.md. Not a part of CI.
CARRY_F_REF_HZ ?= 251.61e6
carry-track: deps cosim
	OSC_LOOP_F_REF_HZ=$(CARRY_F_REF_HZ) signoff sim $(CONFIG) loop --corner ss --out build/signoff/carry_track

# Supply ripple against its frequency and the bias mode, at tt: the ripple bench (5 mV amplitude on
# the analog top's supply, the loop locked from a locked preset at its tracking gains) at 10, 50 and
# 200 MHz in the low-noise (lp 0) and the low-power mode (lp 1): six signoff sim runs, RIPPLE_JOBS
# at a time (one ngspice each), each into its own --out folder build/signoff/ripple_sweep/NAME, its
# record (commit, changes, started, command, ended, exit) beside it as NAME.txt; then
# docs/ripple-sweep.md (scripts/ripple_sweep.py, which fails when a point has no figure).
# --at temp=25 (tt's own temperature) holds every ripple row there: with --corner tt alone the
# project's rows ripple_cold and ripple_hot run the bench again at tt -40 and 105 C, three runs a
# point (the bench's folder is then spec/ripple/tt_temp_25).
# benches/ripple.py reads OSC_RIPPLE_HZ and OSC_RIPPLE_LP, which nothing else sets; unset, the
# bench is the row's (50 MHz, lp 0, the same decks to the byte). In lp 1 its preset runs are that
# mode's own, 24 ns each (its FLL settles later than lp 0's), read over whole groups of four
# periods (p0's pattern of the bank at fout/4: docs/failures/ripple-lp1-preset-period-pattern.md),
# and the logic drives lp 1 with the design's one set of tracking gains (kp1 0, ki1 4/256:
# model/loop.py DESIGN_GAINS, both modes).
# Windows (benches/ripple.py windows()), from the first acting edge at about 17.2 ns at tt:
# - 20 ns to settle at every frequency (the row's one period at 50 MHz): the run starts locked,
#   a few ps of phase error at the tracking gains, with the ripple on from time zero, and 20 ns is
#   over 5 time constants of the FLL at its slowest corner (45 MHz). At 10 MHz a period to settle
#   (100 ns) would make the run 318 ns, 4.1 times the row's, over the bench's 17-minute time-out on
#   a machine 1.6 times slower than the runs it was set from; the first and the last measured
#   period's peak-to-peak, which docs/ripple-sweep.md lists, show whether 20 ns was enough;
# - two ripple periods measured, or the fewest whole periods that span 40 ns where two are shorter:
#   10 MHz 200 ns, 50 MHz 40 ns, 200 MHz 40 ns (8 periods, not 2 x 5 ns, which would hold 2 or 3
#   detector decisions and not the loop's limit cycle of up to 17 reference cycles). Whole periods
#   for the tone's fit, two so that its edges span a whole period and the periods can be compared.
# Simulated per point: the two preset runs 2 x 14 ns (lp 0) or 2 x 24 ns (lp 1, codes held, 3 ps
# step), the 22 ns preset-phase run and the ripple run, 237.7 ns at 10 MHz and 77.7 ns at 50 and
# 200 MHz (5 ps step, logic co-simulated): 287.7 / 307.7 ns at 10 MHz (lp 0 / lp 1), 127.7 /
# 147.7 ns at 50 and at 200 MHz, 1147 ns in all. At the row's own cost in the CI run of 2d2ca6f on
# this machine (tt: 2.3 to 2.9 one-core s a ns for the preset runs, 2.2 for the preset-phase run,
# 2.3 for the ripple run) about 44 one-core minutes, the longest point about 12 (10 MHz, lp 1).
# First run on 2026-12-22 (the clk_buf on n0 alone, before the preset check): 35.5 one-core
# minutes in all, 4.1 to 9.3 a point (1.6 to 2.0 s a ns). Since the ripple bench's preset check
# (benches/ripple.py refine_preset: one more preset run at calibrate's code, 14 ns in lp 0 and
# 24 ns in lp 1) a point simulates 301.7 / 331.9 ns at 10 MHz and 141.7 / 171.9 ns at 50 and
# 200 MHz, 1260.8 ns in all. docs/ripple-sweep.md is the run on d3c5738 (the crossing clk_buf,
# the preset check; 2026-12-22, three at a time on a machine shared with other runs): 45.7
# one-core minutes in all, 5.3 to 11.5 a point. Its 50 MHz, lp 0 point is the row's deck
# (11.258 ps, as the CI run of that commit read). Not a part of CI.
RIPPLE_SWEEP     := build/signoff/ripple_sweep
RIPPLE_SWEEP_MHZ := 10 50 200
RIPPLE_JOBS      ?= 2
RIPPLE_POINTS    := $(foreach mhz,$(RIPPLE_SWEEP_MHZ),$(foreach lp,0 1,ripple_$(mhz)mhz_lp$(lp)))
.PHONY: ripple-sweep
ripple-sweep: deps cosim
	@mkdir -p $(RIPPLE_SWEEP)
	@$(MAKE) --no-print-directory -k -j $(RIPPLE_JOBS) $(RIPPLE_POINTS:%=$(RIPPLE_SWEEP)/%.txt); status=$$?; \
	  $(PYTHON) scripts/ripple_sweep.py --runs $(RIPPLE_SWEEP) --doc docs/ripple-sweep.md || exit 1; exit $$status

# One point of the sweep (ripple_<MHz>mhz_lp<lp>): its record NAME.txt, written when the run ends.
$(RIPPLE_SWEEP)/ripple_%.txt: FORCE
	@name=ripple_$*; mhz=$${name#ripple_}; mhz=$${mhz%%mhz_lp*}; lp=$${name##*_lp}; \
	  command="OSC_RIPPLE_HZ=$${mhz}e6 OSC_RIPPLE_LP=$$lp signoff sim $(CONFIG) ripple --corner tt --at temp=25 -j 1 --out $(RIPPLE_SWEEP)/$$name"; \
	  { echo "commit $$(git rev-parse --verify -q HEAD || echo none)"; \
	    echo "changes $$(git status --porcelain 2>/dev/null | grep -c . || true)"; \
	    echo "started $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; echo "command $$command"; } > $@.tmp; \
	  echo "$$command"; \
	  OSC_RIPPLE_HZ=$${mhz}e6 OSC_RIPPLE_LP=$$lp signoff sim $(CONFIG) ripple --corner tt --at temp=25 -j 1 --out $(RIPPLE_SWEEP)/$$name \
	    > $(RIPPLE_SWEEP)/$$name.log 2>&1; status=$$?; \
	  { echo "ended $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; echo "exit $$status"; } >> $@.tmp; mv $@.tmp $@; \
	  echo "$$name: exit $$status ($(RIPPLE_SWEEP)/$$name.log)"; exit $$status

FORCE:

# Doubled wire loads standing in for layout (nothing analog is drawn on ASAP7): every [[bench]]
# without no_corners at tt, ss and ff with cwire doubled (about 2 hours of one core), into
# build/wires2x/run, then docs/wires2x.md, each row beside a base run: by default the spec/values.csv
# of the signoff run that make test leaves. The base run's commit and date are required; the
# script refuses before the run without them. scripts/wires2x.py doc rewrites the document from
# a finished run, scripts/wires2x.py table prints the tables from any two values.csv files.
JOBS        ?= $(shell nproc)
BASE        ?= build/signoff/oscsampclk/spec/values.csv
# The base run's commit and date: by default those of the record that make test left.
RUN_RECORD  := build/runs/oscsampclk.txt
record       = $(shell sed -n 's/^$(1) //p' $(RUN_RECORD) 2>/dev/null)
BASE_COMMIT ?= $(call record,commit)
BASE_DATE   ?= $(call record,started)
BASE_COMMAND ?= signoff run $(CONFIG)
wires2x: deps cosim
	$(PYTHON) scripts/wires2x.py run --config $(CONFIG) --jobs $(JOBS) --out build/wires2x/run \
	  --base $(BASE) --base-commit "$(BASE_COMMIT)" --base-date "$(BASE_DATE)" \
	  --base-command "$(BASE_COMMAND)" --doc docs/wires2x.md

lint:
	verilator --lint-only -Wall --top-module oscsampclk_ctrl $(RTL)

# Short tests of the measurement, model and logic code, then the whole sign-off, then what is
# not met yet. The unit tests run in TEST_WORKERS processes (pytest-xdist; default: one a core):
# each test writes only under its own temporary folder, and the longest (the logic's sequencer
# cases in Icarus, about 36 s each) bound the run: 4:16 on one process in the CI run of 6fc962f.
TEST_WORKERS ?= auto
unit: deps cosim
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Each signoff run's record (commit, date, command, verdict) goes to build/runs/NAME.txt, which
# make datasheet and make wires2x name as the run they are made from or compared with.
test: deps cosim lint unit
	@mkdir -p build/runs
	@for config in $(CONFIGS); do name=$$(basename $$config .toml); record=build/runs/$$name.txt; \
	  echo "signoff run $$config"; \
	  { echo "commit $$(git rev-parse --verify -q HEAD || echo none)"; \
	    echo "changes $$(git status --porcelain 2>/dev/null | grep -c . || true)"; \
	    echo "started $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; echo "command signoff run $$config"; } > $$record.tmp; \
	  signoff run $$config | tee build/runs/$$name.log; status=$${PIPESTATUS[0]}; \
	  echo "verdict $$(tail -1 build/runs/$$name.log)" >> $$record.tmp; mv $$record.tmp $$record; \
	  [ $$status -eq 0 ] || exit 1; done
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# The lock transient plot from a loop run at the typical corner: by default the one that make loop
# left; RUN=build/signoff/oscsampclk/spec/loop/tt takes the one of make test's signoff run.
RUN ?= build/signoff/oscsampclk.sim.loop/spec/loop/tt
LABEL ?= the run in $(RUN)
plot: deps
	$(PYTHON) scripts/plot_lock.py $(RUN) docs/lock_transient_tt.png "$(LABEL)"

# The tuning curves (frequency against fine code, every band, tt ss ff at -40 and 105 C) from a
# tuning bench's run folders: by default those of make test's signoff run. PNG=path writes elsewhere.
RUN_DIR ?= build/signoff/oscsampclk/spec/tuning
TUNING_LABEL = $(if $(filter command line environment,$(origin LABEL)),$(LABEL),the run in $(RUN_DIR))
plot-tuning: deps
	$(PYTHON) scripts/plot_tuning.py $(RUN_DIR) $(or $(PNG),docs/tuning_curves.png) "$(TUNING_LABEL)"

# The routed logic, drawn from make logic's flow run (signoff sim's folder for the flow bench).
FLOW_RUN ?= build/signoff/oscsampclk.sim.flow/spec/flow/tt/flow
plot-layout:
	$${PYTHON_EXE:-python3} scripts/plot_layout.py $(FLOW_RUN) docs/routed_logic.png "the run in $(FLOW_RUN)"

# The datasheet from the last whole signoff run (make test's, named by build/runs/oscsampclk.txt)
# and the committed plots and docs/wires2x.md.
datasheet: deps
	$(PYTHON) scripts/datasheet.py --run build/signoff/oscsampclk --record $(RUN_RECORD) \
	  --out docs/datasheet.md

# The logic's ports and register map in docs/datasheet.md made again from rtl/ as it stands (no
# run needed; a line under the datasheet's first says so and names the commit), the rest kept.
datasheet-logic: deps
	$(PYTHON) scripts/datasheet.py --logic-from-tree --out docs/datasheet.md

# The README's results table: the run's spec/table.md with each row's least margin over every value
# the run gave it (its corners and temperatures), in the row's unit and in % of its limit.
readme-table: deps
	$(PYTHON) scripts/readme_table.py --run build/signoff/oscsampclk --readme README.md

clean:
	rm -rf build/cosim build/signoff build/.deps
