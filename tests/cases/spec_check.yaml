# a small table for the check's unit tests
rows:
- {id: T1, parameter: max row, conditions: typical, bench: ff, unit: ps, paper: "1 ns", brief: "<= 100",
   hand_estimate: "90", decision: keep, reason: "", frozen: false,
   limits: [{corner: typical, figure: dffa.t_d_s, max: 100, brief: 100}]}
- {id: T2, parameter: min row all corners, conditions: all, bench: ff, unit: GHz, paper: "-", brief: ">= 4",
   hand_estimate: "5", decision: keep, reason: "", frozen: false,
   limits: [{corner: all, figure: dffa.f_max_hz, min: 4, brief: 4}]}
- {id: T3, parameter: yes/no, conditions: typical, bench: ff, unit: bool, paper: "-", brief: "yes",
   hand_estimate: "yes", decision: keep, reason: "", frozen: false,
   limits: [{corner: typical, figure: dffb.race_free_quarter, equals: true}]}
- {id: T4, parameter: reported, conditions: typical, bench: ff, unit: ps, paper: "-", brief: "reported",
   hand_estimate: "-", decision: keep, reason: "", frozen: false,
   limits: [{corner: typical, figure: dffa.race_break_s, report: true}]}
- {id: T5, parameter: pending, conditions: slow, bench: layout, unit: ps, paper: "-", brief: "<= 350",
   hand_estimate: "300", decision: keep, reason: "", frozen: false,
   limits: [{corner: slow, figure: layout.area_um2, max: 350, brief: 350}]}
