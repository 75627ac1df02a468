# lolatch sign-off record

Written by `lolatch record` (the last step of `make signoff`) from the run's lines (`docs/reports/signoff_lines.json`); margins in `docs/margins.md`.

- commit: `3819610bd0d707d5bce97dbbd38fa245f79f8f12`, run 2026-12-17 11:46:56, form long, 3 jobs, benches 3625 s
- corners: typical (mos_tt, 27 °C, VDD 1.2 V); slow (mos_ss, 125 °C, VDD 1.08 V); fast (mos_ff, -40 °C, VDD 1.32 V); sf (mos_sf, 27 °C, VDD 1.2 V); fs (mos_fs, 27 °C, VDD 1.2 V)
- post-layout, each corner on its RC corner (spec `rc_corners`): typical on `ngspice()`, sf on `ngspice()`, fs on `ngspice()`, slow on `ngspice(hrhc)`, fast on `ngspice(lrlc)`
- lines: PASS 198, FAIL 33, REPORT 24, NOT BUILT 25
- layout (`make layout drc lvs pex` on the same tree): block 59.875 um2, flip-flop 18.808 um2; DRC (kit deck, full): lolatch 0, lolatch_c2inv 0, lolatch_clkgen 0, lolatch_dffa 0, lolatch_dffb 0, lolatch_inv 0, lolatch_ls 0, lolatch_tg 0 errors; LVS KLayout all match, Netgen all match

## Monte Carlo (B5)

- in the check: 30 samples, seeds 1000..1029 (sample i: seed 1000 + i), mos_ss_mismatch at the slow corner, VDDL 0.7 V; schematic and extracted (slow on its RC corner):
  - schematic slow: mc.failures 0 (PASS)
  - schematic slow: mc.sigma_margin 21.15 (PASS)
  - post-layout slow: mc.failures 0 (PASS)
  - post-layout slow: mc.sigma_margin 6.838 (PASS)
- `make mc-long`: 3000 samples, extracted on RC `ngspice(hrhc)`, seeds 1000..3999: 0 failures, yield 100.00 % (95 % lower bound 99.90 %), clk_l -> q mean 377.3 ps, sigma 15.49 ps, max 463.6 ps, 7.9 sigma to the limit

## The list (spec/known_failures.yaml): 58 entries

Shown out of reach (27): each with its analysis and three attempts; best figure of the attempts:

- FF1 dffa.ts_plus_td_s at typical, schematic: measured 134.6 ps, limit <= 120 ps, best 126.6 ps; analysis `docs/bounds.md#FF1 and FF5: DFFA's speed on the paper's bench`
- FF1 dffa.ts_plus_td_s at typical, post-layout: measured 144.6 ps, limit <= 120 ps, best 130.5 ps; analysis `docs/bounds.md#FF1 and FF5: DFFA's speed on the paper's bench`
- FF8 dffb.race_break_s at typical, schematic: measured 158 ps, limit >= T/4 (dffb.race_period_s), best 161.5 ps; analysis `docs/hand_analysis.md#6. FF8: DFFB's race in the divide-by-two loop is bounded by T_min, below the brief's T/4`
- FF8 dffb.race_break_s at slow, schematic: measured 250.8 ps, limit >= T/4 (dffb.race_period_s), best 253.5 ps; analysis `docs/hand_analysis.md#6. FF8: DFFB's race in the divide-by-two loop is bounded by T_min, below the brief's T/4`
- FF8 dffb.race_break_s at fast, schematic: measured 106.1 ps, limit >= T/4 (dffb.race_period_s), best 107.9 ps; analysis `docs/hand_analysis.md#6. FF8: DFFB's race in the divide-by-two loop is bounded by T_min, below the brief's T/4`
- FF8 dffb.race_break_s at sf, schematic: measured 157.5 ps, limit >= T/4 (dffb.race_period_s), best 162 ps; analysis `docs/hand_analysis.md#6. FF8: DFFB's race in the divide-by-two loop is bounded by T_min, below the brief's T/4`
- FF8 dffb.race_break_s at fs, schematic: measured 156.5 ps, limit >= T/4 (dffb.race_period_s), best 160.2 ps; analysis `docs/hand_analysis.md#6. FF8: DFFB's race in the divide-by-two loop is bounded by T_min, below the brief's T/4`
- FF8 dffb.race_break_s at typical, post-layout: measured 157.6 ps, limit >= T/4 (dffb.race_period_s), best 161.9 ps; analysis `docs/hand_analysis.md#6. FF8: DFFB's race in the divide-by-two loop is bounded by T_min, below the brief's T/4`
- FF8 dffb.race_break_s at slow, post-layout: measured 250.4 ps, limit >= T/4 (dffb.race_period_s), best 259 ps; analysis `docs/hand_analysis.md#6. FF8: DFFB's race in the divide-by-two loop is bounded by T_min, below the brief's T/4`
- FF8 dffb.race_break_s at fast, post-layout: measured 104.4 ps, limit >= T/4 (dffb.race_period_s), best 106.6 ps; analysis `docs/hand_analysis.md#6. FF8: DFFB's race in the divide-by-two loop is bounded by T_min, below the brief's T/4`
- FF8 dffb.race_break_s at sf, post-layout: measured 158 ps, limit >= T/4 (dffb.race_period_s), best 163.2 ps; analysis `docs/hand_analysis.md#6. FF8: DFFB's race in the divide-by-two loop is bounded by T_min, below the brief's T/4`
- FF8 dffb.race_break_s at fs, post-layout: measured 156.5 ps, limit >= T/4 (dffb.race_period_s), best 160.7 ps; analysis `docs/hand_analysis.md#6. FF8: DFFB's race in the divide-by-two loop is bounded by T_min, below the brief's T/4`
- LS5 block.clk_skew_s at fast, schematic: measured 17.19 ps, limit <= 15 ps, best 12.72 ps; analysis `docs/bounds.md#LS5 and B2: the generator's two clock edges against the capture edge`
- LS5 block.skew_window_margin at fast, schematic: measured 1.807 x, limit >= 2 x, best 2.589 x; analysis `docs/bounds.md#LS5 and B2: the generator's two clock edges against the capture edge`
- LS5 block.clk_skew_s at fs, schematic: measured 18.97 ps, limit <= 15 ps, best 14.62 ps; analysis `docs/bounds.md#LS5 and B2: the generator's two clock edges against the capture edge`
- LS5 block.clk_skew_s at fs, post-layout: measured 18.49 ps, limit <= 15 ps, best 10.15 ps; analysis `docs/bounds.md#LS5 and B2: the generator's two clock edges against the capture edge`
- LS6 shifter.static_current_a at typical, schematic: measured 0.7829 nA, limit <= 0.5 nA, best 0.6631 nA; analysis `docs/bounds.md#LS6: leakage at equal drive`
- LS6 shifter.static_current_125c_a at fast, schematic: measured 120.6 nA, limit <= 50 nA, best 120.6 nA; analysis `docs/bounds.md#LS6: leakage at equal drive`
- LS6 shifter.static_current_a at typical, post-layout: measured 1.048 nA, limit <= 0.5 nA, best 1.048 nA; analysis `docs/bounds.md#LS6: leakage at equal drive`
- LS6 shifter.static_current_125c_a at fast, post-layout: measured 259.5 nA, limit <= 50 nA, best 259.5 nA; analysis `docs/bounds.md#LS6: leakage at equal drive`
- B2 block.setup_s at slow, schematic: measured 163.9 ps, limit <= 150 ps, best 163.9 ps; analysis `docs/bounds.md#LS5 and B2: the generator's two clock edges against the capture edge`
- B4 block.energy_per_cycle_j at typical, post-layout: measured 70.98 fJ, limit <= 60 fJ, best 70.2 fJ; analysis `docs/bounds.md#B4 and B7: one device scale for energy, speed and wiring`
- B7 pex.rows_hold at typical, post-layout: measured no, limit yes, best no; analysis `docs/bounds.md#B4 and B7: one device scale for energy, speed and wiring`
- B7 pex.rows_hold at slow, post-layout: measured no, limit yes, best no; analysis `docs/bounds.md#B4 and B7: one device scale for energy, speed and wiring`
- B7 pex.rows_hold at fast, post-layout: measured no, limit yes, best no; analysis `docs/bounds.md#B4 and B7: one device scale for energy, speed and wiring`
- B7 pex.rows_hold at sf, post-layout: measured no, limit yes, best no; analysis `docs/bounds.md#B4 and B7: one device scale for energy, speed and wiring`
- B7 pex.rows_hold at fs, post-layout: measured no, limit yes, best no; analysis `docs/bounds.md#B4 and B7: one device scale for energy, speed and wiring`

Not built (25, phase 2): rows SC1, SC2, SC3, SC4, SC5, SC6, SC7.

Neither met nor shown out of reach (6): FF1 dffa.ts_plus_td_s at slow, post-layout; FF5 dffa.f_max_ratio_to_dfrbp at typical, post-layout; B7 pex.clk_to_q_degradation at typical, post-layout; B7 pex.clk_to_q_degradation at slow, post-layout; B7 pex.clk_to_q_degradation at sf, post-layout; B7 pex.clk_to_q_degradation at fs, post-layout.
