# The one list of figures not yet met. Each entry is one figure at one corner on one view:
#   row, corner, figure (as the spec table names it), view (schematic | post-layout),
#   measured (as last measured, with its unit; `not built` while the row's bench does not exist),
#   limit (the spec's, exactly as `lolatch check` prints it in its generic form: checked against the table),
#   issue (the open issue that fixes it); note (optional): the run that measured it;
#   out_of_reach (optional): analysis (doc#section), three or more attempts (commit, change, measured), best.
# Only the CI gate (`lolatch check --known-failures`, in `make test`) reads this list: a listed figure that
# fails prints XFAIL; one that passes prints XPASS and fails CI (take it off); any other failing, missing or
# not-built figure fails CI. `make check` and `make signoff` never read it; `make release` refuses while it
# holds an entry without a complete out_of_reach record. A limit is never changed here.
# `lolatch check ... --known-failures spec/known_failures.yaml --relist ISSUE` re-measures it from a run.
- row: FF1
  corner: typical
  figure: dffa.ts_plus_td_s
  view: schematic
  measured: 134.6 ps
  limit: <= 120 ps
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: FF1
  corner: typical
  figure: dffa.ts_plus_td_s
  view: post-layout
  measured: 144.6 ps
  limit: <= 120 ps
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: FF1
  corner: slow
  figure: dffa.ts_plus_td_s
  view: post-layout
  measured: 243.3 ps
  limit: <= 220 ps
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: FF3
  corner: typical
  figure: dffa.t_d_s
  view: post-layout
  measured: 73.38 ps
  limit: <= 70 ps
  issue: 15
  note: '2026-12-17, `lolatch check` form short (CI, 12 cycles per divide-by-two run), post-layout at typical,
    block C11 at f08b843; the long form (24 cycles, `make signoff`, 07:17:48) reads 69.9 ps and passes. The
    paper''s t_d is read at the f_max each form finds (t_d = t_dr - t_osc at f_max), so the figure depends
    on the form; listed until both forms meet it.'
- row: FF5
  corner: typical
  figure: dffa.f_max_ratio_to_dfrbp
  view: post-layout
  measured: 1.754 x
  limit: '>= 1.8 x'
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: FF8
  corner: typical
  figure: dffb.race_break_s
  view: schematic
  measured: 158 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: FF8
  corner: slow
  figure: dffb.race_break_s
  view: schematic
  measured: 250.8 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: FF8
  corner: fast
  figure: dffb.race_break_s
  view: schematic
  measured: 106.1 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: FF8
  corner: sf
  figure: dffb.race_break_s
  view: schematic
  measured: 157.5 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: FF8
  corner: fs
  figure: dffb.race_break_s
  view: schematic
  measured: 156.5 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: FF8
  corner: typical
  figure: dffb.race_break_s
  view: post-layout
  measured: 157.6 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: FF8
  corner: slow
  figure: dffb.race_break_s
  view: post-layout
  measured: 250.4 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: FF8
  corner: fast
  figure: dffb.race_break_s
  view: post-layout
  measured: 104.4 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: FF8
  corner: sf
  figure: dffb.race_break_s
  view: post-layout
  measured: 158 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: FF8
  corner: fs
  figure: dffb.race_break_s
  view: post-layout
  measured: 156.5 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: LS5
  corner: fast
  figure: block.clk_skew_s
  view: schematic
  measured: 17.19 ps
  limit: <= 15 ps
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: LS5
  corner: fast
  figure: block.skew_window_margin
  view: schematic
  measured: 1.807 x
  limit: '>= 2 x'
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: LS5
  corner: fs
  figure: block.clk_skew_s
  view: schematic
  measured: 18.97 ps
  limit: <= 15 ps
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: LS5
  corner: fs
  figure: block.clk_skew_s
  view: post-layout
  measured: 18.49 ps
  limit: <= 15 ps
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: LS6
  corner: typical
  figure: shifter.static_current_a
  view: schematic
  measured: 0.7829 nA
  limit: <= 0.5 nA
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: LS6
  corner: fast
  figure: shifter.static_current_125c_a
  view: schematic
  measured: 120.6 nA
  limit: <= 50 nA
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: LS6
  corner: typical
  figure: shifter.static_current_a
  view: post-layout
  measured: 1.048 nA
  limit: <= 0.5 nA
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: LS6
  corner: fast
  figure: shifter.static_current_125c_a
  view: post-layout
  measured: 259.5 nA
  limit: <= 50 nA
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: B2
  corner: slow
  figure: block.setup_s
  view: schematic
  measured: 163.9 ps
  limit: <= 150 ps
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: B4
  corner: typical
  figure: block.energy_per_cycle_j
  view: post-layout
  measured: 70.98 fJ
  limit: <= 60 fJ
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: B7
  corner: typical
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: 31.04 %
  limit: <= 20 %
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: B7
  corner: typical
  figure: pex.rows_hold
  view: post-layout
  measured: 'no'
  limit: 'yes'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: B7
  corner: slow
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: 41.84 %
  limit: <= 20 %
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: B7
  corner: slow
  figure: pex.rows_hold
  view: post-layout
  measured: 'no'
  limit: 'yes'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: B7
  corner: fast
  figure: pex.rows_hold
  view: post-layout
  measured: 'no'
  limit: 'yes'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: B7
  corner: sf
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: 30.91 %
  limit: <= 20 %
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: B7
  corner: sf
  figure: pex.rows_hold
  view: post-layout
  measured: 'no'
  limit: 'yes'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: B7
  corner: fs
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: 30.8 %
  limit: <= 20 %
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: B7
  corner: fs
  figure: pex.rows_hold
  view: post-layout
  measured: 'no'
  limit: 'yes'
  issue: 24
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC1
  corner: all
  figure: scan.function_ok
  view: schematic
  measured: not built
  limit: 'yes'
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC1
  corner: all
  figure: scan.function_ok
  view: post-layout
  measured: not built
  limit: 'yes'
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC2
  corner: slow
  figure: scan.setup_d_s
  view: schematic
  measured: not built
  limit: <= 200 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC2
  corner: slow
  figure: scan.setup_se_s
  view: schematic
  measured: not built
  limit: <= 250 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC2
  corner: slow
  figure: scan.setup_si_s
  view: schematic
  measured: not built
  limit: <= 250 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC2
  corner: slow
  figure: scan.setup_d_s
  view: post-layout
  measured: not built
  limit: <= 200 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC2
  corner: slow
  figure: scan.setup_se_s
  view: post-layout
  measured: not built
  limit: <= 250 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC2
  corner: slow
  figure: scan.setup_si_s
  view: post-layout
  measured: not built
  limit: <= 250 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC3
  corner: all
  figure: scan.hold_d_s
  view: schematic
  measured: not built
  limit: <= 20 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC3
  corner: all
  figure: scan.hold_se_s
  view: schematic
  measured: not built
  limit: <= 20 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC3
  corner: all
  figure: scan.hold_si_s
  view: schematic
  measured: not built
  limit: <= 20 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC3
  corner: all
  figure: scan.hold_d_s
  view: post-layout
  measured: not built
  limit: <= 20 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC3
  corner: all
  figure: scan.hold_se_s
  view: post-layout
  measured: not built
  limit: <= 20 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC3
  corner: all
  figure: scan.hold_si_s
  view: post-layout
  measured: not built
  limit: <= 20 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC4
  corner: typical
  figure: scan.clk_to_q_vddl12_s
  view: schematic
  measured: not built
  limit: <= 120 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC4
  corner: slow
  figure: scan.clk_to_q_vddl07_s
  view: schematic
  measured: not built
  limit: <= 500 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC4
  corner: typical
  figure: scan.clk_to_q_vddl12_s
  view: post-layout
  measured: not built
  limit: <= 120 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC4
  corner: slow
  figure: scan.clk_to_q_vddl07_s
  view: post-layout
  measured: not built
  limit: <= 500 ps
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC5
  corner: typical
  figure: scan.static_current_a
  view: schematic
  measured: not built
  limit: <= 0.75 nA
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC5
  corner: fast
  figure: scan.static_current_125c_a
  view: schematic
  measured: not built
  limit: <= 75 nA
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC5
  corner: typical
  figure: scan.static_current_a
  view: post-layout
  measured: not built
  limit: <= 0.75 nA
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC5
  corner: fast
  figure: scan.static_current_125c_a
  view: post-layout
  measured: not built
  limit: <= 75 nA
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC6
  corner: typical
  figure: scan_layout.area_um2
  view: post-layout
  measured: not built
  limit: <= 80 um2
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC7
  corner: all
  figure: scan_layout.clk_to_q_degradation
  view: post-layout
  measured: not built
  limit: <= 20 %
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
- row: SC7
  corner: all
  figure: scan_layout.rows_hold
  view: post-layout
  measured: not built
  limit: 'yes'
  issue: 21
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 07:17:48
