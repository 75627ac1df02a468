# lolatch sign-off run (`make signoff JOBS=6`: lolatch check --corners all --form long --post-layout), 2026-12-17

Block v2 fitted to a digital row, candidate C11 (`8921f77`; the block at `f08b843` is the same circuit and
the same GDS, `docs/attempts.md`), judged under the brief's limits. Long form, five corners: typical
(mos_tt, 27 °C, VDD 1.2 V), slow (mos_ss, 125 °C, 1.08 V), fast (mos_ff, -40 °C, 1.32 V), sf and fs
(27 °C, 1.2 V). Post-layout at all five, each on its RC corner from the spec (`rc_corners`): typical, sf
and fs on Magic's nominal `ngspice()` extraction (block wiring 26.3 fF), slow on `ngspice(hrhc)` (high R,
high C: 29.0 fF), fast on `ngspice(lrlc)` (low R, low C: 23.5 fF). Layout + DRC + LVS + PEX 78 s,
schematic benches 434 s, post-layout benches 794 s, on 6 jobs of an 8-core machine (the other two ran the
views' characterisation). One table: every row on its own line per view (schematic, post-layout);
NOT BUILT: the scan-mux variant (phase 2). Every FAIL and NOT BUILT line is an entry of
spec/known_failures.yaml.

```
id    view         corner   figure                            measured   limit                            brief                                 paper                                      status
----  -----------  -------  --------------------------------  ---------  -------------------------------  ------------------------------------  -----------------------------------------  ------
FF1   schematic    typical  dffa.ts_plus_td_s                 134.6      <= 120 ps                        <= 120 ps                             1.61 ns                                    FAIL
FF1   schematic    slow     dffa.ts_plus_td_s                 217.5      <= 220 ps                        <= 220 ps                             1.61 ns                                    PASS
FF1   post-layout  typical  dffa.ts_plus_td_s                 144.6      <= 120 ps                        <= 120 ps                             1.61 ns                                    FAIL
FF1   post-layout  slow     dffa.ts_plus_td_s                 243.3      <= 220 ps                        <= 220 ps                             1.61 ns                                    FAIL
FF2   schematic    typical  dffb.ts_plus_td_s                 127.3      <= 130 ps                        <= 130 ps                             1.71 ns                                    PASS
FF2   schematic    slow     dffb.ts_plus_td_s                 204        <= 240 ps                        <= 240 ps                             1.71 ns                                    PASS
FF2   post-layout  typical  dffb.ts_plus_td_s                 121.8      <= 130 ps                        <= 130 ps                             1.71 ns                                    PASS
FF2   post-layout  slow     dffb.ts_plus_td_s                 201.3      <= 240 ps                        <= 240 ps                             1.71 ns                                    PASS
FF3   schematic    typical  dffa.t_d_s                        62.99      <= 70 ps                         <= 70 ps                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  PASS
FF3   schematic    typical  dffb.t_d_s                        50.36      <= 70 ps                         <= 70 ps                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  PASS
FF3   schematic    typical  dffa.t_s_s                        71.58      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   schematic    typical  dffb.t_s_s                        76.96      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   schematic    typical  dffa.t_setup_10pct_s              89.29      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   schematic    typical  dffb.t_setup_10pct_s              93.19      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   schematic    typical  dffa.t_setup_min_dq_s             78.77      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   schematic    typical  dffb.t_setup_min_dq_s             84.21      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   post-layout  typical  dffa.t_d_s                        69.9       <= 70 ps                         <= 70 ps                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  PASS
FF3   post-layout  typical  dffb.t_d_s                        50.75      <= 70 ps                         <= 70 ps                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  PASS
FF3   post-layout  typical  dffa.t_s_s                        74.74      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   post-layout  typical  dffb.t_s_s                        71.03      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   post-layout  typical  dffa.t_setup_10pct_s              90.6       reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   post-layout  typical  dffb.t_setup_10pct_s              87.01      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   post-layout  typical  dffa.t_setup_min_dq_s             80.64      reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF3   post-layout  typical  dffb.t_setup_min_dq_s             76.3       reported                         reported                              A t_s 0.8 / t_d 0.81 ns; B 0.84 / 0.87 ns  REPORT
FF4   schematic    typical  dffa.f_max_hz                     4.644      >= 4 GHz                         >= 4 GHz                              -                                          PASS
FF4   schematic    slow     dffa.f_max_hz                     2.883      >= 2.5 GHz                       >= 2.5 GHz                            -                                          PASS
FF4   schematic    fast     dffa.f_max_hz                     7.114      >= 5 GHz                         >= 5 GHz                              -                                          PASS
FF4   schematic    typical  dffb.f_max_hz                     4.805      >= 4 GHz                         >= 4 GHz                              -                                          PASS
FF4   schematic    slow     dffb.f_max_hz                     2.999      >= 2.5 GHz                       >= 2.5 GHz                            -                                          PASS
FF4   schematic    fast     dffb.f_max_hz                     7.332      >= 5 GHz                         >= 5 GHz                              -                                          PASS
FF4   schematic    typical  dfrbp_1.f_max_hz                  2.529      reported                         reported                              -                                          REPORT
FF4   schematic    slow     dfrbp_1.f_max_hz                  1.566      reported                         reported                              -                                          REPORT
FF4   schematic    fast     dfrbp_1.f_max_hz                  3.916      reported                         reported                              -                                          REPORT
FF4   post-layout  typical  dffa.f_max_hz                     4.436      >= 4 GHz                         >= 4 GHz                              -                                          PASS
FF4   post-layout  slow     dffa.f_max_hz                     2.683      >= 2.5 GHz                       >= 2.5 GHz                            -                                          PASS
FF4   post-layout  fast     dffa.f_max_hz                     6.981      >= 5 GHz                         >= 5 GHz                              -                                          PASS
FF4   post-layout  typical  dffb.f_max_hz                     4.937      >= 4 GHz                         >= 4 GHz                              -                                          PASS
FF4   post-layout  slow     dffb.f_max_hz                     3.023      >= 2.5 GHz                       >= 2.5 GHz                            -                                          PASS
FF4   post-layout  fast     dffb.f_max_hz                     7.675      >= 5 GHz                         >= 5 GHz                              -                                          PASS
FF4   post-layout  typical  dfrbp_1.f_max_hz                  2.529      reported                         reported                              -                                          REPORT
FF4   post-layout  slow     dfrbp_1.f_max_hz                  1.566      reported                         reported                              -                                          REPORT
FF4   post-layout  fast     dfrbp_1.f_max_hz                  3.916      reported                         reported                              -                                          REPORT
FF5   schematic    typical  dffa.f_max_ratio_to_dfrbp         1.836      >= 1.8 x                         >= 1.8 x                              -                                          PASS
FF5   schematic    typical  dffb.f_max_ratio_to_dfrbp         1.9        >= 1.8 x                         >= 1.8 x                              -                                          PASS
FF5   post-layout  typical  dffa.f_max_ratio_to_dfrbp         1.754      >= 1.8 x                         >= 1.8 x                              -                                          FAIL
FF5   post-layout  typical  dffb.f_max_ratio_to_dfrbp         1.952      >= 1.8 x                         >= 1.8 x                              -                                          PASS
FF6   schematic    typical  dffa.t_skr_fmax_s                 3.375      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    slow     dffa.t_skr_fmax_s                 4.188      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    fast     dffa.t_skr_fmax_s                 2.938      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    sf       dffa.t_skr_fmax_s                 1.937      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    fs       dffa.t_skr_fmax_s                 5.562      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    typical  dffa.t_skl_fmax_s                 0.625      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    slow     dffa.t_skl_fmax_s                 1.812      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    fast     dffa.t_skl_fmax_s                 0.125      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    sf       dffa.t_skl_fmax_s                 0.9375     >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   schematic    fs       dffa.t_skl_fmax_s                 0.375      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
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
FF6   post-layout  typical  dffa.t_skr_fmax_s                 4.375      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  slow     dffa.t_skr_fmax_s                 5.062      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fast     dffa.t_skr_fmax_s                 3.5        >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  sf       dffa.t_skr_fmax_s                 2.25       >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fs       dffa.t_skr_fmax_s                 8.75       >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  typical  dffa.t_skl_fmax_s                 1.562      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  slow     dffa.t_skl_fmax_s                 3.812      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fast     dffa.t_skl_fmax_s                 0.0625     >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  sf       dffa.t_skl_fmax_s                 2.438      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fs       dffa.t_skl_fmax_s                 1.188      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  typical  dffb.t_skr_fmax_s                 0.125      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  slow     dffb.t_skr_fmax_s                 1.188      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fast     dffb.t_skr_fmax_s                 0.8125     >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  sf       dffb.t_skr_fmax_s                 0.625      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fs       dffb.t_skr_fmax_s                 0.375      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  typical  dffb.t_skl_fmax_s                 22.25      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  slow     dffb.t_skl_fmax_s                 40.81      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fast     dffb.t_skl_fmax_s                 9.063      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  sf       dffb.t_skl_fmax_s                 14.12      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF6   post-layout  fs       dffb.t_skl_fmax_s                 28.06      >= 0 ps                          >= 0 ps                               B 0.4 / 0.3 ns (A unreadable in the OCR)   PASS
FF7   schematic    typical  dffa.t_skr_09_s                   49.81      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    slow     dffa.t_skr_09_s                   83.62      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    fast     dffa.t_skr_09_s                   33.62      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    sf       dffa.t_skr_09_s                   49.25      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    fs       dffa.t_skr_09_s                   52         >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    typical  dffa.t_skl_09_s                   49.19      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    slow     dffa.t_skl_09_s                   78.5       >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    fast     dffa.t_skl_09_s                   31.06      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    sf       dffa.t_skl_09_s                   48.44      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   schematic    fs       dffa.t_skl_09_s                   49.19      >= 10 ps                         >= 10 ps                              -                                          PASS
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
FF7   post-layout  typical  dffa.t_skr_09_s                   56.38      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  slow     dffa.t_skr_09_s                   95.44      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fast     dffa.t_skr_09_s                   36.94      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  sf       dffa.t_skr_09_s                   54.94      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fs       dffa.t_skr_09_s                   59.19      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  typical  dffa.t_skl_09_s                   52.75      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  slow     dffa.t_skl_09_s                   88.06      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fast     dffa.t_skl_09_s                   31.56      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  sf       dffa.t_skl_09_s                   52.25      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fs       dffa.t_skl_09_s                   52.38      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  typical  dffb.t_skr_09_s                   29.62      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  slow     dffb.t_skr_09_s                   54.63      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fast     dffb.t_skr_09_s                   18.75      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  sf       dffb.t_skr_09_s                   34.06      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fs       dffb.t_skr_09_s                   26.87      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  typical  dffb.t_skl_09_s                   46.56      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  slow     dffb.t_skl_09_s                   79.75      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fast     dffb.t_skl_09_s                   24.44      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  sf       dffb.t_skl_09_s                   40.62      >= 10 ps                         >= 10 ps                              -                                          PASS
FF7   post-layout  fs       dffb.t_skl_09_s                   53.44      >= 10 ps                         >= 10 ps                              -                                          PASS
FF8   schematic    typical  dffa.race_break_s                 185.7      reported                         reported                              A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   schematic    typical  dffb.race_break_s                 158        >= 312.1 ps (T/4, T = 1249 ps)   no race for |skew| <= T/4 (312.1 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   schematic    slow     dffb.race_break_s                 250.8      >= 500.1 ps (T/4, T = 2000 ps)   no race for |skew| <= T/4 (500.1 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   schematic    fast     dffb.race_break_s                 106.1      >= 204.6 ps (T/4, T = 818.4 ps)  no race for |skew| <= T/4 (204.6 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   schematic    sf       dffb.race_break_s                 157.5      >= 309.2 ps (T/4, T = 1237 ps)   no race for |skew| <= T/4 (309.2 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   schematic    fs       dffb.race_break_s                 156.5      >= 316.9 ps (T/4, T = 1268 ps)   no race for |skew| <= T/4 (316.9 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   schematic    typical  dffa.div2_break_s                 184.2      reported                         reported                              A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   schematic    typical  dffb.div2_break_s                 153.1      reported                         reported                              A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   post-layout  typical  dffa.race_break_s                 185.4      reported                         reported                              A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   post-layout  typical  dffb.race_break_s                 157.6      >= 303.8 ps (T/4, T = 1215 ps)   no race for |skew| <= T/4 (303.8 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   post-layout  slow     dffb.race_break_s                 250.4      >= 496.1 ps (T/4, T = 1984 ps)   no race for |skew| <= T/4 (496.1 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   post-layout  fast     dffb.race_break_s                 104.4      >= 195.4 ps (T/4, T = 781.7 ps)  no race for |skew| <= T/4 (195.4 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   post-layout  sf       dffb.race_break_s                 158        >= 301 ps (T/4, T = 1204 ps)     no race for |skew| <= T/4 (301 ps)    A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   post-layout  fs       dffb.race_break_s                 156.5      >= 309.2 ps (T/4, T = 1237 ps)   no race for |skew| <= T/4 (309.2 ps)  A fails at 2.6 ns skew @ 100 MHz; B none   FAIL
FF8   post-layout  typical  dffa.div2_break_s                 184.9      reported                         reported                              A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF8   post-layout  typical  dffb.div2_break_s                 153.8      reported                         reported                              A fails at 2.6 ns skew @ 100 MHz; B none   REPORT
FF9   schematic    typical  dffa.t_hold_s                     -9.173     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    slow     dffa.t_hold_s                     -9.656     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    fast     dffa.t_hold_s                     -9.327     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    sf       dffa.t_hold_s                     -10.56     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    fs       dffa.t_hold_s                     -5.367     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    typical  dffb.t_hold_s                     -32.74     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    slow     dffb.t_hold_s                     -44.58     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    fast     dffb.t_hold_s                     -22.94     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    sf       dffb.t_hold_s                     -30.57     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   schematic    fs       dffb.t_hold_s                     -33        <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  typical  dffa.t_hold_s                     -8.556     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  slow     dffa.t_hold_s                     -8.045     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  fast     dffa.t_hold_s                     -8.661     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  sf       dffa.t_hold_s                     -8.42      <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  fs       dffa.t_hold_s                     -4.852     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  typical  dffb.t_hold_s                     -28.37     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  slow     dffb.t_hold_s                     -40.71     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  fast     dffb.t_hold_s                     -19.44     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  sf       dffb.t_hold_s                     -26.63     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF9   post-layout  fs       dffb.t_hold_s                     -28.47     <= 0 ps                          <= 0 ps                               0 (by definition)                          PASS
FF10  post-layout  typical  layout.ff_area_um2                18.81      <= 20 um2                        <= 20 um2                             A 5162, B 3888 um2                         PASS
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
LS2   schematic    slow     shifter.data_delay_vddl07_s       123        <= 350 ps                        <= 350 ps                             -                                          PASS
LS2   schematic    typical  shifter.data_delay_vddl12_s       44.36      <= 60 ps                         <= 60 ps                              -                                          PASS
LS2   post-layout  slow     shifter.data_delay_vddl07_s       142.4      <= 350 ps                        <= 350 ps                             -                                          PASS
LS2   post-layout  typical  shifter.data_delay_vddl12_s       43.12      <= 60 ps                         <= 60 ps                              -                                          PASS
LS3   schematic    slow     shifter.clk_path_vddl07_s         205.5      <= 400 ps                        <= 400 ps                             -                                          PASS
LS3   post-layout  slow     shifter.clk_path_vddl07_s         280.2      <= 400 ps                        <= 400 ps                             -                                          PASS
LS4   schematic    typical  shifter.dcd_vddl07                0.3582     <= 5 %                           <= 5 %                                -                                          PASS
LS4   schematic    slow     shifter.dcd_vddl07                1.1        <= 5 %                           <= 5 %                                -                                          PASS
LS4   schematic    fast     shifter.dcd_vddl07                1.917      <= 5 %                           <= 5 %                                -                                          PASS
LS4   schematic    sf       shifter.dcd_vddl07                1.039      <= 5 %                           <= 5 %                                -                                          PASS
LS4   schematic    fs       shifter.dcd_vddl07                0.2438     <= 5 %                           <= 5 %                                -                                          PASS
LS4   post-layout  typical  shifter.dcd_vddl07                0.4059     <= 5 %                           <= 5 %                                -                                          PASS
LS4   post-layout  slow     shifter.dcd_vddl07                1.372      <= 5 %                           <= 5 %                                -                                          PASS
LS4   post-layout  fast     shifter.dcd_vddl07                2.441      <= 5 %                           <= 5 %                                -                                          PASS
LS4   post-layout  sf       shifter.dcd_vddl07                1.357      <= 5 %                           <= 5 %                                -                                          PASS
LS4   post-layout  fs       shifter.dcd_vddl07                0.2987     <= 5 %                           <= 5 %                                -                                          PASS
LS5   schematic    typical  block.clk_skew_s                  14.24      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   schematic    slow     block.clk_skew_s                  13.96      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   schematic    fast     block.clk_skew_s                  17.19      <= 15 ps                         <= 15 ps                              -                                          FAIL
LS5   schematic    sf       block.clk_skew_s                  11.06      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   schematic    fs       block.clk_skew_s                  18.97      <= 15 ps                         <= 15 ps                              -                                          FAIL
LS5   schematic    typical  block.skew_window_margin          3.455      >= 2 x                           >= 2 x                                -                                          PASS
LS5   schematic    slow     block.skew_window_margin          5.621      >= 2 x                           >= 2 x                                -                                          PASS
LS5   schematic    fast     block.skew_window_margin          1.807      >= 2 x                           >= 2 x                                -                                          FAIL
LS5   schematic    sf       block.skew_window_margin          4.38       >= 2 x                           >= 2 x                                -                                          PASS
LS5   schematic    fs       block.skew_window_margin          2.593      >= 2 x                           >= 2 x                                -                                          PASS
LS5   post-layout  typical  block.clk_skew_s                  8.95       <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   post-layout  slow     block.clk_skew_s                  5.233      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   post-layout  fast     block.clk_skew_s                  12.95      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   post-layout  sf       block.clk_skew_s                  7.957      <= 15 ps                         <= 15 ps                              -                                          PASS
LS5   post-layout  fs       block.clk_skew_s                  18.49      <= 15 ps                         <= 15 ps                              -                                          FAIL
LS5   post-layout  typical  block.skew_window_margin          5.894      >= 2 x                           >= 2 x                                -                                          PASS
LS5   post-layout  slow     block.skew_window_margin          16.83      >= 2 x                           >= 2 x                                -                                          PASS
LS5   post-layout  fast     block.skew_window_margin          2.437      >= 2 x                           >= 2 x                                -                                          PASS
LS5   post-layout  sf       block.skew_window_margin          6.567      >= 2 x                           >= 2 x                                -                                          PASS
LS5   post-layout  fs       block.skew_window_margin          2.833      >= 2 x                           >= 2 x                                -                                          PASS
LS6   schematic    typical  shifter.static_current_a          0.7829     <= 0.5 nA                        <= 0.5 nA                             -                                          FAIL
LS6   schematic    fast     shifter.static_current_125c_a     120.6      <= 50 nA                         <= 50 nA                              -                                          FAIL
LS6   post-layout  typical  shifter.static_current_a          1.048      <= 0.5 nA                        <= 0.5 nA                             -                                          FAIL
LS6   post-layout  fast     shifter.static_current_125c_a     259.5      <= 50 nA                         <= 50 nA                              -                                          FAIL
B1    schematic    slow     block.f_max_vddl07_hz             2.758      >= 1 GHz                         >= 1 GHz                              -                                          PASS
B1    schematic    typical  block.f_max_vddl12_hz             3.703      >= 3 GHz                         >= 3 GHz                              -                                          PASS
B1    post-layout  slow     block.f_max_vddl07_hz             1.93       >= 1 GHz                         >= 1 GHz                              -                                          PASS
B1    post-layout  typical  block.f_max_vddl12_hz             3.062      >= 3 GHz                         >= 3 GHz                              -                                          PASS
B2    schematic    slow     block.setup_s                     163.9      <= 150 ps                        <= 150 ps                             -                                          FAIL
B2    schematic    typical  block.hold_s                      -41.26     <= 20 ps                         <= 20 ps                              -                                          PASS
B2    schematic    slow     block.hold_s                      -59.45     <= 20 ps                         <= 20 ps                              -                                          PASS
B2    schematic    fast     block.hold_s                      -28.93     <= 20 ps                         <= 20 ps                              -                                          PASS
B2    schematic    sf       block.hold_s                      -39.06     <= 20 ps                         <= 20 ps                              -                                          PASS
B2    schematic    fs       block.hold_s                      -43.15     <= 20 ps                         <= 20 ps                              -                                          PASS
B2    post-layout  slow     block.setup_s                     147.6      <= 150 ps                        <= 150 ps                             -                                          PASS
B2    post-layout  typical  block.hold_s                      -38.94     <= 20 ps                         <= 20 ps                              -                                          PASS
B2    post-layout  slow     block.hold_s                      -55.3      <= 20 ps                         <= 20 ps                              -                                          PASS
B2    post-layout  fast     block.hold_s                      -6.836     <= 20 ps                         <= 20 ps                              -                                          PASS
B2    post-layout  sf       block.hold_s                      -36.68     <= 20 ps                         <= 20 ps                              -                                          PASS
B2    post-layout  fs       block.hold_s                      -40.71     <= 20 ps                         <= 20 ps                              -                                          PASS
B3    schematic    slow     block.clk_to_q_vddl07_s           266.9      <= 500 ps                        <= 500 ps                             -                                          PASS
B3    schematic    typical  block.clk_to_q_vddl12_s           81.52      <= 120 ps                        <= 120 ps                             -                                          PASS
B3    post-layout  slow     block.clk_to_q_vddl07_s           378.5      <= 500 ps                        <= 500 ps                             -                                          PASS
B3    post-layout  typical  block.clk_to_q_vddl12_s           110.1      <= 120 ps                        <= 120 ps                             -                                          PASS
B4    schematic    typical  block.energy_per_cycle_j          59.46      <= 60 fJ                         <= 60 fJ                              -                                          PASS
B4    post-layout  typical  block.energy_per_cycle_j          70.98      <= 60 fJ                         <= 60 fJ                              -                                          FAIL
B5    schematic    slow     mc.failures                       0          <= 0 count                       <= 0 count                            -                                          PASS
B5    schematic    slow     mc.sigma_margin                   21.15      >= 4 sigma                       >= 4 sigma                            -                                          PASS
B5    post-layout  slow     mc.failures                       0          <= 0 count                       <= 0 count                            -                                          PASS
B5    post-layout  slow     mc.sigma_margin                   6.838      >= 4 sigma                       >= 4 sigma                            -                                          PASS
B6    post-layout  typical  layout.block_area_um2             59.88      <= 60 um2                        <= 60 um2                             -                                          PASS
B7    post-layout  typical  pex.rows_hold                     no         yes                              yes                                   extracted sims                             FAIL
B7    post-layout  slow     pex.rows_hold                     no         yes                              yes                                   extracted sims                             FAIL
B7    post-layout  fast     pex.rows_hold                     no         yes                              yes                                   extracted sims                             FAIL
B7    post-layout  sf       pex.rows_hold                     no         yes                              yes                                   extracted sims                             FAIL
B7    post-layout  fs       pex.rows_hold                     no         yes                              yes                                   extracted sims                             FAIL
B7    post-layout  typical  pex.ts_td_degradation             7.49       <= 20 %                          <= 20 %                               extracted sims                             PASS
B7    post-layout  slow     pex.ts_td_degradation             11.89      <= 20 %                          <= 20 %                               extracted sims                             PASS
B7    post-layout  fast     pex.ts_td_degradation             3.072      <= 20 %                          <= 20 %                               extracted sims                             PASS
B7    post-layout  sf       pex.ts_td_degradation             7.475      <= 20 %                          <= 20 %                               extracted sims                             PASS
B7    post-layout  fs       pex.ts_td_degradation             7.516      <= 20 %                          <= 20 %                               extracted sims                             PASS
B7    post-layout  typical  pex.clk_to_q_degradation          31.04      <= 20 %                          <= 20 %                               extracted sims                             FAIL
B7    post-layout  slow     pex.clk_to_q_degradation          41.84      <= 20 %                          <= 20 %                               extracted sims                             FAIL
B7    post-layout  fast     pex.clk_to_q_degradation          19.67      <= 20 %                          <= 20 %                               extracted sims                             PASS
B7    post-layout  sf       pex.clk_to_q_degradation          30.91      <= 20 %                          <= 20 %                               extracted sims                             FAIL
B7    post-layout  fs       pex.clk_to_q_degradation          30.8       <= 20 %                          <= 20 %                               extracted sims                             FAIL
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

PASS 198  FAIL 33  NOT BUILT 25  REPORT 24
```
