v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname wip=@wip win=@win lip=@lip wtp=@wtp wtn=@wtn"
template="name=x1 wip=1.12u win=0.74u lip=0.13u wtp=0.42u wtn=0.24u"
}
V {}
S {}
E {}
T {clk = not s, clkb = s (delay-matched)} -60 75 0 0 0.12 0.12 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=s dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=clk dir=out}
B 5 77.5 7.5 82.5 12.5 {name=clkb dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 -80 -10 -60 -10 {}
T {s} -55 -16 0 0 0.15 0.15 {}
L 4 60 -10 80 -10 {}
T {clk} 55 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
T {clkb} 55 4 0 1 0.15 0.15 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
T {@symname} 0 55 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -70 0 0 0.2 0.2 {hcenter=true}
