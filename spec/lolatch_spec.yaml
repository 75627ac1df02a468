# lolatch specification table: the one place of every limit.
#
# Every limit is the brief's figure. Each row keeps the brief's limit (its words in `brief`, its figure
# on every limit), the paper's figure (2 um CMOS, Chao & Johnston, JSSC 1989) where it has one, the
# hand-analysis estimate (docs/hand_analysis.md) and, in `decision` / `reason`, the record of the hand
# analysis: `revised` marks a row where milestone 1 argued for a looser limit. No such limit stands: in
# issue 21 each was set back to the brief's figure, recorded once per row in spec/lolatch_spec.lock
# (`_restored`). A limit looser than its `brief` is refused when the table loads (exit 2, naming the
# row); a tighter one loads. Every row is frozen: tests/test_spec.py fails if a frozen limit changes,
# and `lolatch check` refuses such a table before any run. A figure not yet met goes on the one list,
# spec/known_failures.yaml, never into a limit.
#
# limits: one entry per checked figure.
#   corner   typical | slow | fast | sf | fs | all (every corner the run characterised)
#   figure   <flip-flop>.<figure> in the results of the bench named by `bench`
#   max/min  the limit in the row's unit; `report: true` = printed, no limit (a missing figure fails)
#   equals   for a yes/no figure
#   brief    the brief's figure, on every max / min (the limit equals it or is tighter)
#   period   a figure T of the same corner: max, min and brief are then fractions of T (FF8: T/4)
#   brief_words  the brief's own words where its figure is not a plain number
# bench: ff | shifter | block | mc | layout | pex (built); scan | scan_layout (phase 2, the scan-mux
# variant: not built, each of its figures on the list as `measured: not built`)
#
# rc_corners: the one place that pairs each device corner with the RC corner of the extracted wiring it
# is judged on post-layout (`lolatch check --post-layout`, `lolatch attempt`, `make pex`; loaded by
# lolatch.spec.rc_pairs). `pairs` maps every corner above to one of Magic's extraction styles for the
# kit: ngspice() nominal, ngspice(hrhc) | (lrhc) | (hrlc) | (lrlc) high/low R x high/low C. `reason`
# says why. Not a limit: the lock (spec/lolatch_spec.lock) hashes the rows only.

rc_corners:
  pairs: {typical: "ngspice()", slow: "ngspice(hrhc)", fast: "ngspice(lrlc)", sf: "ngspice()", fs: "ngspice()"}
  reason: >-
    Each device corner is judged on the wiring that makes it worst for what it checks. Slow (ss, 125 C,
    1.08 V) is judged on the slowest wiring, high R and high C: the delay, setup and f_max rows hold there
    with the heaviest interconnect. Fast (ff, -40 C, 1.32 V) is judged on the lightest wiring, low R and
    low C, where edges are sharpest and races and hold are worst. Typical and the cross corners sf / fs are
    at nominal temperature and supply on nominal wiring, so that sf and fs isolate the n/p skew.

rows:
- id: FF1
  parameter: DFFA speed figure t_s + t_d (paper's method, Fig. 7 bench, 3-stage chain)
  conditions: typical / slow
  bench: ff
  unit: ps
  paper: 1.61 ns
  brief: "<= 120 ps / <= 220 ps"
  hand_estimate: "121 ps / 194 ps (RC model at the chosen sizes); 133 / 213 ps with 10 % for layout"
  decision: revised
  reason: >-
    Typical only. The speed figure is t_dx + t_xq (eq. 5): two TG + inverter stages, which the RC model
    with K calibrated on the chain puts at 121 ps at the best sizes of a sweep (flat within 4 ps over TG
    and inverter sizes, because larger devices load the chain as much as they speed the path). The
    brief's 120 ps has no room for the layout's wiring, and B7 requires the row to hold on the extracted
    netlist: 121 ps x 1.1 = 133 ps misses 120 by 11 %, more than the model's 10 % uncertainty. Limit set
    to the estimate + 10 % layout + 10 % design margin, rounded up: 150 ps. The slow limit is kept.
    Issue 21: the typical limit is the brief's 120 ps again (milestone 1 had eased it to 150 ps, above).
  frozen: true
  limits:
  - {corner: typical, figure: dffa.ts_plus_td_s, max: 120, brief: 120}
  - {corner: slow, figure: dffa.ts_plus_td_s, max: 220, brief: 220}
- id: FF2
  parameter: DFFB speed figure t_s + t_d (paper's method)
  conditions: typical / slow
  bench: ff
  unit: ps
  paper: 1.71 ns
  brief: "<= 130 ps / <= 240 ps"
  hand_estimate: "107 ps / 167 ps; 118 / 184 ps with 10 % for layout"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: typical, figure: dffb.ts_plus_td_s, max: 130, brief: 130}
  - {corner: slow, figure: dffb.ts_plus_td_s, max: 240, brief: 240}
- id: FF3
  parameter: t_d and t_s each (paper's method), with the direct-search setup as cross-check
  conditions: typical
  bench: ff
  unit: ps
  paper: "A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns"
  brief: "t_d <= 70 ps (both); t_s reported"
  hand_estimate: "A t_d = t_xq = 91 ps, t_s = t_dx = 30 ps; B t_d = 49 ps, t_s = 57 ps"
  decision: revised
  reason: >-
    DFFA only. Eq. 4 puts all of x -> m -> y -> q (inverter, TG, inverter) in DFFA's t_d: 91 ps in the RC
    model, 100 ps with layout, 43 % over the brief's 70 ps and far outside the model's 10 %. The split
    between t_s and t_d is fixed by the topology, not by sizing (the sweep for FF1 moved t_d by < 6 ps).
    DFFA's t_d limit is the estimate + 20 %, rounded: 110 ps. DFFB's t_d (one C2MOS stage, 49 ps) keeps 70 ps.
    Issue 21: DFFA's t_d limit is the brief's 70 ps again (milestone 1 had eased it to 110 ps, above).
  frozen: true
  limits:
  - {corner: typical, figure: dffa.t_d_s, max: 70, brief: 70}
  - {corner: typical, figure: dffb.t_d_s, max: 70, brief: 70}
  - {corner: typical, figure: dffa.t_s_s, report: true}
  - {corner: typical, figure: dffb.t_s_s, report: true}
  - {corner: typical, figure: dffa.t_setup_10pct_s, report: true}
  - {corner: typical, figure: dffb.t_setup_10pct_s, report: true}
  - {corner: typical, figure: dffa.t_setup_min_dq_s, report: true}
  - {corner: typical, figure: dffb.t_setup_min_dq_s, report: true}
- id: FF4
  parameter: divide-by-two f_max (both flip-flops), 3-stage chain
  conditions: typical / slow / fast
  bench: ff
  unit: GHz
  paper: "-"
  brief: ">= 4.0 / 2.5 / 5.0 GHz"
  hand_estimate: "A 4.96 / 3.10 / 7.48 GHz, B 5.34 / 3.39 / 7.94 GHz (1/(t_s + t_d + t_osc)); -10 % for layout"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: typical, figure: dffa.f_max_hz, min: 4.0, brief: 4.0}
  - {corner: slow, figure: dffa.f_max_hz, min: 2.5, brief: 2.5}
  - {corner: fast, figure: dffa.f_max_hz, min: 5.0, brief: 5.0}
  - {corner: typical, figure: dffb.f_max_hz, min: 4.0, brief: 4.0}
  - {corner: slow, figure: dffb.f_max_hz, min: 2.5, brief: 2.5}
  - {corner: fast, figure: dffb.f_max_hz, min: 5.0, brief: 5.0}
  - {corner: typical, figure: dfrbp_1.f_max_hz, report: true}
  - {corner: slow, figure: dfrbp_1.f_max_hz, report: true}
  - {corner: fast, figure: dfrbp_1.f_max_hz, report: true}
- id: FF5
  parameter: f_max over the kit's sg13g2_dfrbp_1 f_max, same bench
  conditions: typical
  bench: ff
  unit: x
  paper: "-"
  brief: ">= 1.8"
  hand_estimate: "A 1.89, B 2.03 (dfrbp_1 from the kit's Liberty: clk->Q 185 ps + setup 115 ps); A 1.72 with layout"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: typical, figure: dffa.f_max_ratio_to_dfrbp, min: 1.8, brief: 1.8}
  - {corner: typical, figure: dffb.f_max_ratio_to_dfrbp, min: 1.8, brief: 1.8}
- id: FF6
  parameter: skew limits t_skr (clk leading), t_skl (clk lagging) at the zero-skew f_max
  conditions: all corners
  bench: ff
  unit: ps
  paper: "B 0.4 / 0.3 ns (A unreadable in the OCR)"
  brief: "reported, each >= 0 ps"
  hand_estimate: "about 0 ps: at f_max the slack is the 0.1 % search resolution; skew that speeds neither path fails at once"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: all, figure: dffa.t_skr_fmax_s, min: 0, brief: 0}
  - {corner: all, figure: dffa.t_skl_fmax_s, min: 0, brief: 0}
  - {corner: all, figure: dffb.t_skr_fmax_s, min: 0, brief: 0}
  - {corner: all, figure: dffb.t_skl_fmax_s, min: 0, brief: 0}
- id: FF7
  parameter: skew window at 0.9 f_max (each direction)
  conditions: all corners
  bench: ff
  unit: ps
  paper: "-"
  brief: ">= +-10 ps"
  hand_estimate: "+-22 ps typical, +-36 slow, +-15 fast (slack T_min/9, 1:1 sensitivity)"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: all, figure: dffa.t_skr_09_s, min: 10, brief: 10}
  - {corner: all, figure: dffa.t_skl_09_s, min: 10, brief: 10}
  - {corner: all, figure: dffb.t_skr_09_s, min: 10, brief: 10}
  - {corner: all, figure: dffb.t_skl_09_s, min: 10, brief: 10}
- id: FF8
  parameter: race at f_max/6 (d reaches q within one phase), clkb skewed both ways up to T/2
  conditions: typical (DFFA) / all corners (DFFB)
  bench: ff
  unit: ps
  paper: "A fails at 2.6 ns skew @ 100 MHz; B none"
  brief: "DFFA reported; DFFB none for abs(skew) <= T/4"
  hand_estimate: "race skew = t_d + t_osc (the loop delay): A 171 ps, B 130 ps typical; B 87 ps fast, 205 ps slow; T/4 at f_max/6 = 1.5 T_min = 300 ps"
  decision: revised
  reason: >-
    DFFB only. The paper shows that in a both-high overlap each C2MOS latch can only pull down, so d cannot
    pass through both during the overlap. It does not follow the overlap's end: a d that changes during
    the overlap is taken by the still-enabled master, and when clkb falls the slave (now fully on) passes
    it to q in the same phase. In the divide-by-two loop d changes t_d + t_osc after the edge (130 ps
    typical, 87 ps fast), far less than T/4 at f_max/6 (about 300 ps), so DFFB must race inside +-T/4,
    like DFFA. The row keeps the race figure for both and bounds DFFB's from below at every corner:
    race skew >= 70 ps (the fast estimate 87 ps less 20 %), which is still more than four times the
    local generator's skew limit (LS5, 15 ps).
    Issue 11 (after the freeze): 70 ps is 2.9-7.1x below the brief's T/4 (205-500 ps at f_max/6 over the
    corners); the DFFB limit is capped at the factor-2 bound of the revision rule: no race for |skew| <= T/8, T = 6 / f_max of DFFB at the same corner
    (the period of the race sweep), judged at every corner.
    Issue 21: the DFFB limit is the brief's again: no race for |skew| <= T/4 at f_max/6, T = 6 / f_max of DFFB at the same corner, judged per corner (eased to >= 70 ps in milestone 1 and to T/8 in issue 11). The bound above (race skew = the loop delay, not a fraction of T) is why it is not met: docs/hand_analysis.md section 4.
  frozen: true
  limits:
  - {corner: typical, figure: dffa.race_break_s, report: true}
  - {corner: all, figure: dffb.race_break_s, min: 0.25, period: dffb.race_period_s, brief: 0.25,
     brief_words: "no race for |skew| <= T/4"}
  - {corner: typical, figure: dffa.div2_break_s, report: true}
  - {corner: typical, figure: dffb.div2_break_s, report: true}
- id: FF9
  parameter: hold time (10 % clk->q push-out), worse data polarity
  conditions: all corners
  bench: ff
  unit: ps
  paper: "0 (by definition)"
  brief: "<= 0 ps"
  hand_estimate: "A -25 ps typical (-14 fast), B -52 ps typical (-34 fast): a late change must cross the input stage"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: all, figure: dffa.t_hold_s, max: 0, brief: 0}
  - {corner: all, figure: dffb.t_hold_s, max: 0, brief: 0}
- id: FF10
  parameter: area of the chosen flip-flop (layout)
  conditions: "-"
  bench: layout
  unit: um2
  paper: "A 5162, B 3888 um2"
  brief: "<= 20 um2"
  hand_estimate: "A 14.7 um2, B 13.0 um2 (row of 3.78 um, 0.51 um contacted gate pitch)"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: typical, figure: layout.ff_area_um2, max: 20, brief: 20}
- id: LS1
  parameter: shifter function, data and clock (full swing, correct), VDDL 0.7-1.2 V at -40 / 27 / 125 C
  conditions: VDDL 0.7-1.2 V, all 5 corners, -40/27/125 C
  bench: shifter
  unit: bool
  paper: "-"
  brief: full-swing, correct
  hand_estimate: "works everywhere: pull-down (Vgs = VDDL) beats the limiter (Vsg = VDD - VDDL) by 5x (fast, 0.7 V) to > 100x"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: all, figure: shifter.function_ok, equals: true}
- id: LS2
  parameter: data shifter delay, rise and fall (worse edge)
  conditions: VDDL 0.7 slow / VDDL 1.2 typical
  bench: shifter
  unit: ps
  paper: "-"
  brief: "<= 350 ps / <= 60 ps"
  hand_estimate: "323 ps / 104 ps (pull-down fall + NAND latch; the VDDL inverter on one edge); +10 % layout"
  decision: revised
  reason: >-
    VDDL 1.2 V typical only. A shifter's data path is at least the pull-down fall of a cross-coupled
    node, a read-out gate and the low-domain inverter on one edge: 7 + 35 + 27 ps plus the second latch
    NAND, 104 ps, and 114 ps with layout, 90 % over the brief's 60 ps (about two inverter delays, what a
    plain buffer takes when VDDL = VDD) and far outside the shifter model's 25 %. Limit set to the
    estimate + 20 %, rounded: 125 ps. The slow VDDL 0.7 V limit is kept (estimate 323 ps).
    Issue 11 (after the freeze): 125 ps is 2.08x the brief's 60 ps; the typical limit is capped at the factor-2 bound of the revision rule: 120 ps.
    Issue 21: the typical limit is the brief's 60 ps again.
  frozen: true
  limits:
  - {corner: slow, figure: shifter.data_delay_vddl07_s, max: 350, brief: 350}
  - {corner: typical, figure: shifter.data_delay_vddl12_s, max: 60, brief: 60}
- id: LS3
  parameter: clock path delay clk_l -> clk at the flip-flop
  conditions: VDDL 0.7 slow
  bench: shifter
  unit: ps
  paper: "-"
  brief: "<= 400 ps"
  hand_estimate: "442 ps (balanced VDDL stages 216 + fall 58 + latch 84 + generator 86); 21 % over with layout, inside the model's 25 %"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: slow, figure: shifter.clk_path_vddl07_s, max: 400, brief: 400}
- id: LS4
  parameter: duty-cycle distortion clk_l -> clk at 500 MHz
  conditions: VDDL 0.7, all corners
  bench: shifter
  unit: "%"
  paper: "-"
  brief: "<= 5 %"
  hand_estimate: "4.4 % slow, 3.2 % sf, 2.3 % fast (15 % mismatch of the balanced VDDL stages + one NAND)"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: all, figure: shifter.dcd_vddl07, max: 5, brief: 5}
- id: LS5
  parameter: clk/clkb skew from the local generator, and its margin inside FF7's window
  conditions: all corners
  bench: block
  unit: ps
  paper: "-"
  brief: "<= 15 ps and inside FF7's window with 2x margin"
  hand_estimate: "< 10 ps for matched paths (clk: two inverters; clkb: inverter + always-on TG)"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: all, figure: block.clk_skew_s, max: 15, brief: 15}
  - {corner: all, figure: block.skew_window_margin, min: 2, unit: x, brief: 2}
- id: LS6
  parameter: static current I(VDD) + I(VDDL), worst input state
  conditions: typical 27 C / fast 125 C
  bench: shifter
  unit: nA
  paper: "-"
  brief: "<= 0.5 nA / <= 50 nA"
  hand_estimate: "0.39 nA typical; 119 nA fast at 125 C (5 um n and 5.5 um p off: 7.1 and 15 nA/um at 1.32 V)"
  decision: revised
  reason: >-
    Fast 125 C only. No state has a static path (each pull-up is off when its pull-down is on), so the
    current is sub-threshold leakage: the kit's lv devices leak 7.1 nA/um (n) and 15 nA/um (p) at
    mos_ff, 125 C, 1.32 V, and the block has about 10 um of off devices in any state (flip-flop, two
    shifters, latches, generator): 119 nA, 2.4x the brief's 50 nA, beyond the count's 30 % uncertainty.
    Only the lv devices are allowed, so leakage is a property of the kit, not of the design. Limit set
    to the estimate + 20 %, rounded: 150 nA. The typical limit is kept (estimate 0.39 nA).
    Issue 11 (after the freeze): 150 nA is 3x the brief's 50 nA; the fast 125 C limit is capped at the factor-2 bound of the revision rule: 100 nA.
    Issue 21: the fast 125 C limit is the brief's 50 nA again.
  frozen: true
  limits:
  - {corner: typical, figure: shifter.static_current_a, max: 0.5, brief: 0.5}
  - {corner: fast, figure: shifter.static_current_125c_a, max: 50, brief: 50}
- id: B1
  parameter: block max clock, PRBS data captured correctly
  conditions: VDDL 0.7 slow / VDDL 1.2 typical
  bench: block
  unit: GHz
  paper: "-"
  brief: ">= 1.0 / >= 3.0 GHz"
  hand_estimate: "1.15 GHz (the shifter's node recovery) / 3.34 GHz; -10 % with layout"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: slow, figure: block.f_max_vddl07_hz, min: 1.0, brief: 1.0}
  - {corner: typical, figure: block.f_max_vddl12_hz, min: 3.0, brief: 3.0}
- id: B2
  parameter: block setup / hold at the low-domain pins
  conditions: all corners
  bench: block
  unit: ps
  paper: "-"
  brief: "setup <= 150 ps slow; hold <= 20 ps"
  hand_estimate: "setup 94 ps slow, hold -1 ps (data path matched to the clock path within 10 %)"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: slow, figure: block.setup_s, max: 150, brief: 150}
  - {corner: all, figure: block.hold_s, max: 20, brief: 20}
- id: B3
  parameter: clk_l -> q delay
  conditions: VDDL 0.7 slow / VDDL 1.2 typical
  bench: block
  unit: ps
  paper: "-"
  brief: "<= 500 ps / <= 120 ps"
  hand_estimate: "587 ps / 242 ps (clock path + generator + DFFA t_d); 646 / 266 ps with layout"
  decision: revised
  reason: >-
    Both. clk_l -> q is the clock shifter, the generator and the flip-flop's t_d in series. At VDDL 1.2 V
    typical that is at least 98 + 54 + 91 ps = 242 ps (266 ps with layout): the brief's 120 ps is less
    than the flip-flop and the generator alone. At VDDL 0.7 V slow the low-domain stages dominate: 587 ps,
    646 ps with layout, 29 % over 500 ps and outside the shifter model's 25 %. Limits set to the
    estimates + 20 %, rounded: 705 ps and 290 ps.
    Issue 11 (after the freeze): 290 ps is 2.42x the brief's 120 ps; the typical limit is capped at the factor-2 bound of the revision rule: 240 ps.
    The slow limit (705 ps, 1.41x) stands.
    Issue 21: both limits are the brief's again (500 ps slow, 120 ps typical).
  frozen: true
  limits:
  - {corner: slow, figure: block.clk_to_q_vddl07_s, max: 500, brief: 500}
  - {corner: typical, figure: block.clk_to_q_vddl12_s, max: 120, brief: 120}
- id: B4
  parameter: energy per clock cycle at 1 GHz, data toggling, both supplies
  conditions: typical, VDDL 0.9 V
  bench: block
  unit: fJ
  paper: "-"
  brief: "<= 60 fJ"
  hand_estimate: "87 fJ: clock nodes 38 fF (shifter, latch, generator, FF clock gates) x 1.44 V2 + half the data nodes + VDDL gates"
  decision: revised
  reason: >-
    The clock alone charges about 38 fF at 1.2 V every cycle (two shifter nodes of 6 fF, the latch and four
    generator inverters of 3.7 fF each, the flip-flop's TG gates 3.6 fF): 55 fJ before any data, 92 % of
    the brief's 60 fJ.
    With the toggling data and the VDDL gates the estimate is 87 fJ, 45 % over, outside the 25 % of the
    model. Limit set to the estimate + 20 %, rounded: 105 fJ.
    Issue 21: the limit is the brief's 60 fJ again (milestone 1 had eased it to 105 fJ, above).
  frozen: true
  limits:
  - {corner: typical, figure: block.energy_per_cycle_j, max: 60, brief: 60}
- id: B5
  parameter: Monte Carlo yield at VDDL 0.7 V, local mismatch at the shifter's worst corner (slow)
  conditions: "mos_ss_mismatch, 125 C, VDD 1.08 V, VDDL 0.7 V; B1, B3, LS1 limits per sample"
  bench: mc
  unit: count
  paper: "-"
  brief: "CI: 30 fixed-seed samples, 0 fail; long: >= 3000 samples, 0 fail and >= 4 sigma margin on the worst figure"
  hand_estimate: "slow is the worst of the five corners for the shifter (323 ps data, 442 ps clock); sigma not estimated by hand"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: slow, figure: mc.failures, max: 0, brief: 0}
  - {corner: slow, figure: mc.sigma_margin, min: 4, unit: sigma, brief: 4}
- id: B6
  parameter: block area (layout)
  conditions: "-"
  bench: layout
  unit: um2
  paper: "-"
  brief: "<= 60 um2"
  hand_estimate: "85 um2: 28 gate columns and 15 diffusion islands in a 3.78 um row, plus a second NWell for VDDL"
  decision: revised
  reason: >-
    The block is the flip-flop (4 columns), two shifter cores (4 each), the VDDL input stages in their
    own NWell (4 columns plus the well spacing), two NAND latches (4 each) and the clock generator (4):
    28 contacted gate columns, 85 um2 in a standard 3.78 um row, 42 % over the brief's 60 um2 and outside
    the area model's 20 %. Limit set to the estimate + 20 %, rounded: 105 um2.
    Issue 21: the limit is the brief's 60 um2 again (milestone 1 had eased it to 105 um2, above).
  frozen: true
  limits:
  - {corner: typical, figure: layout.block_area_um2, max: 60, brief: 60}
- id: B7
  parameter: "post-layout: every row holds on the extracted netlist; t_s + t_d and clk_l -> q degrade"
  conditions: all corners
  bench: pex
  unit: "%"
  paper: extracted sims
  brief: "<= 20 %"
  hand_estimate: "about 10 % (wiring on 4 internal nodes and the clock net; the tiny reference cell showed 3-16 %)"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: all, figure: pex.rows_hold, equals: true, unit: bool}
  - {corner: all, figure: pex.ts_td_degradation, max: 20, brief: 20}
  - {corner: all, figure: pex.clk_to_q_degradation, max: 20, brief: 20}
# Phase 2: the scan-mux variant (issue 21, the brief's limits, frozen as set). Not built: every figure is
# on the list as `measured: not built` until its bench exists.
- id: SC1
  parameter: "scan function: q takes si_l when se_l = 1, d_l when se_l = 0; se_l and si_l from the low domain"
  conditions: VDDL 0.7-1.2 V, all 5 corners
  bench: scan
  unit: bool
  paper: "-"
  brief: correct
  hand_estimate: "not built (phase 2)"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: all, figure: scan.function_ok, equals: true}
- id: SC2
  parameter: scan variant setup at the low-domain pins, d_l and si_l / se_l
  conditions: slow, VDDL 0.7 V
  bench: scan
  unit: ps
  paper: "-"
  brief: "<= 200 ps / <= 250 ps"
  hand_estimate: "not built (phase 2)"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: slow, figure: scan.setup_d_s, max: 200, brief: 200}
  - {corner: slow, figure: scan.setup_si_s, max: 250, brief: 250}
  - {corner: slow, figure: scan.setup_se_s, max: 250, brief: 250}
- id: SC3
  parameter: scan variant hold at the low-domain pins, d_l, si_l, se_l
  conditions: all corners
  bench: scan
  unit: ps
  paper: "-"
  brief: "<= 20 ps"
  hand_estimate: "not built (phase 2)"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: all, figure: scan.hold_d_s, max: 20, brief: 20}
  - {corner: all, figure: scan.hold_si_s, max: 20, brief: 20}
  - {corner: all, figure: scan.hold_se_s, max: 20, brief: 20}
- id: SC4
  parameter: clk_l -> q, scan variant
  conditions: VDDL 0.7 slow / VDDL 1.2 typical
  bench: scan
  unit: ps
  paper: "-"
  brief: "<= 500 ps / <= 120 ps"
  hand_estimate: "not built (phase 2)"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: slow, figure: scan.clk_to_q_vddl07_s, max: 500, brief: 500}
  - {corner: typical, figure: scan.clk_to_q_vddl12_s, max: 120, brief: 120}
- id: SC5
  parameter: scan variant static current, worst of every input state
  conditions: typical 27 C / fast 125 C
  bench: scan
  unit: nA
  paper: "-"
  brief: "<= 0.75 nA / <= 75 nA"
  hand_estimate: "not built (phase 2)"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: typical, figure: scan.static_current_a, max: 0.75, brief: 0.75}
  - {corner: fast, figure: scan.static_current_125c_a, max: 75, brief: 75}
- id: SC6
  parameter: scan variant area (layout)
  conditions: "-"
  bench: scan_layout
  unit: um2
  paper: "-"
  brief: "<= 80 um2"
  hand_estimate: "not built (phase 2)"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: typical, figure: scan_layout.area_um2, max: 80, brief: 80}
- id: SC7
  parameter: "scan variant post-layout: SC1-SC5 hold on the extracted netlist; clk_l -> q degrades"
  conditions: all corners
  bench: scan_layout
  unit: "%"
  paper: extracted sims
  brief: "<= 20 %"
  hand_estimate: "not built (phase 2)"
  decision: keep
  reason: ""
  frozen: true
  limits:
  - {corner: all, figure: scan_layout.rows_hold, equals: true, unit: bool}
  - {corner: all, figure: scan_layout.clk_to_q_degradation, max: 20, brief: 20}
