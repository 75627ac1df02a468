v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lolatch (block v2): d_l, clk_l (VDDL domain) -> q (VDD). Data: shifter (inverting, no VDDL well) + inverter matching the clock generator's stage; clock: shifter (its pull-down node cs) + local two-phase generator; DFFA captures on clk_l rising: clk_l -> cs -> clk/clkb -> slave gate -> q} -400 -400 0 0 0.4 0.4 {}
C {lolatch_ls.sym} 0 0 0 0 {name=xlsd wnb=1.30u wlb=2.10u llb=0.13u wpb=2.10u lpb=0.13u wna=1.65u wpa=0.18u lpa=0.15u}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=d_l}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=db}
C {lab_pin.sym} -40 -40 0 0 {name=l3 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 0 -40 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 40 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lolatch_inv.sym} 300 0 0 0 {name=xdi wp=1.00u wn=0.82u}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=db}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=dff}
C {lab_pin.sym} 300 -40 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 40 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lolatch_ls.sym} 0 400 0 0 {name=xlsc wnb=1.65u wlb=1.70u llb=0.14u wpb=2.10u lpb=0.13u wna=1.50u wpa=0.15u lpa=0.25u}
C {lab_pin.sym} -80 400 0 0 {name=l10 sig_type=std_logic lab=clk_l}
C {lab_pin.sym} 80 400 0 0 {name=l11 sig_type=std_logic lab=cs}
C {lab_pin.sym} -40 360 0 0 {name=l12 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 0 360 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 440 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lolatch_clkgen.sym} 300 400 0 0 {name=xgen wip=1.00u win=0.55u lip=0.13u wtp=0.58u wtn=0.30u}
C {lab_pin.sym} 220 390 0 0 {name=l15 sig_type=std_logic lab=cs}
C {lab_pin.sym} 380 390 0 0 {name=l16 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 410 0 0 {name=l17 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 300 350 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 450 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lolatch_dffa.sym} 600 200 0 0 {name=xff }
C {lab_pin.sym} 520 180 0 0 {name=l20 sig_type=std_logic lab=dff}
C {lab_pin.sym} 520 200 0 0 {name=l21 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 220 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 680 180 0 0 {name=l23 sig_type=std_logic lab=q}
C {lab_pin.sym} 600 140 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 260 0 0 {name=l25 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p26 lab=d_l}
C {ipin.sym} -400 -280 0 0 {name=p27 lab=clk_l}
C {opin.sym} -400 -260 0 0 {name=p28 lab=q}
C {iopin.sym} -400 -240 0 0 {name=p29 lab=vddl}
C {iopin.sym} -400 -220 0 0 {name=p30 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p31 lab=vss}
