# Layout and physical sign-off (issue 4); included from the Makefile. Needs KLayout, Magic, ngspice
# and the kit; `make layout` rewrites the committed text record layout/lolatch.layout.txt.
PHYS = $(BIN)/python -m lolatch.physical_cli
PHYS_CELLS ?=
PHYS_ARGS = $(if $(PHYS_CELLS),--cells $(PHYS_CELLS),) $(JOBS_ARG)

.PHONY: layout drc lvs pex physical netcap

layout: tools ## generate the GDS of every cell and the block (build/layout), update layout/lolatch.layout.txt
	$(PHYS) layout

drc: tools ## the kit's full KLayout DRC (deep, density off) on every cell and the block: 0 errors
	$(PHYS) drc $(PHYS_ARGS)

lvs: tools ## LVS of every cell and the block against xschem (the kit's KLayout deck and netgen), ports compared both ways
	$(PHYS) lvs $(PHYS_ARGS)

pex: tools ## Magic R+C extraction of the block and DFFA at each RC style the spec pairs (build/pex/extracted/<style>), ngspice smoke test
	$(PHYS) pex

physical: tools ## layout, DRC, LVS and PEX in one run with one summary (build/reports/physical.json)
	$(PHYS) all $(PHYS_ARGS)

netcap: tools ## per-net table: schematic load, wire C (Magic) against the one-row record, clk/clkb coupling -> docs/reports/netcap.md
	$(PHYS) netcap
