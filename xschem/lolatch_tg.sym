v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname wp=@wp wn=@wn"
template="name=x1 wp=0.5u wn=0.5u"
}
V {}
S {}
E {}
T {transmission gate, on when en=1 / enb=0} -60 85 0 0 0.12 0.12 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=enb dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=b dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -80 -20 -60 -20 {}
T {a} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {en} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {enb} -55 14 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {b} 55 -26 0 1 0.15 0.15 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
T {@symname} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
