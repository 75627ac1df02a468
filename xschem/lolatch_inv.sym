v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname wp=@wp wn=@wn lp=@lp"
template="name=x1 wp=1.12u wn=0.5u lp=0.13u"
}
V {}
S {}
E {}
T {static CMOS inverter} -60 65 0 0 0.12 0.12 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {a} -55 -6 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {y} 55 -6 0 1 0.15 0.15 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 -60 -20 60 -20 {}
L 4 -60 20 60 20 {}
L 4 -60 -20 -60 20 {}
L 4 60 -20 60 20 {}
T {@symname} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}
