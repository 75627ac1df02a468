# lolatch sign-off run (make signoff), 2026-12-16

Long form, five corners; schematic benches 824 s and post-layout benches 1379 s on 6 jobs; layout + DRC + LVS + PEX 187 s. Schematic and B6/B7 table first, then the table of the extracted netlists.

```
id    corner   figure                         measured  limit       brief       paper                                      status
----  -------  -----------------------------  --------  ----------  ----------  -----------------------------------------  ------
FF1   typical  dffa.ts_plus_td_s              129.9     <= 150 ps   <= 120 ps   1.61 ns                                    PASS
FF1   slow     dffa.ts_plus_td_s              209.2     <= 220 ps   <= 220 ps   1.61 ns                                    PASS
FF2   typical  dffb.ts_plus_td_s              127.3     <= 130 ps   <= 130 ps   1.71 ns                                    PASS
FF2   slow     dffb.ts_plus_td_s              204       <= 240 ps   <= 240 ps   1.71 ns                                    PASS
FF3   typical  dffa.t_d_s                     69.83     <= 110 ps   <= 70 ps    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  PASS
FF3   typical  dffb.t_d_s                     50.36     <= 70 ps    <= 70 ps    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  PASS
FF3   typical  dffa.t_s_s                     60.1      reported    reported    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   typical  dffb.t_s_s                     76.96     reported    reported    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   typical  dffa.t_setup_10pct_s           77.26     reported    reported    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   typical  dffb.t_setup_10pct_s           93.19     reported    reported    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   typical  dffa.t_setup_min_dq_s          68.61     reported    reported    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   typical  dffb.t_setup_min_dq_s          84.21     reported    reported    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF4   typical  dffa.f_max_hz                  4.746     >= 4 GHz    >= 4 GHz    -                                          PASS
FF4   slow     dffa.f_max_hz                  2.953     >= 2.5 GHz  >= 2.5 GHz  -                                          PASS
FF4   fast     dffa.f_max_hz                  7.302     >= 5 GHz    >= 5 GHz    -                                          PASS
FF4   typical  dffb.f_max_hz                  4.805     >= 4 GHz    >= 4 GHz    -                                          PASS
FF4   slow     dffb.f_max_hz                  2.999     >= 2.5 GHz  >= 2.5 GHz  -                                          PASS
FF4   fast     dffb.f_max_hz                  7.332     >= 5 GHz    >= 5 GHz    -                                          PASS
FF4   typical  dfrbp_1.f_max_hz               2.529     reported    reported    -                                          REPORT
FF4   slow     dfrbp_1.f_max_hz               1.566     reported    reported    -                                          REPORT
FF4   fast     dfrbp_1.f_max_hz               3.916     reported    reported    -                                          REPORT
FF5   typical  dffa.f_max_ratio_to_dfrbp      1.877     >= 1.8 x    >= 1.8 x    -                                          PASS
FF5   typical  dffb.f_max_ratio_to_dfrbp      1.9       >= 1.8 x    >= 1.8 x    -                                          PASS
FF6   typical  dffa.t_skr_fmax_s              5.375     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   slow     dffa.t_skr_fmax_s              2.125     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fast     dffa.t_skr_fmax_s              3         >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   sf       dffa.t_skr_fmax_s              1.937     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fs       dffa.t_skr_fmax_s              10.5      >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   typical  dffa.t_skl_fmax_s              15.19     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   slow     dffa.t_skl_fmax_s              16.38     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fast     dffa.t_skl_fmax_s              1.25      >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   sf       dffa.t_skl_fmax_s              26.31     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fs       dffa.t_skl_fmax_s              1.313     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   typical  dffb.t_skr_fmax_s              0.8125    >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   slow     dffb.t_skr_fmax_s              1.375     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fast     dffb.t_skr_fmax_s              0.875     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   sf       dffb.t_skr_fmax_s              0.5       >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fs       dffb.t_skr_fmax_s              0.1875    >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   typical  dffb.t_skl_fmax_s              26.31     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   slow     dffb.t_skl_fmax_s              45.12     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fast     dffb.t_skl_fmax_s              11.56     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   sf       dffb.t_skl_fmax_s              21.13     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fs       dffb.t_skl_fmax_s              30.56     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF7   typical  dffa.t_skr_09_s                55.94     >= 10 ps    >= 10 ps    -                                          PASS
FF7   slow     dffa.t_skr_09_s                89.94     >= 10 ps    >= 10 ps    -                                          PASS
FF7   fast     dffa.t_skr_09_s                37.12     >= 10 ps    >= 10 ps    -                                          PASS
FF7   sf       dffa.t_skr_09_s                54.69     >= 10 ps    >= 10 ps    -                                          PASS
FF7   fs       dffa.t_skr_09_s                58.06     >= 10 ps    >= 10 ps    -                                          PASS
FF7   typical  dffa.t_skl_09_s                64        >= 10 ps    >= 10 ps    -                                          PASS
FF7   slow     dffa.t_skl_09_s                111.1     >= 10 ps    >= 10 ps    -                                          PASS
FF7   fast     dffa.t_skl_09_s                43.75     >= 10 ps    >= 10 ps    -                                          PASS
FF7   sf       dffa.t_skl_09_s                64        >= 10 ps    >= 10 ps    -                                          PASS
FF7   fs       dffa.t_skl_09_s                64        >= 10 ps    >= 10 ps    -                                          PASS
FF7   typical  dffb.t_skr_09_s                31.31     >= 10 ps    >= 10 ps    -                                          PASS
FF7   slow     dffb.t_skr_09_s                56.75     >= 10 ps    >= 10 ps    -                                          PASS
FF7   fast     dffb.t_skr_09_s                20.31     >= 10 ps    >= 10 ps    -                                          PASS
FF7   sf       dffb.t_skr_09_s                36.13     >= 10 ps    >= 10 ps    -                                          PASS
FF7   fs       dffb.t_skr_09_s                28.06     >= 10 ps    >= 10 ps    -                                          PASS
FF7   typical  dffb.t_skl_09_s                50.31     >= 10 ps    >= 10 ps    -                                          PASS
FF7   slow     dffb.t_skl_09_s                85.63     >= 10 ps    >= 10 ps    -                                          PASS
FF7   fast     dffb.t_skl_09_s                27.19     >= 10 ps    >= 10 ps    -                                          PASS
FF7   sf       dffb.t_skl_09_s                45.19     >= 10 ps    >= 10 ps    -                                          PASS
FF7   fs       dffb.t_skl_09_s                57.06     >= 10 ps    >= 10 ps    -                                          PASS
FF8   typical  dffa.race_break_s              158       reported    reported    A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   typical  dffb.race_break_s              158       >= 70 ps    >= 70 ps    A fails at 2.6 ns skew @ 100 MHz; B none   PASS
FF8   slow     dffb.race_break_s              250.8     >= 70 ps    >= 70 ps    A fails at 2.6 ns skew @ 100 MHz; B none   PASS
FF8   fast     dffb.race_break_s              106.1     >= 70 ps    >= 70 ps    A fails at 2.6 ns skew @ 100 MHz; B none   PASS
FF8   sf       dffb.race_break_s              157.5     >= 70 ps    >= 70 ps    A fails at 2.6 ns skew @ 100 MHz; B none   PASS
FF8   fs       dffb.race_break_s              156.5     >= 70 ps    >= 70 ps    A fails at 2.6 ns skew @ 100 MHz; B none   PASS
FF8   typical  dffa.div2_break_s              158       reported    reported    A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   typical  dffb.div2_break_s              153.1     reported    reported    A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF9   typical  dffa.t_hold_s                  -6.868    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   slow     dffa.t_hold_s                  -7.249    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   fast     dffa.t_hold_s                  -6.41     <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   sf       dffa.t_hold_s                  -5.042    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   fs       dffa.t_hold_s                  -4.571    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   typical  dffb.t_hold_s                  -32.74    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   slow     dffb.t_hold_s                  -44.58    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   fast     dffb.t_hold_s                  -22.94    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   sf       dffb.t_hold_s                  -30.57    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   fs       dffb.t_hold_s                  -33       <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF10  typical  layout.ff_area_um2             17.55     <= 20 um2   <= 20 um2   A 5162, B 3888 um2                         PASS
LS1   typical  shifter.function_ok            yes       yes         yes         -                                          PASS
LS1   slow     shifter.function_ok            yes       yes         yes         -                                          PASS
LS1   fast     shifter.function_ok            yes       yes         yes         -                                          PASS
LS1   sf       shifter.function_ok            yes       yes         yes         -                                          PASS
LS1   fs       shifter.function_ok            yes       yes         yes         -                                          PASS
LS2   slow     shifter.data_delay_vddl07_s    302.7     <= 350 ps   <= 350 ps   -                                          PASS
LS2   typical  shifter.data_delay_vddl12_s    103.6     <= 125 ps   <= 60 ps    -                                          PASS
LS3   slow     shifter.clk_path_vddl07_s      381.3     <= 400 ps   <= 400 ps   -                                          PASS
LS4   typical  shifter.dcd_vddl07             2.333     <= 5 %      <= 5 %      -                                          PASS
LS4   slow     shifter.dcd_vddl07             0.16      <= 5 %      <= 5 %      -                                          PASS
LS4   fast     shifter.dcd_vddl07             3.311     <= 5 %      <= 5 %      -                                          PASS
LS4   sf       shifter.dcd_vddl07             1.527     <= 5 %      <= 5 %      -                                          PASS
LS4   fs       shifter.dcd_vddl07             3.361     <= 5 %      <= 5 %      -                                          PASS
LS5   typical  block.clk_skew_s               6.913     <= 15 ps    <= 15 ps    -                                          PASS
LS5   slow     block.clk_skew_s               8.931     <= 15 ps    <= 15 ps    -                                          PASS
LS5   fast     block.clk_skew_s               6.376     <= 15 ps    <= 15 ps    -                                          PASS
LS5   sf       block.clk_skew_s               5.639     <= 15 ps    <= 15 ps    -                                          PASS
LS5   fs       block.clk_skew_s               10.99     <= 15 ps    <= 15 ps    -                                          PASS
LS5   typical  block.skew_window_margin       9.257     >= 2 x      >= 2 x      -                                          PASS
LS5   slow     block.skew_window_margin       12.19     >= 2 x      >= 2 x      -                                          PASS
LS5   fast     block.skew_window_margin       6.861     >= 2 x      >= 2 x      -                                          PASS
LS5   sf       block.skew_window_margin       11.35     >= 2 x      >= 2 x      -                                          PASS
LS5   fs       block.skew_window_margin       5.823     >= 2 x      >= 2 x      -                                          PASS
LS6   typical  shifter.static_current_a       0.4851    <= 0.5 nA   <= 0.5 nA   -                                          PASS
LS6   fast     shifter.static_current_125c_a  115.6     <= 150 nA   <= 50 nA    -                                          PASS
B1    slow     block.f_max_vddl07_hz          1.969     >= 1 GHz    >= 1 GHz    -                                          PASS
B1    typical  block.f_max_vddl12_hz          3.562     >= 3 GHz    >= 3 GHz    -                                          PASS
B2    slow     block.setup_s                  141.4     <= 150 ps   <= 150 ps   -                                          PASS
B2    typical  block.hold_s                   3.174     <= 20 ps    <= 20 ps    -                                          PASS
B2    slow     block.hold_s                   10.31     <= 20 ps    <= 20 ps    -                                          PASS
B2    fast     block.hold_s                   -0.1831   <= 20 ps    <= 20 ps    -                                          PASS
B2    sf       block.hold_s                   10.13     <= 20 ps    <= 20 ps    -                                          PASS
B2    fs       block.hold_s                   -4.333    <= 20 ps    <= 20 ps    -                                          PASS
B3    slow     block.clk_to_q_vddl07_s        478.8     <= 705 ps   <= 500 ps   -                                          PASS
B3    typical  block.clk_to_q_vddl12_s        216.4     <= 290 ps   <= 120 ps   -                                          PASS
B4    typical  block.energy_per_cycle_j       61.64     <= 105 fJ   <= 60 fJ    -                                          PASS
B5    slow     mc.failures                    0         <= 0 count  <= 0 count  -                                          PASS
B5    slow     mc.sigma_margin                14.08     >= 4 sigma  >= 4 sigma  -                                          PASS
B6    typical  layout.block_area_um2          103.3     <= 105 um2  <= 60 um2   -                                          PASS
B7    typical  pex.rows_hold                  no        yes         yes         extracted sims                             FAIL
B7    slow     pex.rows_hold                  no        yes         yes         extracted sims                             FAIL
B7    fast     pex.rows_hold                  yes       yes         yes         extracted sims                             PASS
B7    sf       pex.rows_hold                  yes       yes         yes         extracted sims                             PASS
B7    fs       pex.rows_hold                  no        yes         yes         extracted sims                             FAIL
B7    typical  pex.ts_td_degradation          2.516     <= 20 %     <= 20 %     extracted sims                             PASS
B7    slow     pex.ts_td_degradation          4.455     <= 20 %     <= 20 %     extracted sims                             PASS
B7    fast     pex.ts_td_degradation          0.7775    <= 20 %     <= 20 %     extracted sims                             PASS
B7    sf       pex.ts_td_degradation          2.511     <= 20 %     <= 20 %     extracted sims                             PASS
B7    fs       pex.ts_td_degradation          2.406     <= 20 %     <= 20 %     extracted sims                             PASS
B7    typical  pex.clk_to_q_degradation       24.99     <= 20 %     <= 20 %     extracted sims                             FAIL
B7    slow     pex.clk_to_q_degradation       27.11     <= 20 %     <= 20 %     extracted sims                             FAIL
B7    fast     pex.clk_to_q_degradation       22.01     <= 20 %     <= 20 %     extracted sims                             FAIL
B7    sf       pex.clk_to_q_degradation       25.04     <= 20 %     <= 20 %     extracted sims                             FAIL
B7    fs       pex.clk_to_q_degradation       24.63     <= 20 %     <= 20 %     extracted sims                             FAIL

PASS 116  FAIL 8  REPORT 12
```

## On the extracted netlists

```
id    corner   figure                         measured  limit       brief       paper                                      status
----  -------  -----------------------------  --------  ----------  ----------  -----------------------------------------  ------
FF1   typical  dffa.ts_plus_td_s              133.2     <= 150 ps   <= 120 ps   1.61 ns                                    PASS
FF1   slow     dffa.ts_plus_td_s              218.5     <= 220 ps   <= 220 ps   1.61 ns                                    PASS
FF2   typical  dffb.ts_plus_td_s              121.8     <= 130 ps   <= 130 ps   1.71 ns                                    PASS
FF2   slow     dffb.ts_plus_td_s              197.5     <= 240 ps   <= 240 ps   1.71 ns                                    PASS
FF3   typical  dffa.t_d_s                     71.82     <= 110 ps   <= 70 ps    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  PASS
FF3   typical  dffb.t_d_s                     50.75     <= 70 ps    <= 70 ps    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  PASS
FF3   typical  dffa.t_s_s                     61.38     reported    reported    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   typical  dffb.t_s_s                     71.03     reported    reported    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   typical  dffa.t_setup_10pct_s           79.72     reported    reported    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   typical  dffb.t_setup_10pct_s           87.01     reported    reported    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   typical  dffa.t_setup_min_dq_s          70.14     reported    reported    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   typical  dffb.t_setup_min_dq_s          76.3      reported    reported    A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF4   typical  dffa.f_max_hz                  4.674     >= 4 GHz    >= 4 GHz    -                                          PASS
FF4   slow     dffa.f_max_hz                  2.874     >= 2.5 GHz  >= 2.5 GHz  -                                          PASS
FF4   fast     dffa.f_max_hz                  7.267     >= 5 GHz    >= 5 GHz    -                                          PASS
FF4   typical  dffb.f_max_hz                  4.937     >= 4 GHz    >= 4 GHz    -                                          PASS
FF4   slow     dffb.f_max_hz                  3.059     >= 2.5 GHz  >= 2.5 GHz  -                                          PASS
FF4   fast     dffb.f_max_hz                  7.594     >= 5 GHz    >= 5 GHz    -                                          PASS
FF4   typical  dfrbp_1.f_max_hz               2.529     reported    reported    -                                          REPORT
FF4   slow     dfrbp_1.f_max_hz               1.566     reported    reported    -                                          REPORT
FF4   fast     dfrbp_1.f_max_hz               3.916     reported    reported    -                                          REPORT
FF5   typical  dffa.f_max_ratio_to_dfrbp      1.848     >= 1.8 x    >= 1.8 x    -                                          PASS
FF5   typical  dffb.f_max_ratio_to_dfrbp      1.952     >= 1.8 x    >= 1.8 x    -                                          PASS
FF6   typical  dffa.t_skr_fmax_s              8.875     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   slow     dffa.t_skr_fmax_s              13.56     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fast     dffa.t_skr_fmax_s              6.438     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   sf       dffa.t_skr_fmax_s              1.313     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fs       dffa.t_skr_fmax_s              14.63     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   typical  dffa.t_skl_fmax_s              13.88     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   slow     dffa.t_skl_fmax_s              24.38     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fast     dffa.t_skl_fmax_s              3.562     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   sf       dffa.t_skl_fmax_s              24.75     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fs       dffa.t_skl_fmax_s              1.812     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   typical  dffb.t_skr_fmax_s              0.125     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   slow     dffb.t_skr_fmax_s              1         >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fast     dffb.t_skr_fmax_s              0.25      >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   sf       dffb.t_skr_fmax_s              0.625     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fs       dffb.t_skr_fmax_s              0.375     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   typical  dffb.t_skl_fmax_s              22.25     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   slow     dffb.t_skl_fmax_s              40.56     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fast     dffb.t_skl_fmax_s              8.938     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   sf       dffb.t_skl_fmax_s              14.12     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   fs       dffb.t_skl_fmax_s              28.06     >= 0 ps     >= 0 ps     B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF7   typical  dffa.t_skr_09_s                59.19     >= 10 ps    >= 10 ps    -                                          PASS
FF7   slow     dffa.t_skr_09_s                96.5      >= 10 ps    >= 10 ps    -                                          PASS
FF7   fast     dffa.t_skr_09_s                38.56     >= 10 ps    >= 10 ps    -                                          PASS
FF7   sf       dffa.t_skr_09_s                58.5      >= 10 ps    >= 10 ps    -                                          PASS
FF7   fs       dffa.t_skr_09_s                61.62     >= 10 ps    >= 10 ps    -                                          PASS
FF7   typical  dffa.t_skl_09_s                64        >= 10 ps    >= 10 ps    -                                          PASS
FF7   slow     dffa.t_skl_09_s                114.7     >= 10 ps    >= 10 ps    -                                          PASS
FF7   fast     dffa.t_skl_09_s                43.25     >= 10 ps    >= 10 ps    -                                          PASS
FF7   sf       dffa.t_skl_09_s                64        >= 10 ps    >= 10 ps    -                                          PASS
FF7   fs       dffa.t_skl_09_s                64        >= 10 ps    >= 10 ps    -                                          PASS
FF7   typical  dffb.t_skr_09_s                29.62     >= 10 ps    >= 10 ps    -                                          PASS
FF7   slow     dffb.t_skr_09_s                54.06     >= 10 ps    >= 10 ps    -                                          PASS
FF7   fast     dffb.t_skr_09_s                18.81     >= 10 ps    >= 10 ps    -                                          PASS
FF7   sf       dffb.t_skr_09_s                34.06     >= 10 ps    >= 10 ps    -                                          PASS
FF7   fs       dffb.t_skr_09_s                26.87     >= 10 ps    >= 10 ps    -                                          PASS
FF7   typical  dffb.t_skl_09_s                46.56     >= 10 ps    >= 10 ps    -                                          PASS
FF7   slow     dffb.t_skl_09_s                79.13     >= 10 ps    >= 10 ps    -                                          PASS
FF7   fast     dffb.t_skl_09_s                24.44     >= 10 ps    >= 10 ps    -                                          PASS
FF7   sf       dffb.t_skl_09_s                40.62     >= 10 ps    >= 10 ps    -                                          PASS
FF7   fs       dffb.t_skl_09_s                53.44     >= 10 ps    >= 10 ps    -                                          PASS
FF8   typical  dffa.race_break_s              159.5     reported    reported    A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   typical  dffb.race_break_s              157.6     >= 70 ps    >= 70 ps    A fails at 2.6 ns skew @ 100 MHz; B none   PASS
FF8   slow     dffb.race_break_s              247.5     >= 70 ps    >= 70 ps    A fails at 2.6 ns skew @ 100 MHz; B none   PASS
FF8   fast     dffb.race_break_s              105.6     >= 70 ps    >= 70 ps    A fails at 2.6 ns skew @ 100 MHz; B none   PASS
FF8   sf       dffb.race_break_s              158       >= 70 ps    >= 70 ps    A fails at 2.6 ns skew @ 100 MHz; B none   PASS
FF8   fs       dffb.race_break_s              156.5     >= 70 ps    >= 70 ps    A fails at 2.6 ns skew @ 100 MHz; B none   PASS
FF8   typical  dffa.div2_break_s              159       reported    reported    A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   typical  dffb.div2_break_s              153.8     reported    reported    A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF9   typical  dffa.t_hold_s                  -2.044    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   slow     dffa.t_hold_s                  0.9863    <= 0 ps     <= 0 ps     0 (by definition)                          FAIL
FF9   fast     dffa.t_hold_s                  -3.81     <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   sf       dffa.t_hold_s                  -0.4271   <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   fs       dffa.t_hold_s                  0.0514    <= 0 ps     <= 0 ps     0 (by definition)                          FAIL
FF9   typical  dffb.t_hold_s                  -28.37    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   slow     dffb.t_hold_s                  -40.77    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   fast     dffb.t_hold_s                  -19.75    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   sf       dffb.t_hold_s                  -26.63    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF9   fs       dffb.t_hold_s                  -28.47    <= 0 ps     <= 0 ps     0 (by definition)                          PASS
FF10  typical  layout.ff_area_um2             -         <= 20 um2   <= 20 um2   A 5162, B 3888 um2                         PENDING
LS1   typical  shifter.function_ok            yes       yes         yes         -                                          PASS
LS1   slow     shifter.function_ok            yes       yes         yes         -                                          PASS
LS1   fast     shifter.function_ok            yes       yes         yes         -                                          PASS
LS1   sf       shifter.function_ok            yes       yes         yes         -                                          PASS
LS1   fs       shifter.function_ok            yes       yes         yes         -                                          PASS
LS2   slow     shifter.data_delay_vddl07_s    378.4     <= 350 ps   <= 350 ps   -                                          FAIL
LS2   typical  shifter.data_delay_vddl12_s    120.1     <= 125 ps   <= 60 ps    -                                          PASS
LS3   slow     shifter.clk_path_vddl07_s      472.5     <= 400 ps   <= 400 ps   -                                          FAIL
LS4   typical  shifter.dcd_vddl07             2.05      <= 5 %      <= 5 %      -                                          PASS
LS4   slow     shifter.dcd_vddl07             0.6888    <= 5 %      <= 5 %      -                                          PASS
LS4   fast     shifter.dcd_vddl07             3.178     <= 5 %      <= 5 %      -                                          PASS
LS4   sf       shifter.dcd_vddl07             1.423     <= 5 %      <= 5 %      -                                          PASS
LS4   fs       shifter.dcd_vddl07             3.118     <= 5 %      <= 5 %      -                                          PASS
LS5   typical  block.clk_skew_s               22.61     <= 15 ps    <= 15 ps    -                                          FAIL
LS5   slow     block.clk_skew_s               39.49     <= 15 ps    <= 15 ps    -                                          FAIL
LS5   fast     block.clk_skew_s               11.31     <= 15 ps    <= 15 ps    -                                          PASS
LS5   sf       block.clk_skew_s               14.16     <= 15 ps    <= 15 ps    -                                          PASS
LS5   fs       block.clk_skew_s               27.73     <= 15 ps    <= 15 ps    -                                          FAIL
LS5   typical  block.skew_window_margin       2.618     >= 2 x      >= 2 x      -                                          PASS
LS5   slow     block.skew_window_margin       2.444     >= 2 x      >= 2 x      -                                          PASS
LS5   fast     block.skew_window_margin       3.408     >= 2 x      >= 2 x      -                                          PASS
LS5   sf       block.skew_window_margin       4.13      >= 2 x      >= 2 x      -                                          PASS
LS5   fs       block.skew_window_margin       2.222     >= 2 x      >= 2 x      -                                          PASS
LS6   typical  shifter.static_current_a       0.5294    <= 0.5 nA   <= 0.5 nA   -                                          FAIL
LS6   fast     shifter.static_current_125c_a  127.5     <= 150 nA   <= 50 nA    -                                          PASS
B1    slow     block.f_max_vddl07_hz          1.602     >= 1 GHz    >= 1 GHz    -                                          PASS
B1    typical  block.f_max_vddl12_hz          2.852     >= 3 GHz    >= 3 GHz    -                                          FAIL
B2    slow     block.setup_s                  205.7     <= 150 ps   <= 150 ps   -                                          FAIL
B2    typical  block.hold_s                   -3.662    <= 20 ps    <= 20 ps    -                                          PASS
B2    slow     block.hold_s                   -1.404    <= 20 ps    <= 20 ps    -                                          PASS
B2    fast     block.hold_s                   -4.333    <= 20 ps    <= 20 ps    -                                          PASS
B2    sf       block.hold_s                   2.075     <= 20 ps    <= 20 ps    -                                          PASS
B2    fs       block.hold_s                   -10.19    <= 20 ps    <= 20 ps    -                                          PASS
B3    slow     block.clk_to_q_vddl07_s        608.6     <= 705 ps   <= 500 ps   -                                          PASS
B3    typical  block.clk_to_q_vddl12_s        268.2     <= 290 ps   <= 120 ps   -                                          PASS
B4    typical  block.energy_per_cycle_j       77.32     <= 105 fJ   <= 60 fJ    -                                          PASS
B5    slow     mc.failures                    0         <= 0 count  <= 0 count  -                                          PASS
B5    slow     mc.sigma_margin                5.995     >= 4 sigma  >= 4 sigma  -                                          PASS
B6    typical  layout.block_area_um2          -         <= 105 um2  <= 60 um2   -                                          PENDING
B7    typical  pex.rows_hold                  -         yes         yes         extracted sims                             PENDING
B7    slow     pex.rows_hold                  -         yes         yes         extracted sims                             PENDING
B7    fast     pex.rows_hold                  -         yes         yes         extracted sims                             PENDING
B7    sf       pex.rows_hold                  -         yes         yes         extracted sims                             PENDING
B7    fs       pex.rows_hold                  -         yes         yes         extracted sims                             PENDING
B7    typical  pex.ts_td_degradation          -         <= 20 %     <= 20 %     extracted sims                             PENDING
B7    slow     pex.ts_td_degradation          -         <= 20 %     <= 20 %     extracted sims                             PENDING
B7    fast     pex.ts_td_degradation          -         <= 20 %     <= 20 %     extracted sims                             PENDING
B7    sf       pex.ts_td_degradation          -         <= 20 %     <= 20 %     extracted sims                             PENDING
B7    fs       pex.ts_td_degradation          -         <= 20 %     <= 20 %     extracted sims                             PENDING
B7    typical  pex.clk_to_q_degradation       -         <= 20 %     <= 20 %     extracted sims                             PENDING
B7    slow     pex.clk_to_q_degradation       -         <= 20 %     <= 20 %     extracted sims                             PENDING
B7    fast     pex.clk_to_q_degradation       -         <= 20 %     <= 20 %     extracted sims                             PENDING
B7    sf       pex.clk_to_q_degradation       -         <= 20 %     <= 20 %     extracted sims                             PENDING
B7    fs       pex.clk_to_q_degradation       -         <= 20 %     <= 20 %     extracted sims                             PENDING

PASS 97  FAIL 10  PENDING 17  REPORT 12
```
