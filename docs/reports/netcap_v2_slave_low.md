# Layout v2 experiment (issue 12): the two-row block, lolatch_floorplan.block2('slave_low') (-rd variant=6), 2026-12-16

Not the committed layout: the two-row variant built, DRC 0, LVS match (both ways), extracted with Magic (nominal RC) and tabled by `physical_cli netcap` against the one-row block (v1). Kept as the measurement behind docs/signoff.md, 'Layout v2'.


Written by `python -m lolatch.physical_cli netcap` at commit 93679402ad with uncommitted changes; layout 6f4dde8dbd0c0ef0. v1: the layout of commit 93679402ad (`docs/reports/netcap_v1.json`). Method: `src/lolatch/signoff/netcap.py` (module docstring).

- **schematic load**: gate + diffusion self capacitance of the net from the kit's PSP models (ngspice on the flattened schematic; every net held at its operating point, 1 V AC on the net alone, C = -Im(I)/(2 pi f)), mean of the four static input states (d_l, clk_l each 0 or VDDL), mos_tt, 27 °C, VDD 1.2 V, VDDL 0.9 V.
- **wire C**: Magic's C-only extraction (nominal RC): the net's capacitors to ground (vss) and its couplings to every other net, each capacitor once per net it touches.
- **target** (the eleven nets in bold): wire C <= 50 % of v1.

| net | schematic load (fF) | v1 wire (fF) | current wire (fF) | current / v1 | target <= 50 % of v1 |
|---|---|---|---|---|---|
| **xlsc.a** | 2.35 | 1.21 | 1.89 | 1.57 | FAIL |
| **xlsc.b** | 4.86 | 2.07 | 4.14 | 2.00 | FAIL |
| **xlsc.inb** | 4.08 | 1.86 | 2.49 | 1.34 | FAIL |
| **xlsc.inb2** | 2.48 | 1.91 | 2.70 | 1.41 | FAIL |
| **cs** | 4.05 | 2.29 | 3.31 | 1.45 | FAIL |
| **clk** | 2.50 | 1.75 | 2.94 | 1.68 | FAIL |
| **clkb** | 1.86 | 1.21 | 3.22 | 2.66 | FAIL |
| **xff.x** | 2.72 | 2.06 | 1.23 | 0.60 | FAIL |
| **xff.y** | 2.83 | 1.26 | 1.86 | 1.47 | FAIL |
| **xff.m** | 2.22 | 2.15 | 0.49 | 0.23 | pass |
| **q** (port) | 1.30 | 0.88 | 0.59 | 0.67 | FAIL |
| clk_l (port) | 7.10 | 1.68 | 3.18 | 1.89 |  |
| d_l (port) | 8.28 | 1.74 | 3.11 | 1.79 |  |
| db | 1.87 | 0.88 | 1.21 | 1.38 |  |
| dff | 1.39 | 2.19 | 1.03 | 0.47 |  |
| xlsc.pa | 0.86 | 1.03 | 0.53 | 0.52 |  |
| xlsc.pb | 1.73 | 0.19 | 0.19 | 1.02 |  |
| xlsd.a | 2.15 | 1.62 | 1.84 | 1.14 |  |
| xlsd.b | 4.45 | 2.09 | 2.93 | 1.40 |  |
| xlsd.inb | 3.45 | 1.25 | 1.98 | 1.58 |  |
| xlsd.inb2 | 2.06 | 1.37 | 1.75 | 1.28 |  |
| xlsd.pa | 2.02 | 0.64 | 0.32 | 0.49 |  |
| xlsd.pb | 1.26 | 0.25 | 0.32 | 1.30 |  |

Wire-C target met on 1 of 11 nets.

## Coupling of clk and clkb onto the flip-flop's floating nodes

Target: each <= 0.1 fF.

| coupling | v1 (fF) | current (fF) | target <= 0.1 fF |
|---|---|---|---|
| clk -> xff.x | 0.454 | 0.376 | FAIL |
| clk -> xff.y | 0.048 | 0.379 | FAIL |
| clk -> xff.m | 0.110 | 0.083 | pass |
| clkb -> xff.x | 0.068 | 0.288 | FAIL |
| clkb -> xff.y | 0.023 | 0.199 | FAIL |
| clkb -> xff.m | 0.013 | 0.050 | pass |

Coupling target met on 2 of 6.

## Totals

| | v1 | current |
|---|---|---|
| wire C of the block, every capacitor once (fF) | 28.31 | 32.63 |
| wire C of the eleven target nets, summed (fF) | 18.66 | 24.86 |

Schematic load summed over the signal nets: 67.89 fF (each device capacitance between two signal nets counted on both).

## v1 against the issue's figures (Magic, nominal RC)

| net | issue (fF) | v1 record (fF) |
|---|---|---|
| xlsc.a | 1.21 | 1.206 |
| xlsc.b | 2.07 | 2.071 |
| xlsc.inb | 1.86 | 1.856 |
| xlsc.inb2 | 1.92 | 1.915 |
| cs | 2.29 | 2.289 |
| clk | 1.75 | 1.750 |
| clkb | 1.21 | 1.212 |
| xff.x | 2.06 | 2.061 |
| xff.y | 1.26 | 1.261 |
| xff.m | 2.15 | 2.154 |
| q | 0.88 | 0.884 |
| total | 28.3 | 28.311 |
| coupling clk -> xff.x | 0.45 | 0.454 |

## Check of the load method (inverter -> inverter, 0.5/1.0 um, L 0.13 um, input low)

Middle node: AC method 3.546 fF; sum of the PSP operating-point capacitances 3.544 fF (+0.1 %, limit 2 %); hand estimate from the model card 4.195 fF (-15.5 %, limit 30 %).
