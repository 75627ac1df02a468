# Hand-over views (issue 6). Included by the Makefile, which defines BIN, JOBS_ARG and the `tools` target.
#   make views       every view: lib/ (Liberty + characterisation record), verilog/lolatch.v, lef/lolatch.lef,
#                    then the consistency check and the OpenROAD drop-in test (re-simulates only a stale record)
#   make views-test  CI form: short characterisation into build/views/short, the views' tests
#   make datasheet   the datasheet page (docs/lolatch_datasheet.md, docs/plots/) from build/results, build/mc, the layout
.PHONY: views views-test

views: tools ## hand-over views: Liberty (3 corners x VDDL 0.7/1.2 V), Verilog, LEF; consistency + OpenROAD drop-in
	$(BIN)/python -m lolatch.views_cli all --form long $(JOBS_ARG)

views-test: tools ## views in their short CI form (build/views/short), the views' tests and the drop-in test
	$(BIN)/python -m lolatch.views_cli all --form short $(JOBS_ARG)
	$(BIN)/pytest -q tests/test_views.py

.PHONY: datasheet
datasheet: tools ## datasheet page docs/lolatch_datasheet.md and docs/plots/ from the results, MC run, layout and views
	$(BIN)/python -m lolatch.views_cli page
