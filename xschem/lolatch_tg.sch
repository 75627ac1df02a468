v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lolatch_tg: transmission gate a-b, nmos gate en, pmos gate enb} -400 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 90 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 60 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 -60 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -90 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 -60 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {ipin.sym} -400 -300 0 0 {name=p9 lab=a}
C {ipin.sym} -400 -280 0 0 {name=p10 lab=en}
C {ipin.sym} -400 -260 0 0 {name=p11 lab=enb}
C {opin.sym} -400 -240 0 0 {name=p12 lab=b}
C {iopin.sym} -400 -220 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p14 lab=vss}
