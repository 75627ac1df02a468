v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lolatch_c2inv: clocked CMOS (C2MOS) inverter, clocked devices next to the output} -400 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPD l=0.13u w=\{wpd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l1 sig_type=std_logic lab=np}
C {lab_pin.sym} -20 -180 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -210 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -180 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPC l=0.13u w=\{wpc\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -60 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -90 0 0 {name=l7 sig_type=std_logic lab=np}
C {lab_pin.sym} 20 -60 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNC l=0.13u w=\{wnc\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 60 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 90 0 0 {name=l11 sig_type=std_logic lab=nn}
C {lab_pin.sym} 20 60 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MND l=0.13u w=\{wnd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l13 sig_type=std_logic lab=nn}
C {lab_pin.sym} -20 180 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 210 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 180 0 0 {name=l16 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p17 lab=a}
C {ipin.sym} -400 -280 0 0 {name=p18 lab=en}
C {ipin.sym} -400 -260 0 0 {name=p19 lab=enb}
C {opin.sym} -400 -240 0 0 {name=p20 lab=y}
C {iopin.sym} -400 -220 0 0 {name=p21 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p22 lab=vss}
