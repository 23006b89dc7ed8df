# blaref: netlists from the schematics, the main job, own tests and sign-off

SHELL := /bin/bash

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bandgap scaling biasgen buffer lvlshift decap
NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := build/gds/buffer.gds
MERGED := build/extracted/buffer_merged.spice
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main netlist layout plots schematics nodeset test unit signoff crossings records trim-sweep trim-200 clean

all: main

# the whole reference at typical: settling and supply current with kicks, then vref
main: netlist
	signoff sim signoff/blaref.toml top_fast --corner tt
	signoff sim signoff/blaref.toml vref --corner tt --samples 0

# every whole-reference bench simulates the drawn buffer, extracted
netlist: $(NETLISTS) $(GDS) $(MERGED)

# xschem can exit 0 without writing a netlist, so the result is checked
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; cat build/netlist/$*.log; exit 1; }

# the buffer core, drawn by script, and our own checks of LU.b and the
# wide-metal spacing on it; PYTHON_EXE is a Python with the klayout module
$(GDS): layout/buffer.py
	@mkdir -p build/gds
	klayout -zz -r layout/buffer.py -rd gds=$@

# Magic's netlist of the buffer has every finger as a device; the whole
# reference simulates it with the parallel fingers joined, which takes 40% off
# the sign-off's time (signoff checks that it matches the schematic); each
# joined device takes its schematic name, so a bench can read its current
$(MERGED): $(GDS) build/netlist/buffer.spice scripts/merge_fingers.py
	signoff extract signoff/buffer.toml buffer
	$(PYTHON) scripts/merge_fingers.py build/extracted/buffer.spice $@ build/netlist/buffer.spice

layout: $(GDS)
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/rules.py $(GDS)

# the picture of the drawn buffer and its extracted wiring capacitance per
# net, both in doc/ and committed
plots: $(GDS) $(MERGED)
	$(PYTHON_EXE) scripts/plot_layout.py $(GDS) doc/buffer_layout.png
	$(PYTHON) scripts/wiring.py build/extracted/buffer.spice doc/wiring.txt

# decap.sch is drawn by hand, the other schematics are typed out by xschem/gen
schematics:
	for cell in bandgap buffer biasgen scaling lvlshift; do $(PYTHON) xschem/gen/$$cell.py || exit 1; done

# The starting guess of every whole-reference operating point, from cold
# starts at the three supplies (tt, ss_cold, ff_cold); the two files it
# writes are committed and say so. Run it after a change to a cell.
nodeset: netlist
	signoff sim signoff/nodeset/blaref.toml nodeset --corner tt,ss_cold,ff_cold --samples 0 -j 3 --out build/nodeset
	$(PYTHON) scripts/nodeset.py build/nodeset/spec/nodeset spice

test: netlist layout unit signoff

unit: netlist
	cd tests && $(PYTHON) run_classes.py 2>&1 | tee ../build/unit.log; test $${PIPESTATUS[0]} -eq 0

signoff: netlist
	@echo "== signoff/pending: rows and parts not met or not built yet"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	  $(PYTHON) scripts/bench_times.py build/signoff/$$(basename $$config .toml)/spec || exit 1; \
	done

# Every record target writes runs/DATE_NAME; RECORD_SUFFIX=_x keeps a second
# record of the same day beside the first.
RECORD_SUFFIX ?=

# each block's shortest bench once at the crossings of the specification's
# ranges, outside CI; the output is recorded, misses included
CROSSING_BENCHES := vref stab top_fast top_lp startup lvlshift mode_switch psrr supply_step
CROSSINGS := ss_cold_hv,ff_hot_lv,sf_cold,sf_hot,fs_cold,fs_hot,ss_bcs,ff_wcs
JOBS ?= 8
crossings: netlist
	@record=runs/$$(date +%F)_crossings$(RECORD_SUFFIX); mkdir -p $$record; \
	command="signoff sim signoff/crossings/blaref.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings"; \
	{ echo "$$command"; echo "at commit $$(git describe --always --dirty)"; } >$$record/command.txt; \
	$$command 2>&1 | tee $$record/output.txt; status=$${PIPESTATUS[0]}; \
	cp build/crossings/spec/table.md build/crossings/spec/values.csv $$record/; \
	exit $$status

# benches with no row, at the five sign-off corners, outside CI: the supply
# step, and the mode switch with kicks running through each edge; each
# run's figures are kept, since there is no row to tabulate them
RECORD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
records: netlist
	@record=runs/$$(date +%F)_records$(RECORD_SUFFIX); mkdir -p $$record; \
	one="signoff sim signoff/records/blaref.toml supply_step --corner $(RECORD_CORNERS) -j $(JOBS) --out build/records/step"; \
	two="signoff sim signoff/records/blaref.toml mode_switch_through --at part=3,4 --corner $(RECORD_CORNERS) -j $(JOBS) --out build/records/through"; \
	{ echo "$$one"; echo "$$two"; echo "at commit $$(git describe --always --dirty)"; } >$$record/command.txt; \
	{ $$one; s1=$$?; $$two; s2=$$?; exit $$((s1 + s2)); } 2>&1 | tee $$record/output.txt; status=$${PIPESTATUS[0]}; \
	for part in step through; do \
	  grep -HE '^[a-z_0-9]+ = [-+0-9.e]+$$' build/records/$$part/spec/*/*/run.log | sed "s|^build/records/$$part/spec/||" >$$record/figures_$$part.txt; \
	done; \
	exit $$status

# Long records on the real-number model, outside CI. Each fits the model at
# MODEL_CORNER (the model bench, with its own transistor kicks), then runs
# the record; record-switch also runs the transistors' mode_switch parts and
# top_lp at that corner to print beside it. Output and failures go under runs/.
MODEL_CORNER ?= tt
MODEL_FIT := signoff sim signoff/blaref.toml model --corner $(MODEL_CORNER) --out build/records/model
MODEL_RUN := build/records/model/spec/model/$(MODEL_CORNER)
.PHONY: record-kicks record-switch
record-kicks: netlist
	@record=runs/$$(date +%F)_record_kicks$(RECORD_SUFFIX); mkdir -p $$record; \
	one="$(MODEL_FIT)"; \
	two="$(PYTHON) model/records.py kicks $(MODEL_RUN) build/records/kicks --count 10000 --seed 1 --jobs $(JOBS)"; \
	{ echo "$$one"; echo "$$two"; echo "at commit $$(git describe --always --dirty)"; } >$$record/command.txt; \
	{ $$one && $$two; } 2>&1 | tee $$record/output.txt; \
	exit $${PIPESTATUS[0]}

record-switch: netlist
	@record=runs/$$(date +%F)_record_switch$(RECORD_SUFFIX); mkdir -p $$record; \
	one="$(MODEL_FIT)"; \
	two="signoff sim signoff/records/blaref.toml mode_switch_through --at part=1,2,3,4 --corner $(MODEL_CORNER) -j 4 --out build/records/switch_tran"; \
	three="signoff sim signoff/blaref.toml top_lp --corner $(MODEL_CORNER) --out build/records/top_lp"; \
	four="$(PYTHON) model/records.py switch $(MODEL_RUN) build/records/switch --transistors build/records/transistors.txt"; \
	{ echo "$$one"; echo "$$two"; echo "$$three"; echo "$$four"; echo "at commit $$(git describe --always --dirty)"; } >$$record/command.txt; \
	{ $$one && $$two && $$three && \
	  grep -HE '^[a-z_0-9]+ = [-+0-9.e]+$$' build/records/switch_tran/spec/mode_switch_through/*/run.log \
	    build/records/top_lp/spec/top_lp/*/run.log | sed 's|^build/records/[a-z_]*/spec/||' >build/records/transistors.txt && \
	  $$four; } 2>&1 | tee $$record/output.txt; \
	exit $${PIPESTATUS[0]}

# The load with which vref still settles, outside CI: top_fast and
# kick_small with 0, 10 and 20 pF more on vref at the five sign-off
# corners, tabulated as fast settling and overshoot ratio per corner and
# load. signoff sim exits 0 when a run prints nothing, so the table marks a
# missing figure and the target then fails, after the record is written.
LOAD_CORNERS ?= $(RECORD_CORNERS)
LOAD_EXTRA := 0p,10p,20p
.PHONY: load-range
load-range: netlist
	@record=runs/$$(date +%F)_load_range$(RECORD_SUFFIX); mkdir -p $$record; \
	command="signoff sim signoff/blaref.toml top_fast kick_small --at extra_load=$(LOAD_EXTRA) --corner $(LOAD_CORNERS) -j $(JOBS) --out build/load_range"; \
	{ echo "$$command"; echo "at commit $$(git describe --always --dirty)"; } >$$record/command.txt; \
	$$command 2>&1 | tee $$record/output.txt; status=$${PIPESTATUS[0]}; \
	cp build/load_range/spec/table.md build/load_range/spec/values.csv $$record/; \
	grep -HE '^[a-z_0-9]+ = [-+0-9.e]+$$' build/load_range/spec/*/*/run.log | sed 's|^build/load_range/spec/||' >$$record/figures.txt; \
	awk -F' = ' -v corners=$(LOAD_CORNERS) -v loads=$(LOAD_EXTRA) ' \
	  { split($$1, part, "/"); name = part[3]; sub(/^run.log:/, "", name); value[part[1], part[2], name] = $$2 } \
	  END { \
	    print "| corner | extra load on vref | fast settling (ns) | overshoot ratio |"; \
	    print "|---|---|---|---|"; \
	    count = split(corners, corner, ","); sizes = split(loads, load, ","); missing = 0; \
	    for (i = 1; i <= count; i++) for (j = 1; j <= sizes; j++) { \
	      run = corner[i] "_extra_load_" load[j]; \
	      settle = value["top_fast", run, "settle_ns"]; ratio = value["kick_small", run, "overshoot_ratio"]; \
	      if (settle == "") { settle = "no figure"; missing++ } else settle = sprintf("%.1f", settle); \
	      if (ratio == "") { ratio = "no figure"; missing++ } else ratio = sprintf("%.2f", ratio); \
	      size = load[j]; sub(/p$$/, " pF", size); \
	      printf "| %s | %s | %s | %s |\n", corner[i], size, settle, ratio; \
	    } \
	    exit (missing > 0) }' $$record/figures.txt | tee $$record/load_range.md; \
	test $${PIPESTATUS[0]} -eq 0 || { echo "load-range: a run printed no figure"; status=1; }; \
	exit $$status

# The fold cascodes under mismatch, outside CI: the mode switch's rise and
# fall (parts 1 and 2) and the supply step, FOLD_SAMPLES samples at tt, and
# the least current in MN5A and MN5B as a share of its rest value.
FOLD_SAMPLES ?= 10
.PHONY: fold-mismatch
fold-mismatch: netlist
	@record=runs/$$(date +%F)_fold_mismatch$(RECORD_SUFFIX); mkdir -p $$record; rm -rf build/fold_mismatch; \
	one="signoff sim signoff/blaref.toml mode_switch --at part=1,2 --corner tt --samples $(FOLD_SAMPLES) -j $(JOBS) --out build/fold_mismatch/switch"; \
	two="signoff sim signoff/records/blaref.toml supply_step --corner tt --samples $(FOLD_SAMPLES) -j $(JOBS) --out build/fold_mismatch/step"; \
	{ echo "$$one"; echo "$$two"; echo "at commit $$(git describe --always --dirty)"; } >$$record/command.txt; \
	{ $$one; $$two; } 2>&1 | tee $$record/output.txt; \
	mkdir -p build/fold_mismatch/spec; \
	cp -r build/fold_mismatch/switch/spec/mode_switch build/fold_mismatch/step/spec/supply_step build/fold_mismatch/spec/; \
	grep -HE '^[a-z_0-9]+ = [-+0-9.e]+$$' build/fold_mismatch/spec/*/*/run.log | sed 's|^build/fold_mismatch/spec/||' >$$record/figures.txt; \
	$(PYTHON) scripts/fold_least.py build/fold_mismatch/spec $(FOLD_SAMPLES) | tee $$record/fold.md; \
	exit $${PIPESTATUS[0]}

# The datasheet's typical curves: the benches that write them, once at tt
# with no mismatch, into build/curves, then the plots in doc/. signoff sim
# exits 0 even when a bench prints nothing, so the plot script checks every
# run's figures. The record under runs/ keeps the commands and the output.
.PHONY: curves datasheet
CURVE_BENCHES := top_fast top_lp stab tc noise psrr startup mode_switch
curves: netlist
	@record=runs/$$(date +%F)_curves$(RECORD_SUFFIX); mkdir -p $$record; \
	one="signoff sim signoff/blaref.toml $(CURVE_BENCHES) --corner tt --samples 0 -j 3 --out build/curves/benches"; \
	two="signoff sim signoff/blaref.toml trim --corner tt --samples 0 --at trim_sweep=1 -j 3 --out build/curves/trim"; \
	three="signoff sim signoff/records/blaref.toml mode_switch_through --at part=3,4 --corner tt --samples 0 -j 3 --out build/curves/through"; \
	plot="$(PYTHON) scripts/plot_curves.py build/curves doc"; \
	{ echo "$$one"; echo "$$two"; echo "$$three"; echo "$$plot"; echo "at commit $$(git describe --always --dirty)"; } >$$record/command.txt; \
	{ $$one && $$two && $$three && $$plot; } 2>&1 | tee $$record/output.txt; \
	exit $${PIPESTATUS[0]}

# The datasheet's table of electrical characteristics from a sign-off run,
# by default the newest one recorded under runs/
RUN ?= $(patsubst %/values.csv,%,$(lastword $(sort $(wildcard runs/*/signoff/values.csv))))
datasheet:
	@test -n "$(RUN)" || { echo "no runs/*/signoff/values.csv: give RUN=FOLDER"; exit 1; }
	$(PYTHON) scripts/datasheet_table.py $(RUN)

# The trim bench in CI searches from the DAC's elements. This runs the full
# 32-code sweep with the rows' mismatch samples and records it under runs/.
TRIM_CORNER ?= tt
trim-sweep: netlist
	@folder=runs/$$(date +%Y-%m-%d)_trim_sweep_$(TRIM_CORNER)$(RECORD_SUFFIX); mkdir -p $$folder; \
	command="signoff sim signoff/blaref.toml trim --corner $(TRIM_CORNER) --at trim_sweep=1 -j $(JOBS) --out build/trim_sweep"; \
	{ echo "$$command"; echo "at commit $$(git describe --always --dirty)"; } >$$folder/command.txt; \
	$$command 2>&1 | tee $$folder/output.txt; status=$${PIPESTATUS[0]}; \
	cp build/trim_sweep/spec/table.md build/trim_sweep/spec/values.csv $$folder/; \
	grep -HE '^[a-z_0-9]+ = [-+0-9.e]+$$' build/trim_sweep/spec/trim/*/run.log | sed 's|^build/trim_sweep/spec/trim/||' >$$folder/figures.txt; \
	exit $$status

# The trim bench at tt over TRIM_SAMPLES mismatch samples, with the fixed
# seeds that signoff draws, recorded under runs/ with every sample's figures
# and the window's spread (scripts/trim_window.py). signoff sim exits 0 when
# a run prints nothing, so the script fails on a sample without its window,
# after the record is written.
TRIM_SAMPLES ?= 200
trim-200: netlist
	@folder=runs/$$(date +%F)_trim_200$(RECORD_SUFFIX); mkdir -p $$folder; \
	command="signoff sim signoff/blaref.toml trim --corner tt --samples $(TRIM_SAMPLES) -j $(JOBS) --out build/trim_200"; \
	{ echo "$$command"; echo "at commit $$(git describe --always --dirty)"; } >$$folder/command.txt; \
	$$command 2>&1 | tee $$folder/output.txt; status=$${PIPESTATUS[0]}; \
	cp build/trim_200/spec/table.md build/trim_200/spec/values.csv $$folder/ || status=1; \
	grep -HE '^[a-z_0-9]+ = [-+0-9.e]+$$' build/trim_200/spec/trim/*/run.log | sed 's|^build/trim_200/spec/trim/||' >$$folder/figures.txt; \
	$(PYTHON) scripts/trim_window.py $$folder/figures.txt $(TRIM_SAMPLES) 2>&1 | tee $$folder/window.txt; \
	test $${PIPESTATUS[0]} -eq 0 || { echo "trim-200: not every sample printed its window"; status=1; }; \
	exit $$status

clean:
	rm -rf build
