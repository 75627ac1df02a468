v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lolatch static current in a defined state: q_state is clocked in (clk_l pulse 1-2 ns), clk_l goes to clk_state at 3 ns, d_l to d_state at 3.5 ns; current averaged over 18-20 ns} -600 -500 0 0 0.4 0.4 {}
C {lolatch.sym} 300 0 0 0 {name=x1}
C {lab_pin.sym} 220 -10 0 0 {name=l_d_l sig_type=std_logic lab=d_l}
C {lab_pin.sym} 220 10 0 0 {name=l_clk_l sig_type=std_logic lab=clk_l}
C {lab_pin.sym} 380 -10 0 0 {name=l_q sig_type=std_logic lab=q}
C {lab_pin.sym} 260 -50 0 0 {name=l_vddl sig_type=std_logic lab=vddl}
C {lab_pin.sym} 300 -50 0 0 {name=l_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 50 0 0 {name=l_vss sig_type=std_logic lab=GND}
C {vsource.sym} -500 -200 0 0 {name=vvdd value="CACE\{vdd\}" savecurrent=false}
C {lab_pin.sym} -500 -230 0 0 {name=ls0 sig_type=std_logic lab=vdd}
C {gnd.sym} -500 -170 0 0 {name=lg0 lab=GND}
C {vsource.sym} -350 -200 0 0 {name=vvddl value="CACE\{vddl\}" savecurrent=false}
C {lab_pin.sym} -350 -230 0 0 {name=ls1 sig_type=std_logic lab=vddl}
C {gnd.sym} -350 -170 0 0 {name=lg1 lab=GND}
C {vsource.sym} -200 -200 0 0 {name=vclk value="pwl(0 0 1n 0 1.02n CACE\{vddl\} 2n CACE\{vddl\} 2.02n 0 3n 0 3.02n CACE[CACE\{clk_state\}*CACE\{vddl\}])" savecurrent=false}
C {lab_pin.sym} -200 -230 0 0 {name=ls2 sig_type=std_logic lab=clk_l}
C {gnd.sym} -200 -170 0 0 {name=lg2 lab=GND}
C {vsource.sym} -50 -200 0 0 {name=vd value="pwl(0 0 0.2n 0 0.22n CACE[CACE\{q_state\}*CACE\{vddl\}] 3.5n CACE[CACE\{q_state\}*CACE\{vddl\}] 3.52n CACE[CACE\{d_state\}*CACE\{vddl\}])" savecurrent=false}
C {lab_pin.sym} -50 -230 0 0 {name=ls3 sig_type=std_logic lab=d_l}
C {gnd.sym} -50 -170 0 0 {name=lg3 lab=GND}
C {code_shown.sym} -600 100 0 0 {name=s1 only_toplevel=false value=".lib cornerMOSlv.lib CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option reltol=1e-4
.option seed=CACE[floor(CACE\{iterations=1\})]
.control
set num_threads=1
let idd = 1
let iddl = 1
tran 10p 20n 0 100p
meas tran idd avg i(vvdd) from=18n to=20n
meas tran iddl avg i(vvddl) from=18n to=20n
let static_current = abs(idd) + abs(iddl)
echo $&static_current > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
