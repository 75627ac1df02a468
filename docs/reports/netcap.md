# lolatch: per-net capacitance, schematic load against layout wiring (issue 12, item 4)

Written by `python -m lolatch.physical_cli netcap` at commit b3288f4943; layout 39e0806cc554b7cc. v1: the layout of commit 93679402ad (`docs/reports/netcap_v1.json`). Method: `src/lolatch/signoff/netcap.py` (module docstring).

- **schematic load**: gate + diffusion self capacitance of the net from the kit's PSP models (ngspice on the flattened schematic; every net held at its operating point, 1 V AC on the net alone, C = -Im(I)/(2 pi f)), mean of the four static input states (d_l, clk_l each 0 or VDDL), mos_tt, 27 °C, VDD 1.2 V, VDDL 0.9 V.
- **wire C**: Magic's C-only extraction (nominal RC): the net's capacitors to ground (vss) and its couplings to every other net, each capacitor once per net it touches.
- **target** (the 8 nets in bold): wire C <= 50 % of v1.

| net | schematic load (fF) | v1 wire (fF) | current wire (fF) | current / v1 | target <= 50 % of v1 |
|---|---|---|---|---|---|
| **xlsc.a** | 4.59 | 1.21 | 1.96 | 1.63 | FAIL |
| **cs** | 7.04 | 2.29 | 3.80 | 1.66 | FAIL |
| **clk** | 3.72 | 1.75 | 2.84 | 1.62 | FAIL |
| **clkb** | 3.30 | 1.21 | 3.07 | 2.54 | FAIL |
| **xff.x** | 6.72 | 2.06 | 2.30 | 1.12 | FAIL |
| **xff.y** | 2.80 | 1.26 | 1.09 | 0.86 | FAIL |
| **xff.m** | 5.15 | 2.15 | 2.95 | 1.37 | FAIL |
| **q** (port) | 0.74 | 0.88 | 0.86 | 0.98 | FAIL |
| clk_l (port) | 6.79 | 1.68 | 1.91 | 1.14 |  |
| d_l (port) | 6.81 | 1.74 | 2.03 | 1.17 |  |
| db | 6.14 | 0.88 | 1.97 | 2.24 |  |
| dff | 3.39 | 2.19 | 2.33 | 1.06 |  |
| xlsc.pb | 3.84 | 0.19 | 1.46 | 7.81 |  |
| xlsd.a | 4.74 | 1.62 | 1.54 | 0.95 |  |
| xlsd.pb | 4.19 | 0.25 | 1.26 | 5.04 |  |

Wire-C target met on 0 of 8 nets.

## Coupling of clk and clkb onto the flip-flop's floating nodes

Target: each <= 0.1 fF.

| coupling | v1 (fF) | current (fF) | target <= 0.1 fF |
|---|---|---|---|
| clk -> xff.x | 0.454 | 0.141 | FAIL |
| clk -> xff.y | 0.048 | 0.081 | pass |
| clk -> xff.m | 0.110 | 0.848 | FAIL |
| clkb -> xff.x | 0.068 | 0.091 | pass |
| clkb -> xff.y | 0.023 | 0.197 | FAIL |
| clkb -> xff.m | 0.013 | 0.361 | FAIL |

Coupling target met on 2 of 6.

## Totals

| | v1 | current |
|---|---|---|
| wire C of the block, every capacitor once (fF) | 28.31 | 26.27 |
| wire C of the 8 target nets, summed (fF) | 12.82 | 18.87 |

Schematic load summed over the signal nets: 69.97 fF (each device capacitance between two signal nets counted on both).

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
