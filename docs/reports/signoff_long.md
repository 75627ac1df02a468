# lolatch sign-off run (`make signoff JOBS=7`: lolatch check --corners all --form long --post-layout), 2026-12-17

Block v1 (commit 9e6d392's circuit and layout) judged under the brief's limits (issue 21). 2026-12-17, form long, corners typical (mos_tt, 27 °C, VDD 1.2 V), slow (mos_ss, 125 °C, VDD 1.08 V), fast (mos_ff, -40 °C, VDD 1.32 V), sf (mos_sf, 27 °C, VDD 1.2 V), fs (mos_fs, 27 °C, VDD 1.2 V); post-layout (Magic R+C, nominal RC) at all five. Layout + DRC + LVS + PEX 180 s; the check (schematic and post-layout benches) about 20 min on 7 jobs of an 8-core machine. One table: every row on its own line per view (schematic, post-layout); NOT BUILT: the scan-mux variant (phase 2). Every FAIL and NOT BUILT line is an entry of spec/known_failures.yaml.

```
id    view         corner   figure                            measured   limit                            brief                                 paper                                      status
----  -----------  -------  --------------------------------  ---------  -------------------------------  ------------------------------------  -----------------------------------------  ------
FF1   schematic    typical  dffa.ts_plus_td_s                 129.9      <= 120 ps                        <= 120 ps                             1.61 ns                                    FAIL
FF1   schematic    slow     dffa.ts_plus_td_s                 209.2      <= 220 ps                        <= 220 ps                             1.61 ns                                    PASS
FF1   post-layout  typical  dffa.ts_plus_td_s                 133.2      <= 120 ps                        <= 120 ps                             1.61 ns                                    FAIL
FF1   post-layout  slow     dffa.ts_plus_td_s                 218.5      <= 220 ps                        <= 220 ps                             1.61 ns                                    PASS
FF2   schematic    typical  dffb.ts_plus_td_s                 127.3      <= 130 ps                        <= 130 ps                             1.71 ns                                    PASS
FF2   schematic    slow     dffb.ts_plus_td_s                 204        <= 240 ps                        <= 240 ps                             1.71 ns                                    PASS
FF2   post-layout  typical  dffb.ts_plus_td_s                 121.8      <= 130 ps                        <= 130 ps                             1.71 ns                                    PASS
FF2   post-layout  slow     dffb.ts_plus_td_s                 197.5      <= 240 ps                        <= 240 ps                             1.71 ns                                    PASS
FF3   schematic    typical  dffa.t_d_s                        69.83      <= 70 ps                         <= 70 ps                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  PASS
FF3   schematic    typical  dffb.t_d_s                        50.36      <= 70 ps                         <= 70 ps                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  PASS
FF3   schematic    typical  dffa.t_s_s                        60.1       reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   schematic    typical  dffb.t_s_s                        76.96      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   schematic    typical  dffa.t_setup_10pct_s              77.26      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   schematic    typical  dffb.t_setup_10pct_s              93.19      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   schematic    typical  dffa.t_setup_min_dq_s             68.61      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   schematic    typical  dffb.t_setup_min_dq_s             84.21      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   post-layout  typical  dffa.t_d_s                        71.82      <= 70 ps                         <= 70 ps                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  FAIL
FF3   post-layout  typical  dffb.t_d_s                        50.75      <= 70 ps                         <= 70 ps                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  PASS
FF3   post-layout  typical  dffa.t_s_s                        61.38      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   post-layout  typical  dffb.t_s_s                        71.03      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   post-layout  typical  dffa.t_setup_10pct_s              79.72      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   post-layout  typical  dffb.t_setup_10pct_s              87.01      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   post-layout  typical  dffa.t_setup_min_dq_s             70.14      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   post-layout  typical  dffb.t_setup_min_dq_s             76.3       reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF4   schematic    typical  dffa.f_max_hz                     4.746      >= 4 GHz                         >= 4 GHz                              -                                          PASS
FF4   schematic    slow     dffa.f_max_hz                     2.953      >= 2.5 GHz                       >= 2.5 GHz                            -                                          PASS
FF4   schematic    fast     dffa.f_max_hz                     7.302      >= 5 GHz                         >= 5 GHz                              -                                          PASS
FF4   schematic    typical  dffb.f_max_hz                     4.805      >= 4 GHz                         >= 4 GHz                              -                                          PASS
FF4   schematic    slow     dffb.f_max_hz                     2.999      >= 2.5 GHz                       >= 2.5 GHz                            -                                          PASS
FF4   schematic    fast     dffb.f_max_hz                     7.332      >= 5 GHz                         >= 5 GHz                              -                                          PASS
FF4   schematic    typical  dfrbp_1.f_max_hz                  2.529      reported                         reported                              -                                          REPORT
FF4   schematic    slow     dfrbp_1.f_max_hz                  1.566      reported                         reported                              -                                          REPORT
FF4   schematic    fast     dfrbp_1.f_max_hz                  3.916      reported                         reported                              -                                          REPORT
FF4   post-layout  typical  dffa.f_max_hz                     4.674      >= 4 GHz                         >= 4 GHz                              -                                          PASS
FF4   post-layout  slow     dffa.f_max_hz                     2.874      >= 2.5 GHz                       >= 2.5 GHz                            -                                          PASS
FF4   post-layout  fast     dffa.f_max_hz                     7.267      >= 5 GHz                         >= 5 GHz                              -                                          PASS
FF4   post-layout  typical  dffb.f_max_hz                     4.937      >= 4 GHz                         >= 4 GHz                              -                                          PASS
FF4   post-layout  slow     dffb.f_max_hz                     3.059      >= 2.5 GHz                       >= 2.5 GHz                            -                                          PASS
FF4   post-layout  fast     dffb.f_max_hz                     7.594      >= 5 GHz                         >= 5 GHz                              -                                          PASS
FF4   post-layout  typical  dfrbp_1.f_max_hz                  2.529      reported                         reported                              -                                          REPORT
FF4   post-layout  slow     dfrbp_1.f_max_hz                  1.566      reported                         reported                              -                                          REPORT
FF4   post-layout  fast     dfrbp_1.f_max_hz                  3.916      reported                         reported                              -                                          REPORT
FF5   schematic    typical  dffa.f_max_ratio_to_dfrbp         1.877      >= 1.8 x                         >= 1.8 x                              -                                          PASS
FF5   schematic    typical  dffb.f_max_ratio_to_dfrbp         1.9        >= 1.8 x                         >= 1.8 x                              -                                          PASS
FF5   post-layout  typical  dffa.f_max_ratio_to_dfrbp         1.848      >= 1.8 x                         >= 1.8 x                              -                                          PASS
FF5   post-layout  typical  dffb.f_max_ratio_to_dfrbp         1.952      >= 1.8 x                         >= 1.8 x                              -                                          PASS
FF6   schematic    typical  dffa.t_skr_fmax_s                 5.375      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    slow     dffa.t_skr_fmax_s                 2.125      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    fast     dffa.t_skr_fmax_s                 3          >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    sf       dffa.t_skr_fmax_s                 1.937      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    fs       dffa.t_skr_fmax_s                 10.5       >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    typical  dffa.t_skl_fmax_s                 15.19      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    slow     dffa.t_skl_fmax_s                 16.38      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    fast     dffa.t_skl_fmax_s                 1.25       >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    sf       dffa.t_skl_fmax_s                 26.31      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    fs       dffa.t_skl_fmax_s                 1.313      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    typical  dffb.t_skr_fmax_s                 0.8125     >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    slow     dffb.t_skr_fmax_s                 1.375      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    fast     dffb.t_skr_fmax_s                 0.875      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    sf       dffb.t_skr_fmax_s                 0.5        >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    fs       dffb.t_skr_fmax_s                 0.1875     >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    typical  dffb.t_skl_fmax_s                 26.31      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    slow     dffb.t_skl_fmax_s                 45.12      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    fast     dffb.t_skl_fmax_s                 11.56      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    sf       dffb.t_skl_fmax_s                 21.13      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    fs       dffb.t_skl_fmax_s                 30.56      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  typical  dffa.t_skr_fmax_s                 8.875      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  slow     dffa.t_skr_fmax_s                 13.56      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fast     dffa.t_skr_fmax_s                 6.438      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  sf       dffa.t_skr_fmax_s                 1.313      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fs       dffa.t_skr_fmax_s                 14.63      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  typical  dffa.t_skl_fmax_s                 13.88      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  slow     dffa.t_skl_fmax_s                 24.38      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fast     dffa.t_skl_fmax_s                 3.562      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  sf       dffa.t_skl_fmax_s                 24.75      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fs       dffa.t_skl_fmax_s                 1.812      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  typical  dffb.t_skr_fmax_s                 0.125      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  slow     dffb.t_skr_fmax_s                 1          >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fast     dffb.t_skr_fmax_s                 0.25       >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  sf       dffb.t_skr_fmax_s                 0.625      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fs       dffb.t_skr_fmax_s                 0.375      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  typical  dffb.t_skl_fmax_s                 22.25      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  slow     dffb.t_skl_fmax_s                 40.56      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fast     dffb.t_skl_fmax_s                 8.938      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  sf       dffb.t_skl_fmax_s                 14.12      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fs       dffb.t_skl_fmax_s                 28.06      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF7   schematic    typical  dffa.t_skr_09_s                   55.94      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    slow     dffa.t_skr_09_s                   89.94      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    fast     dffa.t_skr_09_s                   37.12      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    sf       dffa.t_skr_09_s                   54.69      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    fs       dffa.t_skr_09_s                   58.06      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    typical  dffa.t_skl_09_s                   64         >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    slow     dffa.t_skl_09_s                   111.1      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    fast     dffa.t_skl_09_s                   43.75      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    sf       dffa.t_skl_09_s                   64         >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    fs       dffa.t_skl_09_s                   64         >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    typical  dffb.t_skr_09_s                   31.31      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    slow     dffb.t_skr_09_s                   56.75      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    fast     dffb.t_skr_09_s                   20.31      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    sf       dffb.t_skr_09_s                   36.13      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    fs       dffb.t_skr_09_s                   28.06      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    typical  dffb.t_skl_09_s                   50.31      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    slow     dffb.t_skl_09_s                   85.63      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    fast     dffb.t_skl_09_s                   27.19      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    sf       dffb.t_skl_09_s                   45.19      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    fs       dffb.t_skl_09_s                   57.06      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  typical  dffa.t_skr_09_s                   59.19      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  slow     dffa.t_skr_09_s                   96.5       >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fast     dffa.t_skr_09_s                   38.56      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  sf       dffa.t_skr_09_s                   58.5       >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fs       dffa.t_skr_09_s                   61.62      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  typical  dffa.t_skl_09_s                   64         >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  slow     dffa.t_skl_09_s                   114.7      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fast     dffa.t_skl_09_s                   43.25      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  sf       dffa.t_skl_09_s                   64         >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fs       dffa.t_skl_09_s                   64         >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  typical  dffb.t_skr_09_s                   29.62      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  slow     dffb.t_skr_09_s                   54.06      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fast     dffb.t_skr_09_s                   18.81      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  sf       dffb.t_skr_09_s                   34.06      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fs       dffb.t_skr_09_s                   26.87      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  typical  dffb.t_skl_09_s                   46.56      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  slow     dffb.t_skl_09_s                   79.13      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fast     dffb.t_skl_09_s                   24.44      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  sf       dffb.t_skl_09_s                   40.62      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fs       dffb.t_skl_09_s                   53.44      >= 10 ps                         >= 10 ps                              -                                          PASS
FF8   schematic    typical  dffa.race_break_s                 158        reported                         reported                              A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   schematic    typical  dffb.race_break_s                 158        >= 312.1 ps (T/4, T = 1249 ps)   no race for |skew| <= T/4 (312.1 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   schematic    slow     dffb.race_break_s                 250.8      >= 500.1 ps (T/4, T = 2000 ps)   no race for |skew| <= T/4 (500.1 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   schematic    fast     dffb.race_break_s                 106.1      >= 204.6 ps (T/4, T = 818.4 ps)  no race for |skew| <= T/4 (204.6 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   schematic    sf       dffb.race_break_s                 157.5      >= 309.2 ps (T/4, T = 1237 ps)   no race for |skew| <= T/4 (309.2 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   schematic    fs       dffb.race_break_s                 156.5      >= 316.9 ps (T/4, T = 1268 ps)   no race for |skew| <= T/4 (316.9 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   schematic    typical  dffa.div2_break_s                 158        reported                         reported                              A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   schematic    typical  dffb.div2_break_s                 153.1      reported                         reported                              A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   post-layout  typical  dffa.race_break_s                 159.5      reported                         reported                              A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   post-layout  typical  dffb.race_break_s                 157.6      >= 303.8 ps (T/4, T = 1215 ps)   no race for |skew| <= T/4 (303.8 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   post-layout  slow     dffb.race_break_s                 247.5      >= 490.4 ps (T/4, T = 1962 ps)   no race for |skew| <= T/4 (490.4 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   post-layout  fast     dffb.race_break_s                 105.6      >= 197.5 ps (T/4, T = 790.1 ps)  no race for |skew| <= T/4 (197.5 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   post-layout  sf       dffb.race_break_s                 158        >= 301 ps (T/4, T = 1204 ps)     no race for |skew| <= T/4 (301 ps)    A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   post-layout  fs       dffb.race_break_s                 156.5      >= 309.2 ps (T/4, T = 1237 ps)   no race for |skew| <= T/4 (309.2 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   post-layout  typical  dffa.div2_break_s                 159        reported                         reported                              A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   post-layout  typical  dffb.div2_break_s                 153.8      reported                         reported                              A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF9   schematic    typical  dffa.t_hold_s                     -6.868     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    slow     dffa.t_hold_s                     -7.249     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    fast     dffa.t_hold_s                     -6.41      <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    sf       dffa.t_hold_s                     -5.042     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    fs       dffa.t_hold_s                     -4.571     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    typical  dffb.t_hold_s                     -32.74     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    slow     dffb.t_hold_s                     -44.58     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    fast     dffb.t_hold_s                     -22.94     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    sf       dffb.t_hold_s                     -30.57     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    fs       dffb.t_hold_s                     -33        <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  typical  dffa.t_hold_s                     -2.044     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  slow     dffa.t_hold_s                     0.9863     <= 0 ps                          <= 0 ps                               0 (by definition)                          FAIL
FF9   post-layout  fast     dffa.t_hold_s                     -3.81      <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  sf       dffa.t_hold_s                     -0.4271    <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  fs       dffa.t_hold_s                     0.0514     <= 0 ps                          <= 0 ps                               0 (by definition)                          FAIL
FF9   post-layout  typical  dffb.t_hold_s                     -28.37     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  slow     dffb.t_hold_s                     -40.77     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  fast     dffb.t_hold_s                     -19.75     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  sf       dffb.t_hold_s                     -26.63     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  fs       dffb.t_hold_s                     -28.47     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF10  post-layout  typical  layout.ff_area_um2                17.55      <= 20 um2                        <= 20 um2                             A 5162, B 3888 um2                         PASS
LS1   schematic    typical  shifter.function_ok               yes        yes                              yes                                   -                                          PASS
LS1   schematic    slow     shifter.function_ok               yes        yes                              yes                                   -                                          PASS
LS1   schematic    fast     shifter.function_ok               yes        yes                              yes                                   -                                          PASS
LS1   schematic    sf       shifter.function_ok               yes        yes                              yes                                   -                                          PASS
LS1   schematic    fs       shifter.function_ok               yes        yes                              yes                                   -                                          PASS
LS1   post-layout  typical  shifter.function_ok               yes        yes                              yes                                   -                                          PASS
LS1   post-layout  slow     shifter.function_ok               yes        yes                              yes                                   -                                          PASS
LS1   post-layout  fast     shifter.function_ok               yes        yes                              yes                                   -                                          PASS
LS1   post-layout  sf       shifter.function_ok               yes        yes                              yes                                   -                                          PASS
LS1   post-layout  fs       shifter.function_ok               yes        yes                              yes                                   -                                          PASS
LS2   schematic    slow     shifter.data_delay_vddl07_s       302.7      <= 350 ps                        <= 350 ps                             -                                          PASS
LS2   schematic    typical  shifter.data_delay_vddl12_s       103.6      <= 60 ps                         <= 60 ps                              -                                          FAIL
LS2   post-layout  slow     shifter.data_delay_vddl07_s       378        <= 350 ps                        <= 350 ps                             -                                          FAIL
LS2   post-layout  typical  shifter.data_delay_vddl12_s       119.9      <= 60 ps                         <= 60 ps                              -                                          FAIL
LS3   schematic    slow     shifter.clk_path_vddl07_s         381.3      <= 400 ps                        <= 400 ps                             -                                          PASS
LS3   post-layout  slow     shifter.clk_path_vddl07_s         472.5      <= 400 ps                        <= 400 ps                             -                                          FAIL
LS4   schematic    typical  shifter.dcd_vddl07                2.333      <= 5 %                           <= 5 %                                -                                          PASS
LS4   schematic    slow     shifter.dcd_vddl07                0.16       <= 5 %                           <= 5 %                                -                                          PASS
LS4   schematic    fast     shifter.dcd_vddl07                3.311      <= 5 %                           <= 5 %                                -                                          PASS
LS4   schematic    sf       shifter.dcd_vddl07                1.527      <= 5 %                           <= 5 %                                -                                          PASS
LS4   schematic    fs       shifter.dcd_vddl07                3.361      <= 5 %                           <= 5 %                                -                                          PASS
LS4   post-layout  typical  shifter.dcd_vddl07                1.899      <= 5 %                           <= 5 %                                -                                          PASS
LS4   post-layout  slow     shifter.dcd_vddl07                0.8745     <= 5 %                           <= 5 %                                -                                          PASS
LS4   post-layout  fast     shifter.dcd_vddl07                3.094      <= 5 %                           <= 5 %                                -                                          PASS
LS4   post-layout  sf       shifter.dcd_vddl07                1.186      <= 5 %                           <= 5 %                                -                                          PASS
LS4   post-layout  fs       shifter.dcd_vddl07                3.021      <= 5 %                           <= 5 %                                -                                          PASS
LS5   schematic    typical  block.clk_skew_s                  6.913      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   schematic    slow     block.clk_skew_s                  8.931      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   schematic    fast     block.clk_skew_s                  6.376      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   schematic    sf       block.clk_skew_s                  5.639      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   schematic    fs       block.clk_skew_s                  10.99      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   schematic    typical  block.skew_window_margin          9.257      >= 2 x                           >= 2 x                                -                                          PASS
LS5   schematic    slow     block.skew_window_margin          12.19      >= 2 x                           >= 2 x                                -                                          PASS
LS5   schematic    fast     block.skew_window_margin          6.861      >= 2 x                           >= 2 x                                -                                          PASS
LS5   schematic    sf       block.skew_window_margin          11.35      >= 2 x                           >= 2 x                                -                                          PASS
LS5   schematic    fs       block.skew_window_margin          5.823      >= 2 x                           >= 2 x                                -                                          PASS
LS5   post-layout  typical  block.clk_skew_s                  8.948      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   post-layout  slow     block.clk_skew_s                  11.22      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   post-layout  fast     block.clk_skew_s                  6.147      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   post-layout  sf       block.clk_skew_s                  4.982      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   post-layout  fs       block.clk_skew_s                  14.32      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   post-layout  typical  block.skew_window_margin          7.153      >= 2 x                           >= 2 x                                -                                          PASS
LS5   post-layout  slow     block.skew_window_margin          10.23      >= 2 x                           >= 2 x                                -                                          PASS
LS5   post-layout  fast     block.skew_window_margin          7.036      >= 2 x                           >= 2 x                                -                                          PASS
LS5   post-layout  sf       block.skew_window_margin          12.85      >= 2 x                           >= 2 x                                -                                          PASS
LS5   post-layout  fs       block.skew_window_margin          4.468      >= 2 x                           >= 2 x                                -                                          PASS
LS6   schematic    typical  shifter.static_current_a          0.4851     <= 0.5 nA                        <= 0.5 nA                             -                                          PASS
LS6   schematic    fast     shifter.static_current_125c_a     115.6      <= 50 nA                         <= 50 nA                              -                                          FAIL
LS6   post-layout  typical  shifter.static_current_a          3.787      <= 0.5 nA                        <= 0.5 nA                             -                                          FAIL
LS6   post-layout  fast     shifter.static_current_125c_a     554.7      <= 50 nA                         <= 50 nA                              -                                          FAIL
B1    schematic    slow     block.f_max_vddl07_hz             1.969      >= 1 GHz                         >= 1 GHz                              -                                          PASS
B1    schematic    typical  block.f_max_vddl12_hz             3.562      >= 3 GHz                         >= 3 GHz                              -                                          PASS
B1    post-layout  slow     block.f_max_vddl07_hz             1.641      >= 1 GHz                         >= 1 GHz                              -                                          PASS
B1    post-layout  typical  block.f_max_vddl12_hz             2.969      >= 3 GHz                         >= 3 GHz                              -                                          FAIL
B2    schematic    slow     block.setup_s                     141.4      <= 150 ps                        <= 150 ps                             -                                          PASS
B2    schematic    typical  block.hold_s                      3.174      <= 20 ps                         <= 20 ps                              -                                          PASS
B2    schematic    slow     block.hold_s                      10.31      <= 20 ps                         <= 20 ps                              -                                          PASS
B2    schematic    fast     block.hold_s                      -0.1831    <= 20 ps                         <= 20 ps                              -                                          PASS
B2    schematic    sf       block.hold_s                      10.13      <= 20 ps                         <= 20 ps                              -                                          PASS
B2    schematic    fs       block.hold_s                      -4.333     <= 20 ps                         <= 20 ps                              -                                          PASS
B2    post-layout  slow     block.setup_s                     252.4      <= 150 ps                        <= 150 ps                             -                                          FAIL
B2    post-layout  typical  block.hold_s                      -29.36     <= 20 ps                         <= 20 ps                              -                                          PASS
B2    post-layout  slow     block.hold_s                      -38.82     <= 20 ps                         <= 20 ps                              -                                          PASS
B2    post-layout  fast     block.hold_s                      -21        <= 20 ps                         <= 20 ps                              -                                          PASS
B2    post-layout  sf       block.hold_s                      -24.05     <= 20 ps                         <= 20 ps                              -                                          PASS
B2    post-layout  fs       block.hold_s                      -35.03     <= 20 ps                         <= 20 ps                              -                                          PASS
B3    schematic    slow     block.clk_to_q_vddl07_s           478.8      <= 500 ps                        <= 500 ps                             -                                          PASS
B3    schematic    typical  block.clk_to_q_vddl12_s           216.4      <= 120 ps                        <= 120 ps                             -                                          FAIL
B3    post-layout  slow     block.clk_to_q_vddl07_s           594.5      <= 500 ps                        <= 500 ps                             -                                          FAIL
B3    post-layout  typical  block.clk_to_q_vddl12_s           258.3      <= 120 ps                        <= 120 ps                             -                                          FAIL
B4    schematic    typical  block.energy_per_cycle_j          61.64      <= 60 fJ                         <= 60 fJ                              -                                          FAIL
B4    post-layout  typical  block.energy_per_cycle_j          75.63      <= 60 fJ                         <= 60 fJ                              -                                          FAIL
B5    schematic    slow     mc.failures                       4          <= 0 count                       <= 0 count                            -                                          FAIL
B5    schematic    slow     mc.sigma_margin                   1.463      >= 4 sigma                       >= 4 sigma                            -                                          FAIL
B5    post-layout  slow     mc.failures                       30         <= 0 count                       <= 0 count                            -                                          FAIL
B5    post-layout  slow     mc.sigma_margin                   -3.489     >= 4 sigma                       >= 4 sigma                            -                                          FAIL
B6    post-layout  typical  layout.block_area_um2             103.3      <= 60 um2                        <= 60 um2                             -                                          FAIL
B7    post-layout  typical  pex.rows_hold                     no         yes                              yes                                   extracted sims                             FAIL
B7    post-layout  slow     pex.rows_hold                     no         yes                              yes                                   extracted sims                             FAIL
B7    post-layout  fast     pex.rows_hold                     no         yes                              yes                                   extracted sims                             FAIL
B7    post-layout  sf       pex.rows_hold                     no         yes                              yes                                   extracted sims                             FAIL
B7    post-layout  fs       pex.rows_hold                     no         yes                              yes                                   extracted sims                             FAIL
B7    post-layout  typical  pex.ts_td_degradation             2.516      <= 20 %                          <= 20 %                               extracted sims                             PASS
B7    post-layout  slow     pex.ts_td_degradation             4.455      <= 20 %                          <= 20 %                               extracted sims                             PASS
B7    post-layout  fast     pex.ts_td_degradation             0.7775     <= 20 %                          <= 20 %                               extracted sims                             PASS
B7    post-layout  sf       pex.ts_td_degradation             2.511      <= 20 %                          <= 20 %                               extracted sims                             PASS
B7    post-layout  fs       pex.ts_td_degradation             2.406      <= 20 %                          <= 20 %                               extracted sims                             PASS
B7    post-layout  typical  pex.clk_to_q_degradation          23.06      <= 20 %                          <= 20 %                               extracted sims                             FAIL
B7    post-layout  slow     pex.clk_to_q_degradation          24.15      <= 20 %                          <= 20 %                               extracted sims                             FAIL
B7    post-layout  fast     pex.clk_to_q_degradation          20.57      <= 20 %                          <= 20 %                               extracted sims                             FAIL
B7    post-layout  sf       pex.clk_to_q_degradation          23.42      <= 20 %                          <= 20 %                               extracted sims                             FAIL
B7    post-layout  fs       pex.clk_to_q_degradation          22.47      <= 20 %                          <= 20 %                               extracted sims                             FAIL
SC1   schematic    all      scan.function_ok                  not built  yes                              yes                                   -                                          NOT BUILT (scan bench not built)
SC1   post-layout  all      scan.function_ok                  not built  yes                              yes                                   -                                          NOT BUILT (scan bench not built)
SC2   schematic    slow     scan.setup_d_s                    not built  <= 200 ps                        <= 200 ps                             -                                          NOT BUILT (scan bench not built)
SC2   schematic    slow     scan.setup_si_s                   not built  <= 250 ps                        <= 250 ps                             -                                          NOT BUILT (scan bench not built)
SC2   schematic    slow     scan.setup_se_s                   not built  <= 250 ps                        <= 250 ps                             -                                          NOT BUILT (scan bench not built)
SC2   post-layout  slow     scan.setup_d_s                    not built  <= 200 ps                        <= 200 ps                             -                                          NOT BUILT (scan bench not built)
SC2   post-layout  slow     scan.setup_si_s                   not built  <= 250 ps                        <= 250 ps                             -                                          NOT BUILT (scan bench not built)
SC2   post-layout  slow     scan.setup_se_s                   not built  <= 250 ps                        <= 250 ps                             -                                          NOT BUILT (scan bench not built)
SC3   schematic    all      scan.hold_d_s                     not built  <= 20 ps                         <= 20 ps                              -                                          NOT BUILT (scan bench not built)
SC3   schematic    all      scan.hold_si_s                    not built  <= 20 ps                         <= 20 ps                              -                                          NOT BUILT (scan bench not built)
SC3   schematic    all      scan.hold_se_s                    not built  <= 20 ps                         <= 20 ps                              -                                          NOT BUILT (scan bench not built)
SC3   post-layout  all      scan.hold_d_s                     not built  <= 20 ps                         <= 20 ps                              -                                          NOT BUILT (scan bench not built)
SC3   post-layout  all      scan.hold_si_s                    not built  <= 20 ps                         <= 20 ps                              -                                          NOT BUILT (scan bench not built)
SC3   post-layout  all      scan.hold_se_s                    not built  <= 20 ps                         <= 20 ps                              -                                          NOT BUILT (scan bench not built)
SC4   schematic    slow     scan.clk_to_q_vddl07_s            not built  <= 500 ps                        <= 500 ps                             -                                          NOT BUILT (scan bench not built)
SC4   schematic    typical  scan.clk_to_q_vddl12_s            not built  <= 120 ps                        <= 120 ps                             -                                          NOT BUILT (scan bench not built)
SC4   post-layout  slow     scan.clk_to_q_vddl07_s            not built  <= 500 ps                        <= 500 ps                             -                                          NOT BUILT (scan bench not built)
SC4   post-layout  typical  scan.clk_to_q_vddl12_s            not built  <= 120 ps                        <= 120 ps                             -                                          NOT BUILT (scan bench not built)
SC5   schematic    typical  scan.static_current_a             not built  <= 0.75 nA                       <= 0.75 nA                            -                                          NOT BUILT (scan bench not built)
SC5   schematic    fast     scan.static_current_125c_a        not built  <= 75 nA                         <= 75 nA                              -                                          NOT BUILT (scan bench not built)
SC5   post-layout  typical  scan.static_current_a             not built  <= 0.75 nA                       <= 0.75 nA                            -                                          NOT BUILT (scan bench not built)
SC5   post-layout  fast     scan.static_current_125c_a        not built  <= 75 nA                         <= 75 nA                              -                                          NOT BUILT (scan bench not built)
SC6   post-layout  typical  scan_layout.area_um2              not built  <= 80 um2                        <= 80 um2                             -                                          NOT BUILT (scan_layout bench not built)
SC7   post-layout  all      scan_layout.rows_hold             not built  yes                              yes                                   extracted sims                             NOT BUILT (scan_layout bench not built)
SC7   post-layout  all      scan_layout.clk_to_q_degradation  not built  <= 20 %                          <= 20 %                               extracted sims                             NOT BUILT (scan_layout bench not built)

PASS 187  FAIL 44  NOT BUILT 25  REPORT 24
```
