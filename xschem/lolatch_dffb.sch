v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lolatch_dffb: Chao & Johnston DFFB (Fig. 1b), C2MOS master-slave, positive-edge; master drives while clk=0} -400 -400 0 0 0.4 0.4 {}
C {lolatch_c2inv.sym} 0 0 0 0 {name=xc2m wpd=\{c2m_wpd\} wpc=\{c2m_wpc\} wnc=\{c2m_wnc\} wnd=\{c2m_wnd\}}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 80 -20 0 0 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 -60 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lolatch_c2inv.sym} 300 0 0 0 {name=xc2s wpd=\{c2s_wpd\} wpc=\{c2s_wpc\} wnc=\{c2s_wnc\} wnd=\{c2s_wnd\}}
C {lab_pin.sym} 220 -20 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 -20 0 0 {name=l8 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 20 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 300 -60 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 60 0 0 {name=l12 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p13 lab=d}
C {ipin.sym} -400 -280 0 0 {name=p14 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p15 lab=clkb}
C {opin.sym} -400 -240 0 0 {name=p16 lab=q}
C {iopin.sym} -400 -220 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p18 lab=vss}
