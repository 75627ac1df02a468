v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname wnb=@wnb wlb=@wlb llb=@llb wpb=@wpb lpb=@lpb wna=@wna wpa=@wpa lpa=@lpa"
template="name=x1 wnb=1u wlb=1u llb=0.13u wpb=1u lpb=0.13u wna=1.5u wpa=0.3u lpa=0.18u"
}
V {}
S {}
E {}
T {VDDL->VDD shifter (no VDDL well), out = not in_l} -60 65 0 0 0.12 0.12 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in_l dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -42.5 -42.5 -37.5 -37.5 {name=vddl dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {in_l} -55 -6 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.15 0.15 {}
L 4 -40 -40 -40 -20 {}
T {vddl} -40 -15 0 0 0.12 0.12 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 -60 -20 60 -20 {}
L 4 -60 20 60 20 {}
L 4 -60 -20 -60 20 {}
L 4 60 -20 60 20 {}
T {@symname} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}
