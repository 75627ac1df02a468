v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname "
template="name=x1 "
}
V {}
S {}
E {}
T {lolatch: level-shifting D flip-flop (DFFA)} -60 75 0 0 0.12 0.12 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=d_l dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=clk_l dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=q dir=out}
B 5 -42.5 -52.5 -37.5 -47.5 {name=vddl dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 -80 -10 -60 -10 {}
T {d_l} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
T {clk_l} -55 4 0 0 0.15 0.15 {}
L 4 60 -10 80 -10 {}
T {q} 55 -16 0 1 0.15 0.15 {}
L 4 -40 -50 -40 -30 {}
T {vddl} -40 -25 0 0 0.12 0.12 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
T {@symname} 0 55 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -70 0 0 0.2 0.2 {hcenter=true}
