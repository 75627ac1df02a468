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
  measured: 129.9 ps
  limit: <= 120 ps
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: FF1
  corner: typical
  figure: dffa.ts_plus_td_s
  view: post-layout
  measured: 133.2 ps
  limit: <= 120 ps
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: FF3
  corner: typical
  figure: dffa.t_d_s
  view: schematic
  measured: 74.68 ps
  limit: <= 70 ps
  issue: 22
  note: '2026-12-17, `lolatch check` form short (CI): 74.68 ps; the long form (make signoff) measures 69.8 ps and
    passes: t_d by the paper''s method moves with the run length (docs/hand_analysis.md section 4)'
- row: FF3
  corner: typical
  figure: dffa.t_d_s
  view: post-layout
  measured: 71.82 ps
  limit: <= 70 ps
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: FF8
  corner: typical
  figure: dffb.race_break_s
  view: schematic
  measured: 158 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; bounded by the loop delay (docs/hand_analysis.md section
    6): an out_of_reach record is issue 24''s'
- row: FF8
  corner: slow
  figure: dffb.race_break_s
  view: schematic
  measured: 250.8 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; bounded by the loop delay (docs/hand_analysis.md section
    6): an out_of_reach record is issue 24''s'
- row: FF8
  corner: fast
  figure: dffb.race_break_s
  view: schematic
  measured: 106.1 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; bounded by the loop delay (docs/hand_analysis.md section
    6): an out_of_reach record is issue 24''s'
- row: FF8
  corner: sf
  figure: dffb.race_break_s
  view: schematic
  measured: 157.5 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; bounded by the loop delay (docs/hand_analysis.md section
    6): an out_of_reach record is issue 24''s'
- row: FF8
  corner: fs
  figure: dffb.race_break_s
  view: schematic
  measured: 156.5 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; bounded by the loop delay (docs/hand_analysis.md section
    6): an out_of_reach record is issue 24''s'
- row: FF8
  corner: typical
  figure: dffb.race_break_s
  view: post-layout
  measured: 157.6 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; bounded by the loop delay (docs/hand_analysis.md section
    6): an out_of_reach record is issue 24''s'
- row: FF8
  corner: slow
  figure: dffb.race_break_s
  view: post-layout
  measured: 247.5 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; bounded by the loop delay (docs/hand_analysis.md section
    6): an out_of_reach record is issue 24''s'
- row: FF8
  corner: fast
  figure: dffb.race_break_s
  view: post-layout
  measured: 105.6 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; bounded by the loop delay (docs/hand_analysis.md section
    6): an out_of_reach record is issue 24''s'
- row: FF8
  corner: sf
  figure: dffb.race_break_s
  view: post-layout
  measured: 158 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; bounded by the loop delay (docs/hand_analysis.md section
    6): an out_of_reach record is issue 24''s'
- row: FF8
  corner: fs
  figure: dffb.race_break_s
  view: post-layout
  measured: 156.5 ps
  limit: '>= T/4 (dffb.race_period_s)'
  issue: 24
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; bounded by the loop delay (docs/hand_analysis.md section
    6): an out_of_reach record is issue 24''s'
- row: FF9
  corner: slow
  figure: dffa.t_hold_s
  view: post-layout
  measured: 0.9863 ps
  limit: <= 0 ps
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: FF9
  corner: fs
  figure: dffa.t_hold_s
  view: post-layout
  measured: 0.0514 ps
  limit: <= 0 ps
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: LS2
  corner: typical
  figure: shifter.data_delay_vddl12_s
  view: schematic
  measured: 103.6 ps
  limit: <= 60 ps
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: LS2
  corner: typical
  figure: shifter.data_delay_vddl12_s
  view: post-layout
  measured: 119.9 ps
  limit: <= 60 ps
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: LS2
  corner: slow
  figure: shifter.data_delay_vddl07_s
  view: post-layout
  measured: 378 ps
  limit: <= 350 ps
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: LS3
  corner: slow
  figure: shifter.clk_path_vddl07_s
  view: post-layout
  measured: 472.5 ps
  limit: <= 400 ps
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: LS6
  corner: fast
  figure: shifter.static_current_125c_a
  view: schematic
  measured: 115.6 nA
  limit: <= 50 nA
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: LS6
  corner: typical
  figure: shifter.static_current_a
  view: post-layout
  measured: 3.787 nA
  limit: <= 0.5 nA
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: LS6
  corner: fast
  figure: shifter.static_current_125c_a
  view: post-layout
  measured: 554.7 nA
  limit: <= 50 nA
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B1
  corner: typical
  figure: block.f_max_vddl12_hz
  view: post-layout
  measured: 2.969 GHz
  limit: '>= 3 GHz'
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B2
  corner: slow
  figure: block.setup_s
  view: post-layout
  measured: 252.4 ps
  limit: <= 150 ps
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B3
  corner: typical
  figure: block.clk_to_q_vddl12_s
  view: schematic
  measured: 216.4 ps
  limit: <= 120 ps
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B3
  corner: typical
  figure: block.clk_to_q_vddl12_s
  view: post-layout
  measured: 258.3 ps
  limit: <= 120 ps
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B3
  corner: slow
  figure: block.clk_to_q_vddl07_s
  view: post-layout
  measured: 594.5 ps
  limit: <= 500 ps
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B4
  corner: typical
  figure: block.energy_per_cycle_j
  view: schematic
  measured: 61.64 fJ
  limit: <= 60 fJ
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B4
  corner: typical
  figure: block.energy_per_cycle_j
  view: post-layout
  measured: 75.63 fJ
  limit: <= 60 fJ
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B5
  corner: slow
  figure: mc.failures
  view: schematic
  measured: 4 count
  limit: <= 0 count
  issue: 22
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; per-sample limits are B1/B3/LS1''s: the brief''s B3 500
    ps since issue 21'
- row: B5
  corner: slow
  figure: mc.sigma_margin
  view: schematic
  measured: 1.463 sigma
  limit: '>= 4 sigma'
  issue: 22
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; per-sample limits are B1/B3/LS1''s: the brief''s B3 500
    ps since issue 21'
- row: B5
  corner: slow
  figure: mc.failures
  view: post-layout
  measured: 30 count
  limit: <= 0 count
  issue: 24
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; per-sample limits are B1/B3/LS1''s: the brief''s B3 500
    ps since issue 21'
- row: B5
  corner: slow
  figure: mc.sigma_margin
  view: post-layout
  measured: -3.489 sigma
  limit: '>= 4 sigma'
  issue: 24
  note: '2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44; per-sample limits are B1/B3/LS1''s: the brief''s B3 500
    ps since issue 21'
- row: B6
  corner: typical
  figure: layout.block_area_um2
  view: post-layout
  measured: 103.3 um2
  limit: <= 60 um2
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B7
  corner: typical
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: 23.06 %
  limit: <= 20 %
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B7
  corner: typical
  figure: pex.rows_hold
  view: post-layout
  measured: 'no'
  limit: 'yes'
  issue: 22
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B7
  corner: slow
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: 24.15 %
  limit: <= 20 %
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B7
  corner: slow
  figure: pex.rows_hold
  view: post-layout
  measured: 'no'
  limit: 'yes'
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B7
  corner: fast
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: 20.57 %
  limit: <= 20 %
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B7
  corner: fast
  figure: pex.rows_hold
  view: post-layout
  measured: 'no'
  limit: 'yes'
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B7
  corner: sf
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: 23.42 %
  limit: <= 20 %
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B7
  corner: sf
  figure: pex.rows_hold
  view: post-layout
  measured: 'no'
  limit: 'yes'
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B7
  corner: fs
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: 22.47 %
  limit: <= 20 %
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: B7
  corner: fs
  figure: pex.rows_hold
  view: post-layout
  measured: 'no'
  limit: 'yes'
  issue: 23
  note: 2026-12-17, `lolatch check` form long, schematic at typical, slow, fast, sf, fs, post-layout at typical,
    slow, fast, sf, fs, results of 2026-12-17 01:50:44
- row: SC1
  corner: all
  figure: scan.function_ok
  view: schematic
  measured: not built
  limit: 'yes'
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC1
  corner: all
  figure: scan.function_ok
  view: post-layout
  measured: not built
  limit: 'yes'
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC2
  corner: slow
  figure: scan.setup_d_s
  view: schematic
  measured: not built
  limit: <= 200 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC2
  corner: slow
  figure: scan.setup_se_s
  view: schematic
  measured: not built
  limit: <= 250 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC2
  corner: slow
  figure: scan.setup_si_s
  view: schematic
  measured: not built
  limit: <= 250 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC2
  corner: slow
  figure: scan.setup_d_s
  view: post-layout
  measured: not built
  limit: <= 200 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC2
  corner: slow
  figure: scan.setup_se_s
  view: post-layout
  measured: not built
  limit: <= 250 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC2
  corner: slow
  figure: scan.setup_si_s
  view: post-layout
  measured: not built
  limit: <= 250 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC3
  corner: all
  figure: scan.hold_d_s
  view: schematic
  measured: not built
  limit: <= 20 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC3
  corner: all
  figure: scan.hold_se_s
  view: schematic
  measured: not built
  limit: <= 20 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC3
  corner: all
  figure: scan.hold_si_s
  view: schematic
  measured: not built
  limit: <= 20 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC3
  corner: all
  figure: scan.hold_d_s
  view: post-layout
  measured: not built
  limit: <= 20 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC3
  corner: all
  figure: scan.hold_se_s
  view: post-layout
  measured: not built
  limit: <= 20 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC3
  corner: all
  figure: scan.hold_si_s
  view: post-layout
  measured: not built
  limit: <= 20 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC4
  corner: typical
  figure: scan.clk_to_q_vddl12_s
  view: schematic
  measured: not built
  limit: <= 120 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC4
  corner: slow
  figure: scan.clk_to_q_vddl07_s
  view: schematic
  measured: not built
  limit: <= 500 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC4
  corner: typical
  figure: scan.clk_to_q_vddl12_s
  view: post-layout
  measured: not built
  limit: <= 120 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC4
  corner: slow
  figure: scan.clk_to_q_vddl07_s
  view: post-layout
  measured: not built
  limit: <= 500 ps
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC5
  corner: typical
  figure: scan.static_current_a
  view: schematic
  measured: not built
  limit: <= 0.75 nA
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC5
  corner: fast
  figure: scan.static_current_125c_a
  view: schematic
  measured: not built
  limit: <= 75 nA
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC5
  corner: typical
  figure: scan.static_current_a
  view: post-layout
  measured: not built
  limit: <= 0.75 nA
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC5
  corner: fast
  figure: scan.static_current_125c_a
  view: post-layout
  measured: not built
  limit: <= 75 nA
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC6
  corner: typical
  figure: scan_layout.area_um2
  view: post-layout
  measured: not built
  limit: <= 80 um2
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC7
  corner: all
  figure: scan_layout.clk_to_q_degradation
  view: post-layout
  measured: not built
  limit: <= 20 %
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
- row: SC7
  corner: all
  figure: scan_layout.rows_hold
  view: post-layout
  measured: not built
  limit: 'yes'
  issue: 21
  note: 'phase 2 of the brief (the scan-mux variant): in the table since issue 21; no issue builds it yet'
