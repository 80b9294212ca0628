# guphi: the user's verbs. `make` alone lists them.
# Every target checks for the tools and the kit it needs and stops with a one-line error naming
# what is missing.

SHELL      := /bin/bash
.DEFAULT_GOAL := help
ROOT       := $(abspath .)
BUILD      := build
NETDIR     := $(BUILD)/netlist
VENV       := .venv
PY         := $(VENV)/bin/python
CELLS      := $(filter-out asap7_%,$(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS   := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(CELLS)))
CONFIG     := signoff/guphi.toml
CORNER     ?= tt

need = @command -v $(1) >/dev/null 2>&1 || { echo "error: $(1) is not on PATH"; exit 1; }
need_kit = @test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set"; exit 1; }; \
	test -f "$$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" || { echo "error: the asap7 kit is not under PDK_ROOT ($$PDK_ROOT)"; exit 1; }

.PHONY: help netlists venv flow lock vco vco-curves ring-start behavioural cp-window pi-linearity pi-dcc-stop pi-mc-sweep pi-plot mon-nominal mon-accuracy mon-spec vc-pre-check pfd-gain test test-measure test-model pending clean

help: ## list the targets
	@grep -E '^[a-z][a-zA-Z_-]*:.*## ' $(MAKEFILE_LIST) | sed -e 's/:.*## /\t/' | expand -t 16

netlists: $(NETLISTS) ## netlist every xschem leaf cell to build/netlist/CELL.spice (headless)

$(NETDIR)/%.spice: cells/%.sch cells/%.sym xschemrc
	$(call need,xschem)
	@mkdir -p $(NETDIR) $${HOME:-/tmp}/.xschem
	@xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(NETDIR) $< >$(NETDIR)/$*.xschem.log 2>&1 \
	  || { echo "error: xschem failed on $< (see $(NETDIR)/$*.xschem.log)"; exit 1; }
	@grep -q -i '^\*\*\.subckt $* ' $@ || { echo "error: $@ has no subckt line for $*"; exit 1; }
	@! grep -q MISSING $@ || { echo "error: $@ has MISSING symbols"; exit 1; }
	@echo "netlisted $<"

venv: $(VENV)/.done ## the Python environment of the model and plots (numpy, scipy, matplotlib)

$(VENV)/.done: tools/requirements.txt
	$(call need,python3)
	@python3 -m venv $(VENV) && $(PY) -m pip install -q -r tools/requirements.txt && touch $@

vco: netlists venv ## the oscillator bench at CORNER (default tt), as CI runs it: f_low, f_high, overlap, four points a band
	$(call need,signoff)
	$(call need_kit)
	signoff sim $(CONFIG) vco --corner $(CORNER)

vco-curves: netlists venv ## the vco bench's five-point tuning curves at CORNER (not CI) and their plot docs/plots/vco_tuning_CORNER.png
	$(call need,signoff)
	$(call need_kit)
	VCO_CURVES=1 signoff sim $(CONFIG) vco --corner $(CORNER) --out $(BUILD)/signoff/vco_curves_$(CORNER)
	@mkdir -p docs/plots
	$(PY) tools/plot_tuning.py $(BUILD)/signoff/vco_curves_$(CORNER)/spec/vco/$(CORNER)/vco_tuning.csv docs/plots/vco_tuning_$(CORNER).png \
	  "ring tuning curves, $(CORNER): make vco-curves CORNER=$(CORNER), $$(date +%Y-%m-%d)"

# The band table and the logic bench's tuning file, from the vco bench's dense tuning at tt, ss and
# ff (VCO_LEVELS, TUNING_LEVELS: 21 control voltages 12.5 mV apart, a design aid; the band table
# reads each band's local slope where the search leaves it in use) and vc_pre's preset at each
# corner (VC_PRE: tt,ss,ff in V, the vhold_v of `make vc-pre-check CORNER=C`, the run VC_PRE_RUN):
# `make tuning` runs the bench at the three corners into build/tuning_CORNER, and with the wire
# doubled (--at cwire=3e-16) into build/tuning2_CORNER, then writes both generated files (the band
# table from both loads, the logic bench's tuning from the specified load); `make tuning-files`
# writes them from those folders as they stand (TUNING_DIR= names other folders, DIR_CORNER and
# DIR2_CORNER). Each file names this command, the corners, the date and the commit, not the folders.
TUNING_DIR := $(BUILD)/tuning
TUNING_CSV  = $(foreach c,tt ss ff,$(TUNING_DIR)_$(c)/spec/vco/$(c)/vco_tuning.csv)
TUNING2_CSV = $(foreach c,tt ss ff,$(TUNING_DIR)2_$(c)/spec/vco/$(c)_cwire_3e-16/vco_tuning.csv)
TUNING_LEVELS := 0.2000 0.2125 0.2250 0.2375 0.2500 0.2625 0.2750 0.2875 0.3000 0.3125 0.3250 \
  0.3375 0.3500 0.3625 0.3750 0.3875 0.4000 0.4125 0.4250 0.4375 0.4500
VC_PRE ?= 0.3249,0.3100,0.3374
VC_PRE_RUN ?= make vc-pre-check CORNER=tt, ss, ff (vhold_v 0.324938, 0.309993, 0.337377 V), 2026-12-22 12:07-12:14 UTC, the tree of 98ecfc2
.PHONY: tuning tuning-files
tuning: netlists venv ## the vco bench's dense tuning at tt, ss, ff, then rtl/band_table.svh and benches/logic/pll_tuning.svh from it
	$(call need,signoff)
	$(call need_kit)
	for c in tt ss ff; do VCO_LEVELS="$(TUNING_LEVELS)" signoff sim $(CONFIG) vco --corner $$c --out $(TUNING_DIR)_$$c || exit 1; done
	for c in tt ss ff; do VCO_LEVELS="$(TUNING_LEVELS)" signoff sim $(CONFIG) vco --corner $$c --at cwire=3e-16 --out $(TUNING_DIR)2_$$c || exit 1; done
	$(MAKE) tuning-files

tuning-files: venv ## rtl/band_table.svh and benches/logic/pll_tuning.svh from build/tuning_CORNER (make tuning's runs)
	@for f in $(TUNING_CSV) $(TUNING2_CSV); do test -f $$f || { echo "error: no $$f (make tuning runs the vco bench)"; exit 1; }; done
	run="make tuning: VCO_LEVELS=(21 levels, 0.20-0.45 V) signoff sim $(CONFIG) vco --corner tt, ss, ff, $$(date -r $(TUNING_DIR)_tt/spec/vco/tt/vco_tuning.csv -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)"; \
	run2="make tuning: the same with --at cwire=3e-16, $$(date -r $(TUNING_DIR)2_tt/spec/vco/tt_cwire_3e-16/vco_tuning.csv -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)"; \
	$(PY) -m model.band_table $(TUNING_CSV) --doubled $(TUNING2_CSV) --vpre "$(VC_PRE)" --vpre-run "$(VC_PRE_RUN)" --run "$$run" --run2 "$$run2" && $(PY) -m model.export_tuning $(TUNING_CSV) --run "$$run"

# make lock: the loop bench through signoff sim into LOCK_DIR, its progress (the bench's
# command.log, one line a run and stage) followed on the terminal while it runs; then the plot into
# LOCK_PNG, build/plots/ unless given (LOCK_PNG=docs/plots/lock_tt.png for the datasheet's).
LOCK_DIR ?= $(BUILD)/signoff/guphi.sim.loop
LOCK_PNG ?= $(BUILD)/plots/lock_$(CORNER).png
lock: netlists venv ## the closed transistor loop at CORNER (default tt): its figures, its progress as it runs, and the lock-transient plot (LOCK_PNG)
	$(call need,signoff)
	$(call need_kit)
	@rm -rf $(LOCK_DIR); log=$(LOCK_DIR)/spec/loop/$(CORNER)/command.log; \
	echo "make lock: signoff sim $(CONFIG) loop --corner $(CORNER) --out $(LOCK_DIR) (about 25 to 50 CPU minutes); its progress, $$log:"; \
	signoff sim $(CONFIG) loop --corner $(CORNER) --out $(LOCK_DIR) & pid=$$!; \
	tail -F -n +1 --pid=$$pid $$log 2>/dev/null; wait $$pid
	@mkdir -p $(dir $(LOCK_PNG))
	$(PY) tools/plot_lock.py $(LOCK_DIR)/spec/loop/$(CORNER)/lock.csv $(LOCK_PNG) \
	  "closed transistor loop, $(CORNER): make lock CORNER=$(CORNER) (signoff sim $(CONFIG) loop --corner $(CORNER)), commit $$(git rev-parse --short HEAD), $$(date +%Y-%m-%d)" \
	  --notes $(LOCK_DIR)/spec/loop/$(CORNER)/command.log --corner $(CORNER) \
	  --nsettle $${LOOP_NSETTLE:-$$(sed -n 's/^set nsettle  *\([0-9][0-9]*\).*/\1/p' benches/loop.tcl)} \
	  --nlock $${LOOP_NLOCK:-$$(sed -n 's/^set nlock  *\([0-9][0-9]*\).*/\1/p' benches/loop.tcl)} \
	  --model-dir $(or $(LOCK_MODEL),$(BUILD)/signoff/guphi/spec/model/$(CORNER))

behavioural: ## the loop on behavioural blocks (a design aid for pump current and filter, not a bench of a row)
	$(call need,ngspice)
	$(call need,tclsh)
	tclsh benches/behavioural.tcl

# Design aids, named by what they measure; none is a bench of a row (their headers say what each runs).
cp-window: netlists ## the charge pump's compliance window and up/down mismatch at CORNER (design aid)
	$(call need,ngspice)
	$(call need_kit)
	tclsh benches/cp_window.tcl -corner $(CORNER) -bias real

pi-linearity: netlists ## one lane's phase against code at CORNER, every 8th code, no mismatch (pi_mc's design-aid mode)
	$(call need,ngspice)
	$(call need_kit)
	tclsh benches/pi_mc.tcl -corner $(CORNER) -codes step:8 -nominal 1

# PI_DCC_STOP_ARGS: more of benches/pi_dcc_stop.tcl's options, e.g. "-modes held,low,none -sample 27"
pi-dcc-stop: netlists ## the lane at CORNER with its phases stopped 20 ns and restarted, or en low (PI_DCC_STOP_ARGS="-modes en -stop 16"), a design aid: out's edges, vc, the recovery of duty and phase (about 4 to 10 CPU minutes a mode, 2 processes)
	$(call need,ngspice)
	$(call need,tclsh)
	$(call need_kit)
	tclsh benches/pi_dcc_stop.tcl -corner $(CORNER) $(PI_DCC_STOP_ARGS)

pi-mc-sweep: netlists venv ## pi_mc with all 30 samples at CORNER (signoff sim; CI runs 4): about 268 CPU minutes a corner (both ways: ss, 2026-12-22), PI_MC_WORKERS (default 5) processes
	$(call need,signoff)
	$(call need_kit)
	PI_MC_SAMPLES=30 PI_MC_WORKERS=$(PI_MC_WORKERS) signoff sim $(CONFIG) pi_mc --corner $(CORNER) --out $(BUILD)/signoff/pi_mc_sweep_$(CORNER)

# The INL/DNL plot of a pi_mc run's worst sample: PI_CSV, the run folder's pi_mc_worst.csv (for
# example build/signoff/guphi/spec/pi_mc/tt/pi_mc_worst.csv after CI, or a pi-mc-sweep's), PI_RUN
# the run it names in the title.
pi-plot: venv ## the INL/DNL plot docs/plots/pi_inl_dnl_CORNER.png from PI_CSV (a pi_mc run's pi_mc_worst.csv), titled with PI_RUN
	@test -n "$(PI_CSV)" && test -n "$(PI_RUN)" || { echo "error: set PI_CSV (a pi_mc_worst.csv) and PI_RUN (the run it is from)"; exit 1; }
	@mkdir -p docs/plots
	$(PY) tools/plot_inl.py $(PI_CSV) docs/plots/pi_inl_dnl_$(CORNER).png "lane INL/DNL, $(CORNER), the worst sample: $(PI_RUN)"

mon-nominal: netlists venv ## the monitor on nominal devices and stand-in lane pulses at CORNER (benches/monitor.tcl; a design aid, not the row's bench)
	$(call need,signoff)
	$(call need_kit)
	MON_BENCH=nominal signoff sim $(CONFIG) monitor --corner $(CORNER) --out $(BUILD)/signoff/mon_nominal_$(CORNER)

mon-accuracy: netlists venv ## mon-nominal's bench with the mux's input load (part cin) too (design aid)
	$(call need,signoff)
	$(call need_kit)
	MON_BENCH=nominal MON_PARTS="cin ring aper acc" signoff sim $(CONFIG) monitor --corner $(CORNER) --out $(BUILD)/signoff/mon_$(CORNER)

mon-spec: netlists venv ## the bench of the row monitor at CORNER, as CI runs it (benches/monitor_spec.tcl): about 34 to 55 CPU minutes of ngspice (2026-12-24: 34 at ss alone on 8 cores, 53 to 55 beside other runs), MON_SPEC_WORKERS (default 4) processes
	$(call need,signoff)
	$(call need_kit)
	MON_SPEC_WORKERS=$(MON_SPEC_WORKERS) signoff sim $(CONFIG) monitor --corner $(CORNER) --out $(BUILD)/signoff/mon_spec_$(CORNER)

flow: ## guphi_ctrl through the kit's stock OpenROAD flow and DRC deck (the bench flow, as CI runs it): about 51 CPU minutes from RTL
	$(call need,signoff)
	$(call need,openroad)
	$(call need,yosys)
	$(call need,klayout)
	@test -n "$$FLOW_HOME" || { echo "error: FLOW_HOME is not set"; exit 1; }
	signoff sim $(CONFIG) flow --out $(BUILD)/signoff/flow

# The routed block's floorplan picture (cells by kind, power grid, ports) from the flow's final DEF,
# FLOW_DEF (make flow's unless given), titled with FLOW_RUN: the run the DEF is from (commit, date).
FLOW_DEF ?= $(BUILD)/flow/results/asap7/guphi_ctrl/base/6_final.def
.PHONY: flow-plot
flow-plot: venv ## docs/plots/flow_routed.png from FLOW_DEF (the flow's 6_final.def), naming FLOW_RUN (its commit, date)
	@test -n "$$FLOW_HOME" || { echo "error: FLOW_HOME is not set"; exit 1; }
	@test -n "$(FLOW_RUN)" || { echo "error: set FLOW_RUN (the run FLOW_DEF is from: commit, date)"; exit 1; }
	$(PY) tools/plot_flow.py $(FLOW_DEF) docs/plots/flow_routed.png "$(FLOW_RUN)"

# The routed logic's timing fault (not one of the specification's four: signoff/guphi.toml's
# [[fault]] entries hold those): mon_count's count of ones as one 17-bit counter without its
# registered carries (tests/faults/mon_count_unpipelined.patch, a deliberate test bug), on a copy of
# the project's tracked files in build/fault_flow_setup, through the flow from RTL; the bench's
# flow_setup row must read missed (its recorded result: docs/datasheet.md, Planted faults). About
# 60 CPU minutes on the logic with the sweep over codes (59e27d9, 2026-12-22), 42 of wall.
FAULT_COPY = $(BUILD)/fault_flow_setup/guphi
fault-flow-setup: ## the flow's setup fault (mon_count_unpipelined) on a copy from RTL: flow_setup must read missed (about 60 CPU minutes; not in CI)
	$(call need,signoff)
	$(call need,openroad)
	@test -n "$$FLOW_HOME" || { echo "error: FLOW_HOME is not set"; exit 1; }
	rm -rf $(BUILD)/fault_flow_setup && mkdir -p $(FAULT_COPY)
	git ls-files -z | xargs -0 tar cf - | tar xf - -C $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < tests/faults/mon_count_unpipelined.patch
	cd $(FAULT_COPY) && signoff sim signoff/guphi.toml flow --out build/signoff/flow > ../flow_sim.log 2>&1; \
	  status=$$?; cat ../flow_sim.log | grep -E '^(flow|row flow_setup)'; \
	  grep -q '^row flow_setup, missed' ../flow_sim.log && echo "fault-flow-setup: caught (flow_setup missed)" \
	  || { echo "fault-flow-setup: NOT caught (signoff sim exit $$status; see $(BUILD)/fault_flow_setup/flow_sim.log)"; exit 1; }

ring-start: netlists ## the ring from its latched state (both ways, vc 0 and the preset) and from a cold chip, through its kick, at CORNER (benches/ring_start.tcl through the vco entry, a design bench): about 3 CPU minutes, 46.5 simulated ns
	$(call need,signoff)
	$(call need_kit)
	@o=$(BUILD)/signoff/ring_start_$(CORNER); rm -rf $$o; mkdir -p $(BUILD)/signoff; \
	echo "make ring-start: RING_START=1 signoff sim $(CONFIG) vco --corner $(CORNER) --out $$o (signoff's output in $$o.out; the vco rows read not measured: this bench prints its own lines)"; \
	RING_START=1 signoff sim $(CONFIG) vco --corner $(CORNER) --out $$o > $$o.out 2>&1; \
	log=$$o/spec/vco/$(CORNER)/command.log; test -f $$log || { echo "ring-start: no $$log (see $$o.out)"; exit 1; }; \
	grep -v '^note: l' $$log; \
	grep -q '^ring_start: every case ran' $$log || { echo "ring-start: a case failed or the bench stopped (see $$log and $$o.out)"; exit 1; }

vc-pre-check: netlists ## vc_pre's leakage, injection and settling at CORNER (design aid)
	$(call need,ngspice)
	$(call need_kit)
	tclsh benches/vc_pre_check.tcl -selftest 1
	tclsh benches/vc_pre_check.tcl -corner $(CORNER)

# PFD_GAIN_ARGS: more of benches/pfd_gain.tcl's options, e.g. "-cwire 0.30e-15 -dts fine" (its header
# lists them); the csv and summary go to build/pfd_gain/CORNER[_cwire...]/.
pfd-gain: netlists ## the pfd and pump's net charge a reference cycle against the phase offset at CORNER, -20..20 ps (design aid): about 5 to 8 CPU minutes, one ngspice process
	$(call need,ngspice)
	$(call need,tclsh)
	$(call need_kit)
	tclsh benches/pfd_gain.tcl -corner $(CORNER) $(PFD_GAIN_ARGS)

test-measure: ## the measurement code's own tests
	$(call need,tclsh)
	tclsh tests/all.tcl
	tclsh benches/vc_pre_check.tcl -selftest 1

test-model: venv ## the phase-domain model's, the flow plot's and the lock plot's own tests (closed forms, known answers, garbled input)
	$(PY) -m unittest discover -s tests -p 'model_test.py'
	$(PY) -m unittest discover -s tests -p 'search_test.py'
	$(PY) -m unittest discover -s tests -p 'band_table_test.py'
	$(PY) -m unittest discover -s tests -p 'plot_flow_test.py'
	$(PY) -m unittest discover -s tests -p 'plot_lock_test.py'

pending: ## print the pending list
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

# signoff starts its jobs in the order of the locked limits' rows, so with one job a core the flow
# bench (about 52 minutes of wall, the longest job) would start only after every other bench had
# started; -j 20 starts all 17 jobs at once on the 8 cores (signoff/guphi.toml's minutes allow for it).
SIGNOFF_JOBS ?= 20
test: netlists venv test-measure test-model test-ring-start ## measurement and model tests, the ring's start through its kick at tt, ss and ff, then signoff run whole, then the pending list
	$(call need,signoff)
	$(call need_kit)
	@for c in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do echo "== signoff run -j $(SIGNOFF_JOBS) $$c"; signoff run -j $(SIGNOFF_JOBS) $$c || exit 1; done
	@$(MAKE) --no-print-directory pending

# The ring's start through its kick (benches/ring_start.tcl) at the three corners side by side, each
# its own `make ring-start` into its own folder: a check of the project's (no row of the
# specification reads it), which fails the test when any case at any corner has fb not running.
# About 2.5 CPU minutes a corner (46.5 simulated ns).
.PHONY: test-ring-start
test-ring-start: netlists ## the ring from its latched states and from cold, through its kick, at tt, ss and ff side by side (fails if fb does not run)
	@mkdir -p $(BUILD); pids=; for c in tt ss ff; do \
	  $(MAKE) --no-print-directory ring-start CORNER=$$c > $(BUILD)/ring_start_$$c.txt 2>&1 & pids="$$pids $$!"; done; \
	rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for c in tt ss ff; do echo "== make ring-start CORNER=$$c"; cat $(BUILD)/ring_start_$$c.txt; done; \
	test $$rc -eq 0 || { echo "test-ring-start: a corner failed (above)"; exit 1; }

clean: ## remove build outputs
	rm -rf $(BUILD)

.PHONY: noise
noise: netlists venv ## the model bench at tt (block simulations and the phase-domain model) and the phase-noise plot
	$(call need,signoff)
	$(call need_kit)
	signoff sim $(CONFIG) model --corner tt
	@mkdir -p docs/plots
	$(PY) tools/plot_noise.py $(BUILD)/signoff/guphi.sim.model/spec/model/tt/phase_noise.csv docs/plots/phase_noise_tt.png \
	  "phase noise by source at tt, an estimate from the ISF and .noise: make noise, $$(date +%Y-%m-%d)"

# The margins report with the wire load doubled (cwire = 0.3 fF on every local net, for a layout's
# first effect): every bench of $(CONFIG) that has corners (tools/margins.tcl -jobs reads them from
# it, the longest first) at every corner, one signoff sim a core at a time, each into
# build/margins/BENCH_CORNER with signoff's output beside it in BENCH_CORNER.out; then
# tools/margins.tcl writes docs/margins.md (against the CI run folder MARGINS_CI) and
# build/margins/cost.md. A run that signoff voids or a row that is missed does not stop the others:
# the report gives each. Not part of CI (`make test` does not run it).
MARGINS_CI    ?= $(BUILD)/signoff/guphi
MARGINS_DIR   := $(BUILD)/margins
MARGINS_CWIRE := 3e-16
MARGINS_JOBS  ?= $(shell nproc)
PI_MC_WORKERS ?= 5
MON_SPEC_WORKERS ?= 4
.PHONY: margins
margins: netlists venv ## every corner bench at every corner with cwire = 0.3 fF, then docs/margins.md (not in CI)
	$(call need,signoff)
	$(call need,tclsh)
	$(call need_kit)
	@test -f $(MARGINS_CI)/report.json || { echo "error: no CI run folder $(MARGINS_CI) (make test, or MARGINS_CI=DIR)"; exit 1; }
	rm -rf $(MARGINS_DIR) && mkdir -p $(MARGINS_DIR)
	set -o pipefail; tclsh tools/margins.tcl -jobs | xargs -P $(MARGINS_JOBS) -L 1 bash -c \
	  'o=$(MARGINS_DIR)/$$0_$$1; signoff sim $(CONFIG) $$0 --corner $$1 --at cwire=$(MARGINS_CWIRE) -j 1 --out $$o >$$o.out 2>&1; \
	   echo "signoff sim exit $$?" >>$$o.out; echo "margins: $$0 at $$1 done ($$(tail -n 1 $$o.out))"'
	tclsh tools/margins.tcl -ci $(MARGINS_CI) -margins $(MARGINS_DIR) -cwire $(MARGINS_CWIRE)
