# lolatch: per-net capacitance, schematic load against layout wiring (issue 12, item 4)

Written by `python -m lolatch.physical_cli netcap` at commit 93679402ad with uncommitted changes; layout 015a31aceca52ca3. v1: the layout of commit 93679402ad (`docs/reports/netcap_v1.json`). Method: `src/lolatch/signoff/netcap.py` (module docstring).

- **schematic load**: gate + diffusion self capacitance of the net from the kit's PSP models (ngspice on the flattened schematic; every net held at its operating point, 1 V AC on the net alone, C = -Im(I)/(2 pi f)), mean of the four static input states (d_l, clk_l each 0 or VDDL), mos_tt, 27 °C, VDD 1.2 V, VDDL 0.9 V.
- **wire C**: Magic's C-only extraction (nominal RC): the net's capacitors to ground (vss) and its couplings to every other net, each capacitor once per net it touches.
- **target** (the eleven nets in bold): wire C <= 50 % of v1.

| net | schematic load (fF) | v1 wire (fF) | current wire (fF) | current / v1 | target <= 50 % of v1 |
|---|---|---|---|---|---|
| **xlsc.a** | 2.35 | 1.21 | 1.21 | 1.00 | FAIL |
| **xlsc.b** | 4.86 | 2.07 | 2.07 | 1.00 | FAIL |
| **xlsc.inb** | 4.08 | 1.86 | 1.86 | 1.00 | FAIL |
| **xlsc.inb2** | 2.48 | 1.91 | 1.91 | 1.00 | FAIL |
| **cs** | 4.05 | 2.29 | 2.29 | 1.00 | FAIL |
| **clk** | 2.50 | 1.75 | 1.75 | 1.00 | FAIL |
| **clkb** | 1.86 | 1.21 | 1.21 | 1.00 | FAIL |
| **xff.x** | 2.72 | 2.06 | 2.06 | 1.00 | FAIL |
| **xff.y** | 2.83 | 1.26 | 1.26 | 1.00 | FAIL |
| **xff.m** | 2.22 | 2.15 | 2.15 | 1.00 | FAIL |
| **q** (port) | 1.30 | 0.88 | 0.88 | 1.00 | FAIL |
| clk_l (port) | 7.10 | 1.68 | 1.68 | 1.00 |  |
| d_l (port) | 8.28 | 1.74 | 1.74 | 1.00 |  |
| db | 1.87 | 0.88 | 0.88 | 1.00 |  |
| dff | 1.39 | 2.19 | 2.19 | 1.00 |  |
| xlsc.pa | 0.86 | 1.03 | 1.03 | 1.00 |  |
| xlsc.pb | 1.73 | 0.19 | 0.19 | 1.00 |  |
| xlsd.a | 2.15 | 1.62 | 1.62 | 1.00 |  |
| xlsd.b | 4.45 | 2.09 | 2.09 | 1.00 |  |
| xlsd.inb | 3.45 | 1.25 | 1.26 | 1.00 |  |
| xlsd.inb2 | 2.06 | 1.37 | 1.37 | 1.00 |  |
| xlsd.pa | 2.02 | 0.64 | 0.64 | 1.00 |  |
| xlsd.pb | 1.26 | 0.25 | 0.25 | 1.00 |  |

Wire-C target met on 0 of 11 nets.

## Coupling of clk and clkb onto the flip-flop's floating nodes

Target: each <= 0.1 fF.

| coupling | v1 (fF) | current (fF) | target <= 0.1 fF |
|---|---|---|---|
| clk -> xff.x | 0.454 | 0.454 | FAIL |
| clk -> xff.y | 0.048 | 0.048 | pass |
| clk -> xff.m | 0.110 | 0.110 | FAIL |
| clkb -> xff.x | 0.068 | 0.068 | pass |
| clkb -> xff.y | 0.023 | 0.023 | pass |
| clkb -> xff.m | 0.013 | 0.013 | pass |

Coupling target met on 4 of 6.

## Totals

| | v1 | current |
|---|---|---|
| wire C of the block, every capacitor once (fF) | 28.31 | 28.31 |
| wire C of the eleven target nets, summed (fF) | 18.66 | 18.66 |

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
