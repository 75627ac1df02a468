# lolatch block: shifters, local clock generator, DFFA

Status (2026-12-16): on the **schematic** every row of the spec table passes at all five corners
(`docs/reports/check_all_long.md`, `make check`). The layout is DRC-clean on the kit's full deck and
LVS-clean; **after extraction several rows fail** (B7, see the end of this page), so the block is not
signed off yet.

## Circuit (xschem/)

```
d_l  --[lolatch_ls, data sizes]-- db --[xdi inverter]-- dff --+
                                                              |  lolatch_dffa --> q
clk_l --[lolatch_ls, clock sizes]-- cs --[lolatch_clkgen]-- clk, clkb
```

- **`lolatch_ls`** (VDDL -> VDD, out = not in_l): a cross-coupled pair (MXA/MXB) whose pull-ups are
  current-limited by a series pmos gated by the same side's low-domain input (MLA by in_l, MLB by the
  complement). While a side pulls down (nmos at V_gs = VDDL) its limiter sees only V_sg = VDD − VDDL, so
  the pull-down wins at VDDL = 0.7 V on every corner; when that side must rise the limiter is fully on.
  No input state has a path from VDD to ground. Two additions of this issue:
  - **MUB**, an nmos from VDD to node b gated by in_l: at high VDDL it lifts b at once (it is a source
    follower, so it does nothing at 0.7 V and never fights the pull-down). It cut the b rise at VDDL
    1.2 V from 120 to about 60 ps and, with it, B2's hold at VDDL 1.2 V (80 -> 10 ps, slow), which was
    failing because the data's falling edge got faster with VDDL than the clock's capture edge did.
  - **Two VDDL inverters on the b side**: `xil` drives the pull-down MNB (its rise must be fast: the
    clock's falling edge), `xil2` drives the limiter MLB (its fall must be fast: the capture edge waits
    for MLB to turn on). One inverter doing both carried both loads and was sized for a compromise; split,
    the clock path at VDDL 0.7 V, slow went from 423 to 381 ps (LS3, limit 400 ps).
- **`lolatch_clkgen`**: clk = inverter(cs), clkb = cs through an always-on transmission gate sized to match
  the inverter's delay (LS5: skew ≤ 11 ps at every corner).
- **DFFA** (Chao & Johnston Fig. 1a): the master's gate is balanced (p = n = 0.42 µm) and the slave's pmos
  is 0.55 µm: an unbalanced gate bootstraps its storage node about 0.13 V above VDD at the clock edge, and
  the over-driven node then leaked 0.3-0.5 nA more in two of the eight states (LS6).
- Data path: the shifter (inverting) and one inverter (`xdi`), so d at the flip-flop is d_l and the data
  path has a stage matching the generator's.

**How the sizes were chosen.** Every device of the two shifters, the data inverter and the generator was
re-sized together (about 35 widths, pmos lengths 0.13 or 0.18 µm) by a coordinate search against the LS
and B rows with margins: the figures came from one transient per corner and VDDL (delays, skews, duty
cycle, the data and clock arrival times at the flip-flop, turned into setup and hold with offsets
calibrated once against the real searches) and from the static current in the eight states. The final
sizes were then checked by the real benches (below). The design moves that mattered more than any size:
MUB, the split VDDL inverter, the balanced flip-flop gates, long (0.18 µm) limiter and cross pmos (a
third of the off-current of 0.13 µm; longer nmos leak more in this kit). Sizes live on the block's
instances in `xschem/lolatch.sch` (the flip-flop's in its symbol); the symbol defaults of `lolatch_ls`
are not used by the block.

Two topologies tried and dropped (measured, not assumed): taking the generator's input straight from
node b (no output inverter, one stage less, LS3 357 ps) put 18-21 ps of clk/clkb skew at sf and fs,
because an inverter and a transmission gate driven by a slow ramp switch at different points of it
(the inverter at its n/p-dependent threshold); and feeding the flip-flop's clkb from the shifter's output
inverter with clk through a gate from b gave 22-31 ps of skew.

## Benches (cace/templates/) and how they run

| template | conditions | results (columns of the .data file) |
|---|---|---|
| `lolatch_tb_timing` | corner, temperature, vdd, vddl, freq | data shifter delay, clock path, duty-cycle distortion, clk/clkb skew, clk_l->q, energy per cycle (fJ), bit errors, skew at each edge |
| `lolatch_tb_static` | + d_state, clk_state, q_state | I(VDD) + I(VDDL) averaged over 18-20 ns, after q_state was clocked in (clk_l pulse at 1-2 ns), clk_l set to clk_state at 3 ns and d_l to d_state at 3.5 ns |
| `lolatch_tb_prbs` | + nbits | PRBS7 at the pins: bit errors (q against the data one cycle earlier, and q at a logic level), clk_l->q |
| `lolatch_tb_capture` | + d0, d1, t1, d2, t2 | q after the edge under test, clk_l->q, q before it |
| `lolatch_tb_lib` | + slews, load, states | the Liberty characterisation (issue 6) |

The static bench used to hold clk_l low from t = 0, so a flip-flop never clocked kept the dynamic nodes
the DC operating point gave them (one at 0.37 V, the inverter after it conducting): that measured the
start-up state, not a state of the register. It now clocks a state in first and covers all eight states
(d_l, clk_l, q), including d ≠ q, which the old bench could not reach.

Every `.meas` result starts at a sentinel on the failing side of its limit, so a measurement that fails
fails its row. The same templates run through CACE (`make cace`, `docs/cace/`) and through the plain
ngspice fallback (`lolatch.template`); CACE and the fallback agree to the printed digit (e.g. LS3
381.306 ps in both). Searches (block f_max, setup/hold at the pins, the shmoo, Monte Carlo) run in the
Python driver around the same templates.

## Results on the schematic (long form, five corners)

`make check CORNERS=all FORM=long`: 701 s on 8 jobs (flip-flop and block benches).

| row | figure | typical | slow | fast | sf | fs | limit |
|---|---|---|---|---|---|---|---|
| LS1 | function, VDDL 0.7/0.9/1.2 V at −40/27/125 °C | pass | pass | pass | pass | pass | pass |
| LS2 | data shifter delay | 103.6 ps (1.2 V) | 302.7 ps (0.7 V) | | | | 120 / 350 ps |
| LS3 | clk_l -> clk, VDDL 0.7 V | | 381.3 ps | | | | 400 ps |
| LS4 | duty-cycle distortion, 500 MHz, VDDL 0.7 V | 2.33 % | 0.16 % | 3.31 % | 1.53 % | 3.36 % | 5 % |
| LS5 | clk/clkb skew | 6.9 ps | 8.9 ps | 6.4 ps | 5.6 ps | 11.0 ps | 15 ps |
| LS5 | margin inside FF7's window | 9.3x | 12.2x | 6.9x | 11.4x | 5.8x | 2x |
| LS6 | static current, worst of 16 states | 0.485 nA | | 115.6 nA (125 °C) | | | 0.5 / 100 nA (fails: on the list) |
| B1 | PRBS f_max | 3.56 GHz (1.2 V) | 1.97 GHz (0.7 V) | | | | 3.0 / 1.0 GHz |
| B2 | setup at the pins, VDDL 0.7 V | | 141.4 ps | | | | 150 ps |
| B2 | hold at the pins, worst of VDDL 0.7 / 1.2 V | 3.2 ps | 10.3 ps | −0.2 ps | 10.1 ps | −4.3 ps | 20 ps |
| B3 | clk_l -> q | 216.4 ps (1.2 V) | 478.8 ps (0.7 V) | | | | 240 / 705 ps |
| B4 | energy per cycle, 1 GHz, data toggling, VDDL 0.9 V | 61.6 fJ | | | | | 105 fJ |
| B5 | Monte Carlo, 30 seeded samples (check) | | 0 failures, 14.1 σ | | | | 0, ≥ 4 σ |

The flip-flop rows (FF1-FF9) of DFFA with its new gates: t_s + t_d 129.9 ps typical, 209.2 ps slow;
f_max 4.75 / 2.95 / 7.30 GHz; 1.88x the kit's dfrbp_1; hold −3 to −6 ps; every skew window ≥ 36 ps.

**Shmoo** (`make shmoo`, `docs/plots/shmoo.png`, PRBS7 24 bits): VDDL 0.7-1.2 V passes up to 3 GHz at
typical and fast and up to 1.5 GHz at slow (2 GHz at VDDL 0.8 V and above). Below the specified range,
VDDL 0.6 V fails at every clock at fast and above 1 GHz at typical and slow.

![shmoo](plots/shmoo.png)

**Monte Carlo, long run** (`make mc-long`, mos_ss_mismatch, 125 °C, VDD 1.08 V, VDDL 0.7 V, PRBS 24 bits at
1 GHz, seeds 1000-3999, block netlist 83beff327580a376, 2026-12-16): 3000 samples, 0 failures (bit errors,
or clk_l -> q over its limit); yield 100 %, 95 % lower bound 99.90 %; clk_l -> q mean 474.2 ps, sigma
12.9 ps, max 531.8 ps: 17.9 sigma to B3's 705 ps. About 70 min on 4 jobs (resumed once; the run folder
`build/mc/slow-seed1000/` is keyed by the netlist it was simulated on). Histogram: `docs/plots/mc_hist.png`.

## After layout (rows B6, B7)

The layout (`layout/README.md`, `docs/signoff.md`) puts the block in 103.3 µm² (limit 105) and DFFA in
17.5 µm² (limit 20), DRC 0 and LVS match. Extracted with Magic (R and C, 28.2 fF of which about 1.5 fF
per internal net), the block degrades more than B7 allows. Long form, five corners (`make signoff`,
`docs/reports/signoff_long.md`):

| post-layout | typical | slow | fast | sf | fs | limit |
|---|---|---|---|---|---|---|
| DFFA t_s + t_d degradation | +2.5 % | +4.5 % | +0.8 % | +2.5 % | +2.4 % | 20 % |
| clk_l -> q degradation (worse of VDDL 0.7 / 1.2 V) | +25.0 % | +27.1 % | +22.0 % | +25.0 % | +24.6 % | 20 % |
| rows failing on the extracted netlist | LS5 (22.6 ps), LS6 (0.529 nA), B1 (2.85 GHz) | FF9 (+1.0 ps), LS2 (378 ps), LS3 (473 ps), LS5 (39.5 ps), B2 setup (206 ps) | none | none | FF9 (+0.05 ps), LS5 (27.7 ps) | |

DFFA's own cell is routed with four channel rows (17.5 µm²): with three (15.8 µm²) its extracted t_s + t_d
was 227 ps at slow and its f_max 1.798x the kit's (FF1, FF5 failing); with four both pass and its hold
becomes +1.0 ps at slow (`layout/lolatch_floorplan.py` gives the numbers of each choice).

What dominates (helper measurements, typical, VDDL 0.9 V, one net's capacitance removed at a time): the
clock shifter's node b (about 17 points of the clk_l -> q degradation), clkb (6-14), the flip-flop's
slave node y (7-10), clk (6-8), cs (6), q (5). The schematic sizes were chosen for leakage (LS6 leaves
3 % margin), so the devices are small against their wiring; the post-layout skew comes from clk and clkb
carrying different wiring (2.4 and 2.9 fF) behind an inverter and a gate that were matched on equal
loads. Closing B7 needs the sizing redone with the extracted wiring back-annotated, at the cost of the
leakage margin, and the clock generator matched on its routed loads; that is the next step of issue 4.
