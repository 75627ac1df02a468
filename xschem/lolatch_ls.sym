v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname wilp=@wilp wiln=@wiln lilp=@lilp wna=@wna wnb=@wnb wla=@wla wlb=@wlb wxa=@wxa wxb=@wxb lpa=@lpa lp=@lp wop=@wop won=@won lop=@lop wub=@wub wilp2=@wilp2 wiln2=@wiln2 lilp2=@lilp2"
template="name=x1 wilp=2u wiln=1u lilp=0.13u wna=1.5u wnb=1.5u wla=1.2u wlb=1.2u wxa=1.5u wxb=1.5u lpa=0.13u lp=0.13u wop=0.84u won=0.5u lop=0.13u wub=0.6u wilp2=1u wiln2=0.5u lilp2=0.13u"
}
V {}
S {}
E {}
T {VDDL->VDD shifter, out = not in_l} -60 65 0 0 0.12 0.12 {}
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
