rows:
- {id: X1, parameter: p, conditions: c, bench: ff, unit: ps, paper: "-", brief: "<= 1", hand_estimate: "1",
   decision: revised, reason: " ", frozen: false, limits: [{corner: typical, figure: dffa.t_d_s, max: 1, brief: 1}]}
