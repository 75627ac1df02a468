# lolatch block: shifters, local clock generator, DFFA

Status: issue 3 (shifter, generator, block, CACE, Monte Carlo) is **in progress**. Every LS and B row has
its bench; all of them pass at all five corners except **LS6** (static current) and **B2 hold at
VDDL = 1.2 V**, explained below. `make check` runs these benches and fails on those rows; the CI gate
(`make test`) runs the flip-flop benches only until the block rows pass.

## Circuit (xschem/)

```
d_l  --[lolatch_ls, data sizes]-- db --[inverter 0.84/0.5]-- dff --+
                                                                   |  lolatch_dffa --> q
clk_l --[lolatch_ls, clock sizes]-- cs --[lolatch_clkgen]-- clk, clkb
```

- **`lolatch_ls`**: a cross-coupled pair whose two pull-ups are **current-limited by a series pmos gated by
  the same side's low-domain input** (MLA/MLB). While a side pulls down (nmos at V_gs = VDDL) its limiter
  sees only V_sg = VDD − VDDL, so the pull-down wins at VDDL = 0.7 V on every corner; when that side must
  rise, the limiter is fully on. No input state has a path from VDD to ground. The VDDL inverter makes the
  complement for side B; node b is read by a VDD inverter (out = not in_l).
  Data sizes (symbol template): VDDL inverter 2/1 µm, pull-downs 1.5 µm, limiters 1.2 µm, cross pmos 1.5 µm,
  output inverter 0.84/0.5 µm. Clock sizes (instance `xlsc`): VDDL inverter 4/1 µm with a 0.18 µm pmos
  (balances the two clock edges: duty cycle), limiters 1 µm, cross pmos 1.2 µm.
- **`lolatch_clkgen`**: clk = inverter(cs) (1.12/0.74 µm), clkb = cs through an always-on transmission gate
  (0.42/0.24 µm) sized to match the inverter's delay.
- Data path: the shifter (inverting) and one inverter, so d at the flip-flop is d_l and the data path has a
  stage matching the generator's.

How the sizes were chosen: sweeps of the block benches over shifter sizes (typical at VDDL 1.2 V; slow at
0.7 V; duty cycle at the five corners; leakage at typical and fast 125 °C; energy at 1 GHz). Larger
devices speed the shifter and cost leakage and energy: the data shifter sits where LS2 at VDDL 1.2 V
(121 ps against 125) and fast-corner leakage meet; the clock shifter where LS3 and the duty cycle meet.

## Benches (cace/templates/) and how they run

| template | conditions | results (columns of the .data file) |
|---|---|---|
| `lolatch_tb_timing` | corner, temperature, vdd, vddl, freq | data shifter delay, clock path, duty-cycle distortion, clk/clkb skew, clk_l->q, energy per cycle (fJ), bit errors, skew at each edge |
| `lolatch_tb_static` | + d_state, clk_state | I(VDD) + I(VDDL) after 20 ns in the state |
| `lolatch_tb_prbs` | + nbits | PRBS7 at the pins (data changing at the falling clk_l edge): bit errors (q against the data one cycle earlier, and q at a logic level), clk_l->q |
| `lolatch_tb_capture` | + d0, d1, t1, d2, t2 | q after the edge under test, clk_l->q, q before it |

Every `.meas` result starts at a sentinel on the failing side of its limit (1 s for delays, 999 errors,
a negative charge for energy, a mid-level q for the bit checks), so a measurement that fails fails its
row. The same templates run two ways:

- **CACE** (`make cace`): `lolatch.cace_sheet` generates the datasheet `build/cace/lolatch.yaml` from the
  spec table (every limit) and `lolatch.block.DIRECT` (every run), one CACE parameter per spec limit and
  corner, plus the Monte Carlo parameter (`collate: iterations`, seed = iteration). A full run writes
  CACE's markdown datasheet to `docs/cace/`. Two CACE traps are guarded: a unit CACE does not know (it has
  no joule; '%' is a prefix) would be compared unscaled, so those benches write fJ and per cent and the
  sheet gives no unit (a test checks every unit the sheet uses is one CACE scales); the run count of every
  parameter is checked against its conditions.
- **Plain ngspice** (`lolatch.template`, always available): the same substitution of `CACE{..}` and
  `CACE[..]`, the DUT as a primitive symbol, xschem netlisting, ngspice. The searches that CACE cannot do
  run here: block f_max (PRBS, scan then bisection to 0.5 %), setup and hold at the pins (10 % push-out,
  0.1 ps), the shmoo. A test runs one row both ways and requires the same figure.

## Results (long form, all five corners, 2026-12-16)

`make check CORNERS=all FORM=long` (8 min 39 s on 8 cores, flip-flop and block benches; full table in
`docs/reports/check_all_long.md`), and the same direct rows through CACE (`make cace`, 67 s on 8 jobs,
`docs/cace/summary.md`): CACE and the fallback agree to the printed digit on every row.

| row | figure | typical | slow | fast | sf | fs | limit |
|---|---|---|---|---|---|---|---|
| LS1 | function, VDDL 0.7/0.9/1.2 V at −40/27/125 °C | pass | pass | pass | pass | pass | pass |
| LS2 | data shifter delay | 121.5 ps (1.2 V) | 308.3 ps (0.7 V) | | | | 125 / 350 ps |
| LS3 | clk_l -> clk, VDDL 0.7 V | | 372.8 ps | | | | 400 ps |
| LS4 | duty-cycle distortion at 500 MHz, VDDL 0.7 V | 1.81 % | 1.44 % | 3.39 % | 1.65 % | 2.34 % | 5 % |
| LS5 | clk/clkb skew | 7.0 ps | 10.8 ps | 7.3 ps | 7.9 ps | 11.0 ps | 15 ps |
| LS5 | margin inside FF7's window | 8.9x | 9.0x | 5.5x | 7.9x | 5.7x | 2x |
| LS6 | static current, worst state and VDDL | **0.82 nA** | | **176 nA** (125 °C) | | | 0.5 / 150 nA |
| B1 | PRBS f_max | 3.17 GHz (1.2 V) | 2.01 GHz (0.7 V) | | | | 3.0 / 1.0 GHz |
| B2 | setup at the pins, VDDL 0.7 V | | 118.2 ps | | | | 150 ps |
| B2 | hold at the pins, worst of VDDL 0.7 / 1.2 V | **39.3 ps** | **80.3 ps** | 18.7 ps | **41.8 ps** | **37.1 ps** | 20 ps |
| B3 | clk_l -> q | 236.4 ps (1.2 V) | 474.9 ps (0.7 V) | | | | 290 / 705 ps |
| B4 | energy per cycle, 1 GHz, data toggling, VDDL 0.9 V | 81.5 fJ | | | | | 105 fJ |
| B5 | Monte Carlo, 30 seeded samples (check) | | 0 failures, 23 σ | | | | 0, ≥ 4 σ |

**Monte Carlo, long run** (`make mc-long`): 3000 samples at mos_ss_mismatch, 125 °C, VDD 1.08 V,
VDDL 0.7 V, PRBS7 (24 bits) at the B1 clock (1 GHz), seeds 1000-3999: **0 failures**, yield 100 %
(95 % lower bound 99.90 %), clk_l -> q 478.5 ps mean, 12.26 ps σ, 533.9 ps worst, **18.5 σ** to the B3
limit of 705 ps. 2110 s on 6 cores. The same seed gives the same sample (tested).

**Shmoo** (`make shmoo`, `docs/plots/shmoo.png`, PRBS7 24 bits): every point from VDDL 0.7 to 1.2 V passes
up to 3 GHz at typical and fast and up to 1.5 GHz at slow. Below the specified range, VDDL 0.6 V fails at
every clock at fast (the limiter, at V_sg = 0.72 V with fast pmos, beats the pull-down) and above 0.75 GHz
at typical. One oddity to chase: at slow, 2 GHz passes at VDDL 0.7-0.9 V and fails at 1.0-1.2 V, the same
VDDL dependence of the data edges that breaks B2's hold at 1.2 V.

![shmoo](plots/shmoo.png)

## Open problems (why issue 3 is not closed)

1. **LS6 at typical (0.5 nA) cannot be met by any block that meets the timing rows.** The hand analysis
   counted sub-threshold leakage of the off devices (about 10 µm at 26-46 pA/µm: 0.39 nA), but the kit's
   thin-oxide devices also leak through the gate: 30 pA/µm (n) and 16 pA/µm (p) when on, at 27 °C, as much
   as the sub-threshold current of an off device. The block then leaks about 25 pA per µm of device width
   whatever its state; the flip-flop, generator and data inverter alone take 0.27 nA, and even minimum-size
   shifters (which miss LS2 and LS3 by 15-20 %) give 0.51 nA. Longer pmos cut sub-threshold leakage (2.7x at
   L = 0.18 µm) but add gate area; longer nmos leak more in this kit (reverse short-channel effect). The
   limit is frozen; changing it needs the owner's decision. At fast 125 °C the design sits at 176 nA in its
   worst state (VDDL 1.2 V, d = 1, clk = 0) against 150 nA: reachable with smaller shifters at the cost of
   LS2/LS3 margin, not yet done.
2. **B2 hold at VDDL = 1.2 V (39 ps typical, 80 ps slow) against 20 ps.** The shifter's two edges are of
   different kinds: one goes through the VDDL inverter and a node fall, the other through the stacked
   pull-up's rise. The clock's rising edge is of the second kind and barely depends on VDDL; the data's
   falling edge is of the first and speeds up with VDDL. At 0.7 V the two are matched (setup 118 ps, hold
   11 ps at slow); at 1.2 V the data falls 40-80 ps too early. A fixed delay in the data path trades this
   hold for setup at 0.7 V one for one (measured: +40 ps of delay took the slow setup to 162 ps). The cure
   is a shifter whose output edges are both of one kind (for instance both from a node falling), which the
   simple set-reset read-out cannot give because the opposite node is still low when it should release.
