# lolatch

A dual-supply, level-shifting flip-flop IP block on the open **IHP SG13G2** 130 nm kit: data and clock
arrive from a low domain (VDDL = 0.7 … 1.2 V), are shifted up to VDD = 1.2 V, and are captured by one
of the two dynamic master-slave flip-flops of H. J. Chao and C. A. Johnston, "Behavior Analysis of CMOS
D Flip-Flops", IEEE JSSC 24(5), 1989: **DFFA** (transmission-gate master-slave) or **DFFB** (clocked
CMOS), rebuilt in `sg13_lv_nmos` / `sg13_lv_pmos`. The paper's analysis (setup, delay, the t_s + t_d
speed figure, the race condition, the clock-skew limits) runs as code on the paper's divide-by-two bench.

Status (2026-12-17): milestone 1 (flip-flops, the paper's analysis, the spec table from hand analysis)
is done. Since issue 21 **every limit is the brief's figure**. The block is **block v2** (issue 22,
`docs/block.md`): single-supply level shifters with no VDDL-domain device, the clock generator driven
straight from the clock shifter's pull-down node, DFFA; four stages from clk_l to q, one VDD well. Since
issue 23 it is a cell for a digital row: one row of the kit's 3.78 µm pitch, 33 sites of 0.48 µm
(15.84 µm, 59.9 µm²), origin at its placement boundary, vdd/vss as Metal3 straps and vddl as a Metal4
strap that a power grid reaches, its signal pins on the platform's routing tracks (`lolatch.views.rowfit`
finds no problem); every corner is judged extracted on its own RC corner (`rc_corners` in the spec).
Fifteen candidates (v1 among them) were laid out and judged on their extracted netlists
(`docs/attempts.md`); the block is C11's circuit. Since issue 24 the list `spec/known_failures.yaml` holds the scan-mux variant's figures (phase 2, not
built), figures **shown out of reach**, each with a bound derived in `docs/bounds.md` (or
`docs/hand_analysis.md` section 6 for FF8) and at least three recorded attempts (FF1 at typical, FF8, LS5
with B2's setup on the schematic, LS6, B4, B7's `rows_hold`), and six figures not yet met and not shown out
of reach: FF1 at slow and FF5 (extracted), which a larger DFFA output inverter met in attempt A1 and which
candidate C15 (that inverter alone, fitting the row) is to settle, and B7's clk_l -> q degradation at four
corners.
`docs/margins.md` gives every row's worst figure over the corners on the schematic and extracted, with its
margin; `docs/reports/signoff_record.md` the sign-off run it comes from. The hand-over views (symbol, LEF,
behavioural Verilog, Liberty) are generated (`make views`) and tested, including a drop-in placement by
OpenROAD. No release is cut while the list holds an entry that is not shown out of reach.

## On a fresh machine

The machine provides the tools and the kit: ngspice 45 (with OSDI), xschem, KLayout, Magic, Netgen,
Icarus Verilog, Yosys, OpenROAD and `$PDK_ROOT/ihp-sg13g2` (`export PDK_ROOT=/opt/pdk`; the project sets
`PDK=ihp-sg13g2` itself; a `PDK` naming another kit is refused with one line). Python packages go into
`.venv`, which both commands create. If a tool or the kit is missing they say which and stop (exit 2);
`make tools` lists them. `.ci/run` first installs the Debian package of every missing tool it uses
(`apt-get update` once, then only what is missing: ngspice, xschem, netgen-lvs, klayout, iverilog,
yosys, …) and fails with a line naming what Debian does not ship (Magic, OpenROAD, the kit); it needs
nothing under `$HOME`.

Sign-off of the block (layout, DRC, LVS, PEX, then every bench in its long form at all five corners on
the schematic and again on the extracted netlist, each corner on its RC corner; one table in
`build/reports/check.md`, stage times at the end; then `lolatch record` writes `docs/margins.md` and the
sign-off record `docs/reports/signoff_record.md` from the run's lines, kept in
`docs/reports/signoff_lines.json`):

    make signoff

The tests (what CI runs through `.ci/run`: the unit tests and the short simulation benches, the layout
with DRC, LVS and PEX, the spec check in its short form at typical, slow and fast on the schematic and
again on the extracted block, each corner on its RC corner, with the 30-sample Monte Carlo at slow on both
views, then the eight planted faults; sf and fs are named once as judged by `make signoff`; stage times at
the end):

    make test

`make` alone lists every target. `make check CORNERS=typical,slow FORM=short JOBS=2` runs a subset;
`make physical` the layout flow alone; `make faults` the planted faults; `make views` the hand-over
views (long characterisation, about 40 min on 4 jobs); `make cace` the block's CACE datasheet
(generated from the spec table); `make mc-long` the 3000-sample Monte Carlo on the extracted block at slow on its RC corner
(`MC_VIEW=schematic` for the schematic; resumable, in `build/mc/`, histogram in `docs/plots/`);
`make record` writes `docs/margins.md` and the sign-off record again from the kept lines (after the list
changed); `make bounds` derives the bounds of `docs/bounds.md` (`PART=scale|leakage|generator|dffa`);
`make shmoo` the VDDL x clock shmoo plot.
`make datasheet` the block's datasheet page `docs/lolatch_datasheet.md` and its plots in `docs/plots/`.
`make netcap` the per-net capacitance table of the layout (`docs/reports/netcap.md`).
`make attempt NOTE="..." STAGES=4` judges the block candidate in the work tree (layout, full DRC, LVS with
both engines, Magic extraction, then the deciding figures on the schematic and extracted: about 3 min on
8 jobs); its record goes to `docs/attempts/` once the candidate is committed, and `make attempts` writes
the table `docs/attempts.md`.

CI gates on every figure of every row, on the schematic and on the extracted netlist, each on its own
line, except the figures in the **one list of figures not yet met**, `spec/known_failures.yaml`. Each
entry there names one figure at one corner on one view: row, corner, figure, view (schematic or
post-layout), measured, limit (the spec's, checked against the table) and the issue that fixes it. A
listed figure that fails prints XFAIL; one that passes prints XPASS and fails CI until it is taken off
the list; any other failing, missing or not-built figure fails CI. `.ci/run` prints the whole list as its last
lines (`lolatch known-failures`: every field, with "not yet met: N figures" and each entry's verdict in
that run). `make check` and `make signoff` never read the list.

**No release is cut while the list holds an entry that is not shown out of reach** (below): `make
release` (an archive of the GDS and the hand-over views in `build/release/`) refuses while it does,
naming those entries' rows, and unless the last `make signoff` on this clean commit passed.

A spec table that names a figure no bench produces, or whose frozen limits changed, is refused before
any simulation (exit 2, naming the row and the fix). **Every limit is the brief's figure**: each max / min
names the brief's figure (`brief:`) and a limit looser than it is refused when the table loads (exit 2,
naming the row). The nine limits that earlier milestones had eased (FF1, FF3, FF8, LS2, LS6, B3 twice, B4,
B6) were set back to the brief's in issue 21, each recorded once in `spec/lolatch_spec.lock` (`_restored`);
the rows' `decision` / `reason` texts stay as the record of the hand analysis. FF8 is the brief's own
form: DFFB shows no race for |skew| <= T/4 at f_max/6, judged per corner, printed in ps beside T/4.

The list also holds what is not built: the brief's phase 2, the scan-mux variant (rows SC1-SC7, benches
`scan` and `scan_layout`), is in the table, frozen, and each of its figures is an entry `measured: not
built`; a not-built figure that is not listed fails the gate, so an empty list means the whole brief is
built and met. A figure leaves the list only met, or **shown out of reach**: its entry then carries an
`out_of_reach` record (a committed doc section that derives the bound, three or more attempts, each a
commit that changed the circuit or the layout with the figure it measured, and the best figure), checked
against git; it stays printed as unmet with its best figure, and `make release` refuses while any entry
lacks such a record. `lolatch check ... --known-failures spec/known_failures.yaml --relist ISSUE`
re-measures the list from a run (met figures leave, new failures join under ISSUE).

## Layout of the repository

| path | what |
|---|---|
| `xschem/` | the cells: `lolatch_inv`, `lolatch_tg`, `lolatch_c2inv`, `lolatch_dffa`, `lolatch_dffb`, `lolatch_ls` (the single-supply shifter of block v2), `lolatch_clkgen` and the block `lolatch` (schematic + symbol). Device sizes live in one place: the block's instances for the shifters, the data inverter and the generator, the symbols' templates for the flip-flops; a bench overrides any device by instance parameter |
| `cace/templates/` | the block's testbenches as xschem templates with `CACE{}` placeholders, run by CACE or by the plain-ngspice fallback |
| `spec/lolatch_spec.yaml` | the specification table: the brief's limit on every figure, paper's figure, hand estimate, the hand analysis's decision and reason per row; `lolatch_spec.lock` freezes it (and records the rows restored to the brief's figures); `known_failures.yaml` the one list of figures not yet met (and not built) |
| `layout/` | the KLayout layout generator (placement, router, the KLayout script) and the committed text record of its output |
| `src/lolatch/signoff/` | layout build, the kit's DRC and LVS, Magic extraction (`make physical`) |
| `src/lolatch/views/`, `lib/`, `lef/`, `verilog/` | the hand-over views and their generated files (Liberty, LEF, behavioural Verilog) |
| `src/lolatch/` | Python: benches (`benches.py`), the paper's measurements (`measure.py`), searches, the ngspice runner, the check, the hand analysis, the post-layout check (`postlayout.py`), the planted faults (`faults.py`, `data/plant_gds.py`) |
| `docs/hand_analysis.md` | the hand analysis behind every limit (its tables are generated by `make hand`) |
| `docs/bounds.md`, `docs/margins.md` | the bounds of the rows shown out of reach (`make bounds`); every row's worst figure and margin over the corners and views (`make signoff`) |
| `docs/block.md`, `docs/attempts.md`, `docs/signoff.md` | the block's design (v2, and v1 as history) and its hand estimates; the candidates judged extracted (`lolatch attempt`); the sign-off flow, its results and the planted faults |
| `tests/` | unit tests on recorded and synthetic waveforms (`tests/cases/`), simulation tests (marker `sim`) |
| `build/` | everything generated: netlists, run folders, results, reports (ignored) |

`make refs` copies the reference paper (`../shared/reference/`) into `docs/reference/` by command.

## The benches

- **Divide-by-two (the paper's Fig. 7)**: flip-flop q -> odd inverter chain (3 stages by default) -> d,
  clk and clkb from independent ideal sources (10 ps edges) with a settable skew. Divide-by-two holds if q,
  sampled just before the first clock transition of each cycle after 4 settling cycles, is a logic level
  (< 20 % or > 80 % of VDD) and alternates; a race is q crossing mid-swing twice within one cycle.
- **f_max**: geometric scan from 1 to 20 GHz (ratio 1.5), a scan that fails and passes again is reported
  as non-monotonic, then bisection to 0.1 %.
- **t_d, t_s (eqs. 14-15)**: t_osc = half the period of a ring of the chain's inverters; at f_max,
  t_dr = clk edge -> d; t_d = t_dr - t_osc, t_s = T_min - t_dr.
- **Direct setup / hold**: stand-alone flip-flop, d from an inverter, q loaded by the chain; setup at 10 %
  clk->q push-out (bisection to 0.1 ps) and at minimum D->Q (golden section to 0.1 ps); hold at 10 %
  push-out; both data polarities, the worse one reported.
- **Skew limits**: at the zero-skew f_max and at 0.9 f_max, clkb delayed (t_skr, clk leading) and advanced
  (t_skl) until divide-by-two fails, to 0.1 ps.
- **Race**: at f_max/6, skew swept both ways to T/2; the first race and the first divide-by-two failure,
  each bisected to 1 ps.
- **Reference**: the kit's static `sg13g2_dfrbp_1` from the kit's netlist in the same divide-by-two
  bench (simulated only, never placed).

Corners: typical (mos_tt, 27 °C, 1.2 V), slow (mos_ss, 125 °C, 1.08 V), fast (mos_ff, −40 °C, 1.32 V),
sf and fs (mos_sf = slow n / fast p, mos_fs, 27 °C, 1.2 V).

## Packages

numpy, PyYAML and matplotlib at run time, pytest for the tests and CACE (PyPI `cace` 2.13) for the
datasheet, all from PyPI into `.venv`. Without CACE the check uses the plain-ngspice fallback. The
layout, DRC and LVS scripts run inside KLayout (its own Python); the kit's `run_drc.py` / `run_lvs.py`
run with the machine's Python that has the `klayout` module (`$PYTHON_EXE`).
