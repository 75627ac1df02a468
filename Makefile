# lolatch: dual-supply level-shifting flip-flop on IHP SG13G2.  `make` lists the targets.
.DEFAULT_GOAL := help
SHELL := /bin/bash

PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
CORNERS ?= all
FORM    ?= long
JOBS    ?=
REFS    ?= ../shared/reference
export PDK := ihp-sg13g2

JOBS_ARG = $(if $(JOBS),--jobs $(JOBS),)
CORNERS_SIGNOFF ?= all
TIMES   := build/reports/stage_times.txt
# $(call stage,name,command): run a stage, record its wall time (printed at the end of test / signoff)
stage = @mkdir -p build/reports; s=$$(date +%s); $(2) || { echo "lolatch: stage '$(1)' failed"; cat $(TIMES) 2>/dev/null; exit 1; }; \
	printf '  %-72s %5d s\n' "$(1)" $$(( $$(date +%s) - s )) >> $(TIMES)

.PHONY: help venv tools refs netlist hand check signoff record bounds test test-unit cace shmoo mc-long attempt attempts faults release clean

help: ## list the targets
	@grep -hE '^[a-zA-Z_-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | awk -F'\t' '{printf "  %-10s %s\n", $$1, $$2}'
	@echo "  variables: CORNERS=$(CORNERS) (typical,slow,... | extremes | all)  FORM=$(FORM) (short | long)  JOBS=<n>"

$(BIN)/lolatch: pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "lolatch: $(PYTHON) not found: install Python 3.10 or newer"; exit 2; }
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test,cace]'
	@# numpy ships its old build driver numpy.distutils, whose 'native' flags tune gcc for the build
	@# host's own CPU (gcc 12.2 miscompiles under them); the project compiles nothing and nothing it
	@# uses imports it: removed
	rm -rf $(VENV)/lib/python*/site-packages/numpy/distutils
	@touch $@

venv: $(BIN)/lolatch ## create .venv and install the package and its test tools

tools: venv ## check the machine's tools (ngspice, xschem, KLayout, Magic, Netgen) and the kit
	@$(BIN)/lolatch tools

refs: ## copy the reference paper and its index into docs/reference (by command, never retyped)
	@test -f $(REFS)/INDEX.md || { echo "lolatch: no $(REFS)/INDEX.md: set REFS=<folder of the shared reference>"; exit 2; }
	mkdir -p docs/reference
	cp -p $(REFS)/* docs/reference/
	@cd docs/reference && for f in $$(ls $(abspath $(REFS))); do cmp -s $$f $(abspath $(REFS))/$$f || { echo "lolatch: copy of $$f differs"; exit 1; }; done
	@echo "lolatch: docs/reference holds $$(ls docs/reference | wc -l) files, identical to $(REFS)"

netlist: tools ## netlist every cell with xschem (simulation and LVS forms) into build/netlist
	$(BIN)/lolatch netlist

hand: tools ## hand analysis: device parameters, RC model, estimates -> docs/hand_analysis.md
	$(BIN)/lolatch hand --corners all

check: tools ## run the benches at CORNERS in FORM and print the spec table (non-zero exit on a failure)
	$(BIN)/lolatch check --corners $(CORNERS) --form $(FORM) $(JOBS_ARG)

signoff: tools refs ## the block's sign-off: layout, DRC, LVS, PEX, every bench (long, five corners) before and after layout, then docs/margins.md and the sign-off record
	@rm -f $(TIMES)
	$(call stage,layout + DRC + LVS + PEX,$(PHYS) all $(JOBS_ARG))
	@s=$$(date +%s); st=0; $(BIN)/lolatch check --corners $(CORNERS_SIGNOFF) --form long --post-layout $(JOBS_ARG) || st=$$?; \
	printf '  %-72s %5d s\n' "spec check + post-layout (long; $(CORNERS_SIGNOFF))" $$(( $$(date +%s) - s )) >> $(TIMES); \
	$(BIN)/lolatch record || exit 1; cat $(TIMES); \
	echo "lolatch: report in build/reports/check.md; margins in docs/margins.md, record in docs/reports/signoff_record.md"; \
	[ $$st -eq 0 ] || echo "lolatch: the sign-off check failed figures (exit $$st): see the table and spec/known_failures.yaml"; exit $$st

record: venv ## docs/margins.md and the sign-off record again from the kept sign-off lines (after the list changed)
	$(BIN)/lolatch record --lines docs/reports/signoff_lines.json

bounds: tools ## the bounds of the out-of-reach rows into docs/bounds.md (PART=scale|leakage|generator|dffa; about 30 min on 8 jobs)
	$(BIN)/lolatch bounds $(if $(PART),--part $(PART),) $(JOBS_ARG)

cace: tools ## run the block's CACE datasheet (generated from the spec table) into build/cace/runs
	$(BIN)/lolatch cace $(JOBS_ARG)

shmoo: tools ## block pass/fail over VDDL x clock at typical/slow/fast -> docs/plots/shmoo.png
	$(BIN)/lolatch shmoo --corners extremes $(JOBS_ARG)

MC_VIEW ?= extracted
mc-long: tools ## Monte Carlo B5: 3000 seeded samples at VDDL 0.7 V, slow on its RC corner, extracted block (MC_VIEW=schematic; resumable, build/mc/)
	$(BIN)/lolatch mc --samples 3000 --view $(MC_VIEW) --plot docs/plots/mc_$(MC_VIEW).png $(JOBS_ARG)

test-unit: venv ## unit tests only (no simulator, no EDA tool)
	$(BIN)/pytest -q -m "not sim and not tools"

test: tools refs ## the CI command: tests, layout/DRC/LVS/PEX, the short spec check (typical/slow/fast) pre and post layout, the faults
	@rm -f $(TIMES)
	$(call stage,layout + DRC + LVS + PEX,$(PHYS) all $(JOBS_ARG))
	$(call stage,pytest (unit + short simulation benches; the layout tests read the stage above),$(BIN)/pytest -q)
	$(call stage,spec check (short) + post-layout (extracted, each on its RC corner; MC 30 extracted at slow): typical/slow/fast,$(BIN)/lolatch check --corners extremes --form short --post-layout --known-failures spec/known_failures.yaml $(JOBS_ARG))
	$(call stage,planted faults,$(BIN)/lolatch faults $(JOBS_ARG))
	@cat $(TIMES)

attempt: tools ## judge the block candidate in the work tree on its extracted netlist (NOTE="what changed" STAGES=n); the table: make attempts
	$(BIN)/lolatch attempt --note "$(NOTE)" $(if $(STAGES),--stages $(STAGES),) $(JOBS_ARG)

attempts: venv ## write docs/attempts.md from the committed candidate records (docs/attempts/)
	$(BIN)/lolatch attempt --table --write

faults: tools ## plant the issue-5 faults in scratch copies; the real checks must catch every one
	$(BIN)/lolatch faults $(JOBS_ARG)

release: tools ## archive the hand-over views (build/release); refused while spec/known_failures.yaml holds an entry
	$(BIN)/lolatch release

clean: ## remove build/ (netlists, runs, results, reports)
	rm -rf build

# layout and physical sign-off (issue 4), hand-over views (issue 6)
include mk/layout.mk mk/views.mk
