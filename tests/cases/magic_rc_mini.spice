* R+C as Magic writes it with extresist: sub-node ground caps include the coupling (2x counted)
.subckt inv vss y vdd a
X0 y.t0 a.t1 vdd.t1 vdd.t0 sg13_lv_pmos ad=0.38p pd=2.92u as=0.38p ps=2.92u w=1.12u l=0.13u
X1 y.t1 a.t0 vss.t1 vss.t0 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
R0 a a.t0 20.5
R1 a a.t1 21.2
R2 y y.t0 30
R3 y y.t1 31
C0 a y 0.4f
C1 a.t0 vss 0.5f
C2 a.t1 vss 0.5f
C3 y.t0 vss 0.6f
C4 y.t1 vss 0.6f
.ends
