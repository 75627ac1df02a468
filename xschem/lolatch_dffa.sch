v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lolatch_dffa: Chao & Johnston DFFA (Fig. 1a), TG master-slave, positive-edge; master open while clk=0} -400 -400 0 0 0.4 0.4 {}
C {lolatch_tg.sym} 0 0 0 0 {name=xtgm wp=\{tgm_wp\} wn=\{tgm_wn\}}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 80 -20 0 0 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 -60 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lolatch_inv.sym} 250 0 0 0 {name=xinvm wp=\{invm_wp\} wn=\{invm_wn\}}
C {lab_pin.sym} 170 0 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 330 0 0 0 {name=l8 sig_type=std_logic lab=m}
C {lab_pin.sym} 250 -40 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 40 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lolatch_tg.sym} 500 0 0 0 {name=xtgs wp=\{tgs_wp\} wn=\{tgs_wn\}}
C {lab_pin.sym} 420 -20 0 0 {name=l11 sig_type=std_logic lab=m}
C {lab_pin.sym} 580 -20 0 0 {name=l12 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 0 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 20 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 500 -60 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 60 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lolatch_inv.sym} 750 0 0 0 {name=xinvs wp=\{invs_wp\} wn=\{invs_wn\}}
C {lab_pin.sym} 670 0 0 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 830 0 0 0 {name=l18 sig_type=std_logic lab=q}
C {lab_pin.sym} 750 -40 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 750 40 0 0 {name=l20 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p21 lab=d}
C {ipin.sym} -400 -280 0 0 {name=p22 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p23 lab=clkb}
C {opin.sym} -400 -240 0 0 {name=p24 lab=q}
C {iopin.sym} -400 -220 0 0 {name=p25 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p26 lab=vss}
