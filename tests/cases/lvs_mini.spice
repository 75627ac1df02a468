* a small xschem-style LVS netlist: parameters, per-instance overrides, expressions, continuation lines
.subckt top in out vl vh vs
*.PININFO in:I out:O vl:B vh:B vs:B
xa in mid vl vs inv wp=2u wn=1u
xb mid out vh vs inv wn={0.5u*3}
+ lp=0.18u
.ends

.subckt inv a y vdd vss  wp=1.12u wn=0.5u
+ lp=0.13u
*.PININFO a:I y:O vdd:B vss:B
MMP y a vdd vdd sg13_lv_pmos w={wp} l={lp} ng=1 m=1
MMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends
