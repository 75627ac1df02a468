v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lolatch_ls: VDDL -> VDD level shifter, out = not in_l. Cross-coupled pair whose pull-ups are current-limited by a series pmos gated by the same side's low-domain input (MLA by in_l, MLB by inb2); the b side's pull-down MNB and its limiter MLB have separate VDDL inverters (xil, xil2), each sized for the edge it must make fast; MUB boosts the rise of b at high VDDL; b read by an inverter} -400 -400 0 0 0.4 0.4 {}
C {lolatch_inv.sym} -300 0 0 0 {name=xil wp=\{wilp\} wn=\{wiln\} lp=\{lilp\}}
C {lab_pin.sym} -380 0 0 0 {name=l1 sig_type=std_logic lab=in_l}
C {lab_pin.sym} -220 0 0 0 {name=l2 sig_type=std_logic lab=inb}
C {lab_pin.sym} -300 -40 0 0 {name=l3 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -300 40 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNA l=0.13u w=\{wna\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 240 0 0 {name=l6 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 20 270 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MNB l=0.13u w=\{wnb\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 240 0 0 {name=l10 sig_type=std_logic lab=inb}
C {lab_pin.sym} 320 270 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 240 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MLA l=\{lpa\} w=\{wla\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l13 sig_type=std_logic lab=pa}
C {lab_pin.sym} -20 -240 0 0 {name=l14 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 20 -270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -240 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MXA l=\{lpa\} w=\{wxa\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 -120 0 0 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 -150 0 0 {name=l19 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 -120 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=MLB l=\{lp\} w=\{wlb\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 -240 0 0 {name=l22 sig_type=std_logic lab=inb2}
C {lab_pin.sym} 320 -270 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -240 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MXB l=\{lp\} w=\{wxb\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 -120 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 -150 0 0 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -120 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lolatch_inv.sym} 600 0 0 0 {name=xo wp=\{wop\} wn=\{won\} lp=\{lop\}}
C {lab_pin.sym} 520 0 0 0 {name=l29 sig_type=std_logic lab=b}
C {lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 -40 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 40 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MUB l=0.13u w=\{wub\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 240 0 0 {name=l41 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 620 270 0 0 {name=l42 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 240 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lolatch_inv.sym} -300 -200 0 0 {name=xil2 wp=\{wilp2\} wn=\{wiln2\} lp=\{lilp2\}}
C {lab_pin.sym} -380 -200 0 0 {name=l44 sig_type=std_logic lab=in_l}
C {lab_pin.sym} -220 -200 0 0 {name=l45 sig_type=std_logic lab=inb2}
C {lab_pin.sym} -300 -240 0 0 {name=l46 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -300 -160 0 0 {name=l47 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p33 lab=in_l}
C {opin.sym} -400 -280 0 0 {name=p34 lab=out}
C {iopin.sym} -400 -260 0 0 {name=p35 lab=vddl}
C {iopin.sym} -400 -240 0 0 {name=p36 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p37 lab=vss}
