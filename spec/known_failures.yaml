# The one list of figures not yet met. Each entry is one figure at one corner on one view:
#   row, corner, figure (as the spec table names it), view (schematic | post-layout),
#   measured (as last measured, with its unit and the run that measured it in `note`),
#   limit (the spec's, exactly as `lolatch check` prints it in its generic form: checked against the table),
#   issue (the open issue that fixes it); note (optional): where the figure comes from.
# Only the CI gate (`lolatch check --known-failures`, in `make test`) reads this list: a listed figure that
# fails prints XFAIL; one that passes prints XPASS and fails CI (take it off); any other failing or missing
# figure fails CI. `make check` and `make signoff` never read it; `make release` refuses while it holds an
# entry. A limit is never changed here.
- row: LS6
  corner: fast
  figure: shifter.static_current_125c_a
  view: schematic
  measured: 115.6 nA
  limit: <= 100 nA
  issue: 13
  note: "CI short form, 2026-12-16; the limit was capped at 2x the brief's 50 nA in issue 11 (was 150 nA): the off lv devices leak about 10 um x 7-15 nA/um at mos_ff, 125 C, 1.32 V"
- row: LS6
  corner: typical
  figure: shifter.static_current_a
  view: post-layout
  measured: 3.786 nA
  limit: <= 0.5 nA
  issue: 13
  note: "CI short form, extracted block (Magic nominal RC), 2026-12-16: the floating storage node settles where the layout moved its leakage balance"
- row: B1
  corner: typical
  figure: block.f_max_vddl12_hz
  view: post-layout
  measured: 2.969 GHz
  limit: ">= 3 GHz"
  issue: 13
  note: "CI short form, extracted block, 2026-12-16"
- row: B3
  corner: typical
  figure: block.clk_to_q_vddl12_s
  view: post-layout
  measured: 258.3 ps
  limit: <= 240 ps
  issue: 13
  note: "CI short form, extracted block, 2026-12-16; the limit was capped at 2x the brief's 120 ps in issue 11 (was 290 ps); 216.4 ps on the schematic"
- row: B7
  corner: typical
  figure: pex.rows_hold
  view: post-layout
  measured: "no"
  limit: "yes"
  issue: 13
  note: "the summary of the post-layout lines above at typical (LS6, B1, B3); it excuses none of them"
- row: B7
  corner: typical
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: 23.05 %
  limit: <= 20 %
  issue: 12
  note: "CI short form, 2026-12-16: the wire on the clock path (28 fF in all against 0.5-1 fF of gate per node)"
- row: FF8
  corner: fs
  figure: dffb.race_break_s
  view: schematic
  measured: "156.5 ps"
  limit: ">= T/8 (dffb.race_period_s)"
  issue: 13
  note: "make signoff (long form, five corners), 2026-12-16: DFFB (not the laid-out flip-flop) races 2 ps inside the capped T/8 at fs; T = 6 / f_max(DFFB, fs)"
- row: FF9
  corner: slow
  figure: dffa.t_hold_s
  view: post-layout
  measured: "0.9863 ps"
  limit: "<= 0 ps"
  issue: 13
  note: "make signoff (long form), extracted block, 2026-12-16: DFFA's hold goes positive on the extracted cell"
- row: FF9
  corner: fs
  figure: dffa.t_hold_s
  view: post-layout
  measured: "0.0514 ps"
  limit: "<= 0 ps"
  issue: 13
  note: "make signoff (long form), extracted block, 2026-12-16: DFFA's hold goes positive on the extracted cell"
- row: LS2
  corner: slow
  figure: shifter.data_delay_vddl07_s
  view: post-layout
  measured: "378 ps"
  limit: "<= 350 ps"
  issue: 13
  note: "make signoff (long form), extracted block, 2026-12-16; 302.7 ps on the schematic"
- row: LS3
  corner: slow
  figure: shifter.clk_path_vddl07_s
  view: post-layout
  measured: "472.4 ps"
  limit: "<= 400 ps"
  issue: 13
  note: "make signoff (long form), extracted block, 2026-12-16; the clock shifter's own wire (b, inb, inb2, cs)"
- row: LS6
  corner: fast
  figure: shifter.static_current_125c_a
  view: post-layout
  measured: "555 nA"
  limit: "<= 100 nA"
  issue: 13
  note: "make signoff (long form), extracted block, 2026-12-16; 115.6 nA on the schematic (also listed)"
- row: B2
  corner: slow
  figure: block.setup_s
  view: post-layout
  measured: "252.4 ps"
  limit: "<= 150 ps"
  issue: 13
  note: "make signoff (long form), extracted block, 2026-12-16: d crosses four columns to the master gate"
- row: B7
  corner: slow
  figure: pex.rows_hold
  view: post-layout
  measured: "no"
  limit: "yes"
  issue: 13
  note: "make signoff (long form), 2026-12-16: the summary of the post-layout lines at this corner (each is listed on its own); it excuses none of them"
- row: B7
  corner: fast
  figure: pex.rows_hold
  view: post-layout
  measured: "no"
  limit: "yes"
  issue: 13
  note: "make signoff (long form), 2026-12-16: the summary of the post-layout lines at this corner (each is listed on its own); it excuses none of them"
- row: B7
  corner: fs
  figure: pex.rows_hold
  view: post-layout
  measured: "no"
  limit: "yes"
  issue: 13
  note: "make signoff (long form), 2026-12-16: the summary of the post-layout lines at this corner (each is listed on its own); it excuses none of them"
- row: B7
  corner: slow
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: "24.14 %"
  limit: "<= 20 %"
  issue: 12
  note: "make signoff (long form), extracted block (Magic nominal RC), 2026-12-16"
- row: B7
  corner: fast
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: "20.56 %"
  limit: "<= 20 %"
  issue: 12
  note: "make signoff (long form), extracted block (Magic nominal RC), 2026-12-16"
- row: B7
  corner: sf
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: "23.4 %"
  limit: "<= 20 %"
  issue: 12
  note: "make signoff (long form), extracted block (Magic nominal RC), 2026-12-16"
- row: B7
  corner: fs
  figure: pex.clk_to_q_degradation
  view: post-layout
  measured: "22.46 %"
  limit: "<= 20 %"
  issue: 12
  note: "make signoff (long form), extracted block (Magic nominal RC), 2026-12-16"
