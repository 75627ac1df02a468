v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lolatch_ls: VDDL -> VDD level shifter with no VDDL-domain device (block v2): out = b = not in_l. MNB (gate in_l) pulls b down; its pull-up is MPB (gate a) in series with the limiter MLB (gate in_l: only V_sg = VDD - VDDL while in_l is high, off at VDDL = VDD), so the pull-down needs no contest at high VDDL and a small one at 0.7 V. The complement a is pulled down by MNA, gate on vddl and source on in_l (a pass device: on while in_l is low), and up by MPA (gate b). Every device sits in the VDD well or the substrate} -400 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MNB l=0.13u w=\{wnb\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 240 0 0 {name=l2 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 320 270 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 240 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=MLB l=\{llb\} w=\{wlb\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 -240 0 0 {name=l6 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 320 -270 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -240 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MPB l=\{lpb\} w=\{wpb\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 -120 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 -150 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -120 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNA l=0.13u w=\{wna\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 240 0 0 {name=l14 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 20 270 0 0 {name=l15 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 20 240 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPA l=\{lpa\} w=\{wpa\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 -120 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -150 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {ipin.sym} -400 -300 0 0 {name=p21 lab=in_l}
C {opin.sym} -400 -280 0 0 {name=p22 lab=out}
C {iopin.sym} -400 -260 0 0 {name=p23 lab=vddl}
C {iopin.sym} -400 -240 0 0 {name=p24 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p25 lab=vss}
