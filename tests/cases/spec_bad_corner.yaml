rows:
- {id: X1, parameter: p, conditions: c, bench: ff, unit: ps, paper: "-", brief: "<= 1", hand_estimate: "1",
   decision: keep, reason: "", frozen: false, limits: [{corner: nokit, figure: dffa.t_d_s, max: 1, brief: 1}]}
