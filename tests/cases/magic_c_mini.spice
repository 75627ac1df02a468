* the same extraction, C only
.subckt inv vss y vdd a
X0 y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
X1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u
C0 a y 0.4f
C1 a vss 0.6f
C2 y vss 0.8f
.ends
