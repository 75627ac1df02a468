v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lolatch_clkgen: two-phase clock from s = not clk: clk through an inverter, clkb through an always-on transmission gate sized to match the inverter's delay} -400 -400 0 0 0.4 0.4 {}
C {lolatch_inv.sym} 0 0 0 0 {name=xi wp=\{wip\} wn=\{win\} lp=\{lip\}}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=s}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 -40 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 40 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lolatch_tg.sym} 0 300 0 0 {name=xt wp=\{wtp\} wn=\{wtn\}}
C {lab_pin.sym} -80 280 0 0 {name=l5 sig_type=std_logic lab=s}
C {lab_pin.sym} 80 280 0 0 {name=l6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -80 300 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 320 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 240 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 360 0 0 {name=l10 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=s}
C {opin.sym} -400 -280 0 0 {name=p12 lab=clk}
C {opin.sym} -400 -260 0 0 {name=p13 lab=clkb}
C {iopin.sym} -400 -240 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p15 lab=vss}
