# layout: the lolatch layout generator

`make layout` (or `python -m lolatch.physical_cli layout`) netlists the xschem cells in LVS form, resolves
every device size per instance (`lolatch.signoff.spice`), and runs the generator in KLayout:

    klayout -zz -r layout/lolatch_gen.py -rd layoutdir=layout -rd spec=SPEC.json -rd out=OUT.gds -rd report=R.json

into `build/layout/<hash>/` (GDS, report, the flat CDLs LVS compares). Nothing here holds a size: re-size a
device in xschem and the next `make layout` follows. The GDS is never committed; `lolatch.layout.txt` is
(bounding box, area, row template and merged polygons per layer of every cell), and
`tests/test_layout.py` compares the generator's output with it, so a change shows in review.

| file | what |
|---|---|
| `lolatch_floorplan.py` | per cell, the device columns left to right (placement intent), tap columns, the router's net weights (clock path) and the pairs of nets kept apart |
| `lolatch_place.py` | one row: fingers per band, diffusion sharing between neighbours, the VDDL/VDD well gap, gap nmos slid next to the core, lone devices flipped toward their nets (pure Python) |
| `lolatch_router.py` | detailed router on the cell's own geometry: GatPoly and Metal1 in the channel, Metal2 and Metal3 over it; cost = capacitance (wire, vias, coupling), negotiated congestion (pure Python) |
| `lolatch_gen.py` | the KLayout script: devices, taps, rails, wells, gate stubs, wiring, pins, labels; routes 2 and 3 channel rows and keeps the least capacitance |
| `lolatch.layout.txt` | the committed text record |

Row (bottom to top): VSS rail (Metal1, 0.30 um); nmos band; the wiring channel (2 or 3 rows of GatPoly
and Metal1 tracks); pmos band; VDD rail (VDDL over the VDDL wells). Taps are columns: a substrate tie
under the VSS rail and an NWell tie under the VDD rail, one column per well (the block: one at each end
for its two VDDL wells, one in the VDD well). Devices that share a source/drain strip with a neighbour
are drawn here (Activ, GatPoly, Cont); every other device is the kit's SG13_dev nmos/pmos PCell. No kit
standard cell is placed. Cells: `lolatch_inv`, `lolatch_tg`, `lolatch_c2inv`, `lolatch_clkgen`,
`lolatch_ls`, `lolatch_dffa`, `lolatch_dffb` (each signed off alone) and the block `lolatch`, laid out
flat from its devices.

Wiring is standard-cell style: supply strips go straight into their rail; a drain reaches the channel
on its own Metal1 strip; gates leave their band in GatPoly (one poly line where a column's nmos and pmos
share the gate) to a contact in the channel; Metal2 crosses the channel vertically (via on the strip)
where Metal1 cannot, Metal3 runs horizontally where the channel is full. The two VDDL wells of the block
are joined by a Metal2 strap over the VDD rail.

The block's order follows the clock path: clock shifter (VDDL input inverter; NA alone in the well gap;
UB under LA on one poly line; the cross-coupled pmos back to back, vdd-LA-pa-XA-a | b-XB-pb-LB-vdd, so a
and b stay within two columns; NB under XB), its output inverter sharing its cs strip with the clock
generator's transmission gate, the generator's inverter, then both of the flip-flop's transmission gates
(master, then slave: clk and clkb span two columns), the slave and master inverters, the data inverter,
then the data shifter mirrored with its nmos in the gap. Of eight orders of the generator and flip-flop
this one gave the least clk_l -> q degradation on the extracted block (`lolatch_floorplan.py`).

Pins: only a cell's ports are on the pin/text layers (x/2, x/25); every other net is named by a text on
its metal's drawing layer (Metal1 8/0, Metal2 10/0), which Magic reads as a net name (it keeps the
coupling of named nets) and the kit's LVS deck does not read as a pin. LVS compares the ports both ways:
a layout pin that is not a schematic port fails as much as a port without a pin; netgen on Magic's LVS
extraction is the second engine and must match too.

Two rows (issue 12, exploration: `-rd variant=6..8`, `lolatch_floorplan.block2`): a `Frame` of two
templates of the kit's 3.78 um pitch, the second mirrored on the first (VSS at both edges, the VDD rail
shared between the pmos bands, its NWell ties under it instead of tap columns), the rows' wells aligned
(`@align` marks), a VDDL well kept 1.8 um (NW.b1) inside the cell's edges, GatPoly and Metal1 kept in
their row (a routing barrier at the shared rail), the supplies as Metal3 straps over their rails joined
to them by via stacks, the signal pins on the digital flow's Metal2 tracks (x = k x 0.42 um). It is
DRC-clean and LVS-clean but not yet better than the one-row block (docs/signoff.md, 'Layout v2').

Sign-off (`mk/layout.mk`): `make drc` (kit deck, deep, density off, count from the lyrdb), `make lvs`
(kit deck, deep, against the flat CDL, port names compared), `make pex` (Magic R+C of the block and DFFA
into `build/pex/extracted/<cell>.spice`: point `$LOLATCH_EXTRACTED` there), `make physical` (all four).
Parallel DRC/LVS runs: at most 3 (`--jobs`).
