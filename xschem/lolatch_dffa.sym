v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname tgm_wp=@tgm_wp tgm_wn=@tgm_wn invm_wp=@invm_wp invm_wn=@invm_wn tgs_wp=@tgs_wp tgs_wn=@tgs_wn invs_wp=@invs_wp invs_wn=@invs_wn"
template="name=x1 tgm_wp=0.9u tgm_wn=0.82u invm_wp=2.1u invm_wn=1.45u tgs_wp=1.05u tgs_wn=0.82u invs_wp=0.42u invs_wn=0.32u"
}
V {}
S {}
E {}
T {DFFA: TG master-slave, positive edge} -60 85 0 0 0.12 0.12 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clkb dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -80 -20 -60 -20 {}
T {d} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {clkb} -55 14 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {q} 55 -26 0 1 0.15 0.15 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
T {@symname} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
