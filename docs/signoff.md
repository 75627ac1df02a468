# lolatch sign-off: layout, DRC, LVS, extraction, post-layout check, planted faults

## The flow

`make signoff` runs, in order, and prints each stage's time:

1. **Layout** (`make layout`, `layout/README.md`): KLayout Python builds every cell and the block from
   the xschem LVS netlist (sizes resolved per instance, never typed in the generator) into
   `build/layout/<hash>/`; the committed record `layout/lolatch.layout.txt` (bounding box, area, polygons
   per layer) shows any change of the generator's output in review.
2. **DRC** (`make drc`): the kit's KLayout deck in full, `run_drc.py --run_mode=deep --no_density`
   (density and fill belong to a finished tile; no other rule is switched off), on each cell and the
   block; the error count is read from the report database, not from the exit code.
3. **LVS** (`make lvs`): the kit's KLayout deck, deep mode, against the flat CDL of the xschem LVS
   netlist; `run_lvs.py` exits 0 on a mismatch, so the verdict is read from the log and the lvsdb, device
   sizes must match without a property error, and every schematic port must be a layout pin of the same
   net (a swapped label pair fails), and every layout pin must be a schematic port (issue 12: a layout
   pin with no port fails as much; internal nets are named on the metals' drawing layers, which Magic
   reads and the LVS deck does not). A second engine, netgen, compares Magic's LVS extraction of the
   same GDS with the flat CDL (its `M` devices written as the kit's `X` subcircuits): it must match too,
   ports both ways (`lolatch.signoff.netgen`).
4. **PEX** (`make pex`): Magic R+C (`extresist`) of the block, DFFA and DFFB into
   `build/pex/extracted/<style>/`, once per RC corner: the spec pairs each device corner with one of
   Magic's extraction styles for the kit (`rc_corners` in `spec/lolatch_spec.yaml`, with its reason), and
   each extraction runs with `extract style <style>` (nominal `ngspice()` in `nominal/`, `ngspice(hrhc)` in
   `hrhc/`, ...); a style the kit's tech or Magic does not know fails. Each netlist is a drop-in
   `.subckt` with the schematic's port order and `pre_layout=0` on every device (the model's own layout
   estimate would otherwise count the parasitics twice). Magic's R+C recipe counts coupling twice; the
   flow rescales the ground capacitance so that the total equals Magic's C-only extraction, and checks it.
5. **The spec check, schematic and extracted** (`lolatch check --post-layout`): every bench runs on the
   schematic, then again with `$LOLATCH_EXTRACTED` pointing at the extracted netlists of each corner's
   RC style, one group of corners per style (the report's header names each corner's style; the
   netlister swaps the block and the flip-flop cells for their layouts; the benches' own inverter chains
   stay schematic).
   Row B7: `pex.rows_hold` (every row the benches measure passes on the extracted netlist at that corner),
   `pex.ts_td_degradation` (DFFA's t_s + t_d) and `pex.clk_to_q_degradation` (the worse of VDDL 0.7 and
   1.2 V); `pex.rows_hold` is only their summary: every row has its own post-layout line in the one
   table (`build/reports/check.md`, column `view`). Rows FF10 and B6 are the bounding-box areas of the
   generated DFFA cell and block.

## Block v2 (issue 22, 2026-12-17)

The block is now v2 (`docs/block.md`): one row of the kit's 3.78 µm pitch, one VDD well (ties under the
VDD rail, substrate ties under the shifters' limiter columns), its area the placement box (prBnd) as for
the kit's own cells. Every candidate was laid out, DRC'd on the full deck, LVS'd with both engines and
extracted by `lolatch attempt` (`docs/attempts.md`); the long sign-off of the chosen one is
`docs/reports/signoff_long.md`, its per-net table `docs/reports/netcap.md`. The sections below, from
"Results (2026-12-16)" to "Layout v2", describe block v1 and stay as its record.

## Block v2 in a digital row (issue 23, 2026-12-17)

**Fit.** The block is a cell of the kit's standard-cell row: origin (0, 0) at its placement boundary and
`FOREIGN lolatch 0 0`; one row of 3.78 µm; 15.84 µm wide, 33 sites of the OpenROAD platform's 0.48 µm
(59.9 µm², B6 <= 60); one VDD well, which alone reaches the boundary, by no more than the kit's own
cells' NWell reaches past theirs; vdd and vss are Metal3 straps over their Metal1 rails (via stacks at
least 2 µm apart), vddl (no rail: only gates) a Metal4 strap across the cell over Metal3 landings near
its gates; nothing of the block lies over a strap; d_l, clk_l and q are Metal2 pins on the platform's
routing tracks. `lolatch.views.rowfit` checks these rules on the block's GDS and LEF and finds no
problem (`tests/test_rowfit.py`, with a just-past case for each rule: a well 1.79 µm inside, a height of
3.77 µm, an origin 5 nm off, a strap covered by a block shape, a width off the site grid, a pin off the
tracks, metal past the boundary). The LEF's supply pins are the straps; the rest of their metal is OBS.
The OpenROAD drop-in places and routes the LEF in the platform's rows with 0 DRC violations.

**RC corners.** The spec pairs each device corner with one of Magic's extraction styles for the kit
(`rc_corners`): typical, sf and fs on nominal wiring, slow on high R and high C (`ngspice(hrhc)`), fast
on low R and low C (`ngspice(lrlc)`), each corner judged on the wiring that is worst for what it checks
at that corner. Extraction runs once per style used (block wiring C: nominal 26.3 fF, hrhc 29.0 fF,
lrlc 23.5 fF); `tests/test_rc_corners.py` compares the flow's plan, the extracted folders and the
report's header with the spec's pairs.

**Five corners extracted** (`make signoff JOBS=6`, C11 = the block, `docs/reports/signoff_long.md`:
schematic benches 434 s, post-layout 794 s, layout + DRC + LVS + PEX 78 s). Post-layout figures, each
corner on its RC corner; **F** marks a figure on the list (`spec/known_failures.yaml`), where the
schematic's figures are too:

| row | figure | limit | typical (nominal RC) | slow (hrhc) | fast (lrlc) | sf (nominal) | fs (nominal) |
|---|---|---|---|---|---|---|---|
| FF1 | dffa.ts_plus_td_s | <= 120 ps | 144.6 **F** | 243.3 **F** |  |  |  |
| FF2 | dffb.ts_plus_td_s | <= 130 ps | 121.8 | 201.3 |  |  |  |
| FF3 | dffa.t_d_s | <= 70 ps | 69.9 |  |  |  |  |
| FF3 | dffb.t_d_s | <= 70 ps | 50.75 |  |  |  |  |
| FF4 | dffa.f_max_hz | >= 4 GHz | 4.436 | 2.683 | 6.981 |  |  |
| FF4 | dffb.f_max_hz | >= 4 GHz | 4.937 | 3.023 | 7.675 |  |  |
| FF5 | dffa.f_max_ratio_to_dfrbp | >= 1.8 x | 1.754 **F** |  |  |  |  |
| FF5 | dffb.f_max_ratio_to_dfrbp | >= 1.8 x | 1.952 |  |  |  |  |
| FF6 | dffa.t_skr_fmax_s | >= 0 ps | 4.375 | 5.062 | 3.5 | 2.25 | 8.75 |
| FF6 | dffa.t_skl_fmax_s | >= 0 ps | 1.562 | 3.812 | 0.0625 | 2.438 | 1.188 |
| FF6 | dffb.t_skr_fmax_s | >= 0 ps | 0.125 | 1.188 | 0.8125 | 0.625 | 0.375 |
| FF6 | dffb.t_skl_fmax_s | >= 0 ps | 22.25 | 40.81 | 9.063 | 14.12 | 28.06 |
| FF7 | dffa.t_skr_09_s | >= 10 ps | 56.38 | 95.44 | 36.94 | 54.94 | 59.19 |
| FF7 | dffa.t_skl_09_s | >= 10 ps | 52.75 | 88.06 | 31.56 | 52.25 | 52.38 |
| FF7 | dffb.t_skr_09_s | >= 10 ps | 29.62 | 54.63 | 18.75 | 34.06 | 26.87 |
| FF7 | dffb.t_skl_09_s | >= 10 ps | 46.56 | 79.75 | 24.44 | 40.62 | 53.44 |
| FF8 | dffb.race_break_s | >= T/4 | 157.6 **F** | 250.4 **F** | 104.4 **F** | 158 **F** | 156.5 **F** |
| FF9 | dffa.t_hold_s | <= 0 ps | -8.556 | -8.045 | -8.661 | -8.42 | -4.852 |
| FF9 | dffb.t_hold_s | <= 0 ps | -28.37 | -40.71 | -19.44 | -26.63 | -28.47 |
| FF10 | layout.ff_area_um2 | <= 20 um2 | 18.81 |  |  |  |  |
| LS1 | shifter.function_ok | yes | yes | yes | yes | yes | yes |
| LS2 | shifter.data_delay_vddl07_s | <= 350 ps |  | 142.4 |  |  |  |
| LS2 | shifter.data_delay_vddl12_s | <= 60 ps | 43.12 |  |  |  |  |
| LS3 | shifter.clk_path_vddl07_s | <= 400 ps |  | 280.2 |  |  |  |
| LS4 | shifter.dcd_vddl07 | <= 5 % | 0.4059 | 1.372 | 2.441 | 1.357 | 0.2987 |
| LS5 | block.clk_skew_s | <= 15 ps | 8.95 | 5.233 | 12.95 | 7.957 | 18.49 **F** |
| LS5 | block.skew_window_margin | >= 2 x | 5.894 | 16.83 | 2.437 | 6.567 | 2.833 |
| LS6 | shifter.static_current_a | <= 0.5 nA | 1.048 **F** |  |  |  |  |
| LS6 | shifter.static_current_125c_a | <= 50 nA |  |  | 259.5 **F** |  |  |
| B1 | block.f_max_vddl07_hz | >= 1 GHz |  | 1.93 |  |  |  |
| B1 | block.f_max_vddl12_hz | >= 3 GHz | 3.062 |  |  |  |  |
| B2 | block.setup_s | <= 150 ps |  | 147.6 |  |  |  |
| B2 | block.hold_s | <= 20 ps | -38.94 | -55.3 | -6.836 | -36.68 | -40.71 |
| B3 | block.clk_to_q_vddl07_s | <= 500 ps |  | 378.5 |  |  |  |
| B3 | block.clk_to_q_vddl12_s | <= 120 ps | 110.1 |  |  |  |  |
| B4 | block.energy_per_cycle_j | <= 60 fJ | 70.98 **F** |  |  |  |  |
| B5 | mc.failures | <= 0 count |  | 0 |  |  |  |
| B5 | mc.sigma_margin | >= 4 sigma |  | 6.838 |  |  |  |
| B6 | layout.block_area_um2 | <= 60 um2 | 59.88 |  |  |  |  |
| B7 | pex.rows_hold | yes | no **F** | no **F** | no **F** | no **F** | no **F** |
| B7 | pex.ts_td_degradation | <= 20 % | 7.49 | 11.89 | 3.072 | 7.475 | 7.516 |
| B7 | pex.clk_to_q_degradation | <= 20 % | 31.04 **F** | 41.84 **F** | 19.67 | 30.91 **F** | 30.8 **F** |

B7's `rows_hold` is no at every corner because some row fails there (FF8 at all five, the rows marked
F above). What moved since block v2 (C8): B3 at typical VDDL 1.2 V 120.4 -> 110.1 ps and B1 2.92 -> 3.06 GHz
(C10 freed the routing row C9's vddl strap took; C11's stronger clock-shifter pull-down), FF3's t_d 73.4
-> 69.9 ps; on high R and C the slow corner reads DFFA's t_s + t_d 243.3 ps (236.4 on nominal wiring) and
B7's clk_l -> q degradation 41.8 %; LS5 at fs, extracted, is 18.5 ps (15.6 for C8). The stage-by-stage
account of B7 is in `docs/block.md` ("What limits the rows still open").

## The signed-off block (issue 24, 2026-12-17)

**One run, one record.** `make signoff` ends with `lolatch record`: the run's lines are kept in
`docs/reports/signoff_lines.json`, and from them `docs/margins.md` (per row and figure, the worst corner on
the schematic and extracted, its limit and margin in % of the limit; the out-of-reach rows with their best
figure and gap) and `docs/reports/signoff_record.md` (commit, corners, RC pairs, Monte Carlo seeds, the
list's out-of-reach rows). The record of the block C11 is of commit `3819610` (long form, five corners on
both views, 3 jobs: layout + DRC + LVS + PEX 268 s, benches 3688 s), the same figures as issue 23's run.

**Monte Carlo on the extracted block.** `lolatch mc --view extracted` (the default; `make mc-long`) runs B5
on the block's extracted netlist, slow on its RC corner (hrhc), VDDL 0.7 V, PRBS at 1 GHz: 3000 samples,
seeds 1000-3999, 0 failures, yield 100 % (95 % lower bound 99.90 %), clk_l -> q mean 377.3 ps, sigma
15.49 ps, max 463.6 ps, 7.9 sigma to the 500 ps limit (9414 s on 3 jobs; `docs/plots/mc_extracted.png`).
The schematic's 300 samples read 266.6 / 10.7 ps: the wiring adds 110 ps at this corner. CI's 30 samples
now run on both views.

**CI judges three corners extracted.** `make test` runs the short check at typical, slow and fast on the
schematic and again extracted, each corner on its RC corner; sf and fs are named once as judged by
`make signoff`, and no line says SKIPPED. To stay inside the budget on 2 cores without dropping a corner,
the pytest benches that repeated the check's own were dropped, the layout tests read the physical stage's
DRC and LVS, DFFA's race runs only at typical (where FF8 reports it) and the post-layout run takes the kit
reference's f_max from the schematic run. FF3's t_d is read at typical with the sign-off's 24 cycles in
both forms (its split of t_s + t_d moves with the run length): it is met (69.9 ps extracted) and left the
list.

**The list.** Every remaining figure of the brief's phase 1 either carries a complete `out_of_reach`
record (the bound in `docs/bounds.md` or `docs/hand_analysis.md` section 6; the attempts: the block C11's
sign-off `f08b843` and attempts A1 `86c316a`, A2 `1ffe17f`, each measured by the long five-corner run on
both views, with the rows each attempt broke) or is named unsettled: FF1 at slow and FF5 extracted (A1's
larger DFFA output inverter met both; C15, that inverter alone, fits the row but puts the schematic's
energy past B4) and B7's clk_l -> q degradation (A1 22.4 % at typical; no bound derived for a targeted
sizing). `make release` refuses naming those rows and the scan-mux variant's.

## Results (2026-12-16)

| | DFFA | block |
|---|---|---|
| area | 17.55 µm² (FF10 ≤ 20) | 103.26 µm², 26.9 × 3.84 µm (B6 ≤ 105) |
| DRC, full deck | 0, 17 s | 0, 18 s |
| LVS | match, 4 s | match, 4 s |
| PEX (Magic R+C) | 8 devices, 4.9 fF, 0.4 s | 47 devices, 197 R, 330 C, 28.2 fF, 0.6 s |

All eight layouts (inv, tg, c2inv, clkgen, ls, dffa, dffb and the block) are DRC 0 and LVS match;
`make physical` takes 187 s on 6 jobs (the layout build is most of it: every cell is routed with 2, 3
and 4 channel rows). The long sign-off run, five corners, schematic and extracted, is in
`docs/reports/signoff_long.md` (schematic 824 s, extracted 1379 s on 6 jobs): every row passes on the
schematic; on the extracted netlists DFFA's t_s + t_d degrades 0.8-4.5 % and passes, but the block's
clk_l -> q degrades 22-27 % (B7, limit 20 %; floorplan `slave`, see below for `tg`) and LS2, LS3 (slow), LS5 (typical, slow, fs), LS6 and B1
(typical), B2 setup (slow) and DFFA's hold (FF9: +1.0 ps slow, +0.05 ps fs) fail. The block is therefore
**not signed off**. Since issue 11 CI judges every row on its own line on both views; the figures that
fail are listed one by one, with their corner, view and measured value, in `spec/known_failures.yaml`
(the one list, printed whole at the end of every CI run), and everything else stays gated.

## Post-layout: what dominates the degradation (2026-12-16, sizes of commit 075d975)

Measured on the extracted block (Magic R+C) against its schematic; proxies of the spec benches
(`clk_l` square wave at 500 MHz, 20 ps edges, q unloaded).

**Wiring, not devices.** At typical, VDDL 0.9 V (the `make pex` smoke test) clk_l -> q is 252 ps on the
schematic and 302 ps extracted. With the extracted wiring capacitance removed but the layout's own
diffusion areas kept it is 196 ps; with the wiring kept and the model's pre-layout diffusion estimate
instead, 364 ps. The layout's shared diffusions are smaller than the model's estimate; the 28 fF of
wiring (about 2 fF on each clock-path node against 0.5 to 1 fF of gate load) is what costs.

**Where, stage by stage** (clk_l edge to each node, schematic / extracted, ps):

| node | slow, VDDL 0.7 V, clk_l rising | falling | typical, VDDL 1.2 V, rising | falling |
|---|---|---|---|---|
| shifter a | 96 / 117 | 444 / 514 | 15 / 17 | 155 / 185 |
| shifter b | 251 / 300 | 210 / 245 | 77 / 85 | 39 / 43 |
| cs (shifter out) | 334 / 405 | 324 / 386 | 127 / 147 | 78 / 90 |
| clk (row LS3) | 381 / 473 | 379 / 463 | 157 / 188 | 110 / 135 |
| clkb | 372 / 478 | 370 / 482 | 150 / 189 | 104 / 147 |

Every stage of the clock path adds 20 to 30 ps at slow; clkb (the generator's transmission gate, 2.9 fF
of wire to both DFFA gates) loses more than clk, which turns the schematic's -9 ps skew into +5 to
+19 ps (LS5). Largest wiring loads: clkb 2.9 fF, xff.m 2.7, clk 2.4, shifter b 2.1 (both shifters),
cs 1.9, the shifter's inb/inb2 1.8 each; clk and clkb each couple 0.7 fF to the master's output m.

**Static current (LS6) is set by the dynamic nodes.** With the clock stopped, the floating node of the
opaque latch settles where the transmission gate's off current balances the junction and gate currents
of the node, not at the rail: y at 1.18 V (q = 0, clk = 0) and x at 1.16 V (clk = 1) on the extracted
block, and the inverter it drives then leaks more. Which diffusion strip a node shares changes that
balance: two routings of the same devices gave 0.55 and 0.87 nA (typical) for the same schematic.

**Tried today, not enough.** Router variants on the same sizes (`layout/lolatch_floorplan.py`): keeping
clk/clkb away from the master's x and m cuts the extracted skew from 23 to 15 ps but raises the static
current to 0.87 nA; three band heights per channel, or a fourth channel row, change nothing; doubling the
clock nets' weights changes nothing. Re-sizing with the real layout, extraction and benches in the loop
(90 s a candidate) moved LS3 from 472 to 463 ps in an hour. Closing B7 needs less wire on the clock path
(the shifter and generator placed against the flip-flop's clock gates, clk/clkb on Metal2 over the
cells) or a clock path with fewer, larger stages; LS6 needs the dynamic nodes' rest level under control in
the layout (their diffusion sharing), or a keeper, which the paper's flip-flops do not have; see issue 4.

## Floorplan of the generator and flip-flop (2026-12-16, later)

B7's clk_l -> q (`postlayout.clk_to_q_s`: the worse of VDDL 0.7 and 1.2 V; extracted over schematic;
sizes of 075d975; schematic 338.9 / 478.8 / 250.1 / 377.4 / 310.7 ps at typical / slow / fast / sf / fs),
eight orders of the generator's two devices and the flip-flop's four columns, each built, extracted
and simulated (block only, same router):

| order (left to right after the clock shifter) | typical | slow | fast | sf | fs |
|---|---|---|---|---|---|
| xt xi tgs invs invm tgm (`slave`, before) | +25.0 % | +27.1 % | +22.0 % | +25.0 % | +24.6 % |
| xt xi tgm tgs invs invm (`tg`, now) | +23.0 % | +24.1 % | +20.6 % | +23.4 % | +22.5 % |
| xt tgm xi tgs invs invm | +23.3 % | +24.3 % | +20.9 % | +23.8 % | +22.6 % |
| xt xi tgs tgm invm invs | +25.6 % | +27.2 % | +22.8 % | +26.0 % | +24.9 % |
| xt tgs xi tgm invm invs | +25.8 % | +28.1 % | +22.6 % | +25.7 % | +25.6 % |
| xi xt tgs tgm invm invs | +26.9 % | +29.2 % | +23.3 % | +26.3 % | +27.1 % |
| xi xt tgm tgs invs invm | +26.7 % | +29.1 % | +23.4 % | +26.3 % | +26.8 % |
| xi tgs xt tgm invm invs | +33.5 % | +36.9 % | +29.0 % | +32.4 % | +34.1 % |

Both transmission gates against the generator shorten clk and clkb (their coupling to the master's m
was 0.7 fF each) and gain 2 to 3 points at every corner; area, DRC (0) and LVS (match) unchanged. It is
not enough, and it is a trade: B7 still fails by 0.6 (fast) to 4.1 (slow) points, i.e. slow needs about 20 ps less. The other
rows, short benches on the extracted block (`lolatch check --corners typical,slow --form short
--post-layout`, 8 jobs): LS5 now passes at typical and slow (was 22.6 / 39.5 ps), B1 typical 2.97 GHz (was
2.85; limit 3.0); unchanged LS2 378 ps and LS3 472 ps slow, FF9 +0.99 ps slow; worse: LS6 typical
3.79 nA (was 0.53; limit 0.5; x and m now run back across the slave gate, which moves the floating
nodes' rest level, as above) and B2 setup slow 252 ps (was 206; limit 150; d from the data inverter now
crosses four columns to the master gate). The rest
of the wire is inside the clock shifter (b 1.9 fF, inb 1.6, inb2 1.5, a 1.4, cs 1.7 fF), which the
floorplan of the flip-flop does not touch.

## Layout v2: two rows for a digital row (issue 12, in progress, 2026-12-16)

Issue 12 asks for a block that drops into a digital row (origin at 0,0; height a multiple of the kit's
3.78 µm row; only a VDD well at the cell's edge, every VDDL well 1.8 µm (NW.b1) inside it; the supplies
as straps on Metal2 or above; the signal pins on the flow's routing tracks) with half the wire on the
clock path (each of eleven nets <= 50 % of today's, clk/clkb onto x, y, m <= 0.1 fF, area <= 85 µm²).
What landed, and what was measured:

- **Pins are pins** (done): only the six ports are on the pin/text layers; the internal nets are named
  on Metal1/Metal2's drawing layers, which Magic reads as net names and the LVS deck ignores. On the
  block the extraction is unchanged (total 28.311 fF, every net's C to 1e-5 fF, R 38204 Ω in all); the
  layout's pins went from 26 to 6, and LVS now also fails on a layout pin that is not a port (tested on
  a planted extra label; `tests/test_pins.py`).
- **The per-net table** (`python -m lolatch.physical_cli netcap`, `docs/reports/netcap.md`): every
  internal net's schematic gate + diffusion load (ngspice on the kit's models, each net driven alone at
  its operating point), its wire C from Magic's C-only extraction, against the one-row block recorded as
  v1 (`docs/reports/netcap_v1.json`, which reproduces the issue's figures to 0.005 fF: xlsc.b 2.071 fF,
  cs 2.289, clk 1.750, total 28.311; clk couples 0.454 fF onto x).
- **The row-fit rules** (`lolatch.views.rowfit`, 38 tests on synthetic cases just past each limit): the
  site (CoreSite 0.48 x 3.78 µm), NW.b1, the power grid's layer and the Metal1-4 tracks are read from
  the platform and the kit, not typed. Today's one-row block breaks 19 of them (origin -0.135 µm,
  height 3.84 µm, both VDDL wells at the edge, supplies on Metal1, pins off-track).
- **The two-row generator** (`layout/README.md`, `-rd variant=6..8`): built, DRC 0 on the full deck,
  LVS match, but **not better than the one-row block**, so the block stays one row:

| | one row (committed) | two rows (`block2('slave_low')`) |
|---|---|---|
| box | 26.89 x 3.84 µm, 103.26 µm² | 14.02 x 7.56 µm, 106.0 µm² (B6 <= 105 fails by 1 %) |
| wire C, total (Magic, nominal) | 28.31 fF | 32.63 fF |
| the eleven clock-path nets <= 50 % of v1 | - | 1 of 11 (xff.m 0.23x; xlsc.b 2.0x, clkb 2.7x) |
| clk/clkb onto x, y, m <= 0.1 fF | 4 of 6 | 2 of 6 |
| clk_l -> q, typical, VDDL 0.9 V (smoke test) | +19 % | +48 % |

  Per net: `docs/reports/netcap_v2_slave_low.md`. What limited it:
  1. The well rules: a VDDL well 1.8 µm from the edge and 1.8 µm from every VDD well leaves a 2.11 µm
     strip at the left and a 2.42 µm gap with no pmos in either row: 4.53 of the 14.02 µm.
  2. Routing room: two rows of 3.78 µm leave two channel rows each (the bands take the rest), 56 µm of
     Metal1 track where the one-row block had 81 µm for the same nets. Routed together, the clock nets
     cost 1.4 to 2.2 times their lone route (xlsc.b 1519 against 683 aF-equivalent, clkb 968 against
     692): congestion, not distance, sets their wire.
  3. Narrow devices (xdi.MMN 0.19 µm, xgen.xt.MMN 0.26, xlsc.MMLA 0.23, xlsc.MMUB 0.19) are the kit's
     PCells with dog-bone contacts and share no diffusion: four breaks of about 0.5 µm. Widening them to
     0.30 µm (issue 13's re-sizing) would bring the two-row block to about 101 µm².
  With three channel rows per row (bands 0.60 / 0.975 µm, `-rd template=600,975,3`) the congestion
  eases but the wire does not halve: 15.69 x 7.56 µm (118.6 µm²), 32.07 fF in all, xlsc.b 2.59 fF
  (v1 2.07), cs 2.69 (2.29), clk 2.54 (1.75), clkb 3.16 (1.21), xff.y 2.70 (1.26): clk and clkb now run
  from the generator in the top row down to both gates in the bottom row, and y up to the output
  inverter, across the two pmos bands and the shared rail. Halving the clock path's wire needs the
  clock chain (generator, both gates, both inverters) in one row, which the well rules (1) leave no room
  for at the present sizes.
  Other floorplans tried (rows' split of the generator and flip-flop, the shifter core's order): 104.4 to
  124.8 µm² by placement alone (`lolatch_floorplan.block2`); every split of the seven generator and
  flip-flop columns between the rows was searched (3600 placements): the least is 13.96 µm wide.

## Planted faults (`make faults`, issue 5)

Each fault is planted in a scratch copy under `build/faults/` (a copy of xschem/, of a bench template,
or of the generated GDS; never the sources), and the project's own check runs twice in the same call: on
the clean design, where it must pass, and on the planted one, where it must fail. A fault counts as
caught only when both hold.

| # | fault | planted by | check |
|---|---|---|---|
| 1 | data shifter's pull-downs (wna: the pass device of a, wnb: the pull-down of b; block v2) cut to 0.15 µm | instance parameters in a copy of `lolatch.sch` | B5: 30-sample seeded Monte Carlo at VDDL 0.7 V, slow (in issue 21, while block v1 failed B5 under the brief's B3 limit, B2's setup) |
| 2 | DFFB's slave clocked pmos cut to 0.15 µm | bench override of the device size | FF4: divide-by-two f_max at typical |
| 3 | clk net opened in the layout | a 0.4 µm gap across a routed wire of clk, chosen so that the net's metal falls apart | LVS of the block |
| 4 | Metal1 of one net moved to 0.10 µm from another's | a Metal1 extension (rule M1.b is 0.18 µm) | DRC of the block |
| 5 | one transistor's W cut by 0.1 µm in the GDS | the active area trimmed along the gate | LVS (size) |
| 6 | two nets shorted | a Metal1 patch between two labelled nets | LVS |
| 7 | pin labels d_l and clk_l swapped | the label strings exchanged | LVS (port names) |
| 8 | a `.meas` that cannot trigger | its target edge count raised past the simulated edges in a template copy | LS2 row at slow, VDDL 0.7 V (the typical VDDL 1.2 V figure fails the brief's 60 ps clean) |

The nets of the Metal1 shapes (faults 4 and 6) and of the clk wire (fault 3) are found from the layout's
labels by following metal and vias, so the harness picks a real pair of nets and a real cut, not a shape
it knows in advance; the planting script is `src/lolatch/data/plant_gds.py` (KLayout Python).
