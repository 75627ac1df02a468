v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lolatch PRBS7 bench: 40 bits at freq, data changing at the falling clk_l edges; errors = bits where q differs from the data at the pins one cycle earlier (the first nbits of the stream are run)} -600 -500 0 0 0.4 0.4 {}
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
C {vsource.sym} -200 -200 0 0 {name=vclk value="pulse(0 CACE\{vddl\} CACE[2/CACE\{freq\}] 20p 20p CACE[0.5/CACE\{freq\}-20e-12] CACE[1/CACE\{freq\}])" savecurrent=false}
C {lab_pin.sym} -200 -230 0 0 {name=ls2 sig_type=std_logic lab=clk_l}
C {gnd.sym} -200 -170 0 0 {name=lg2 lab=GND}
C {vsource.sym} -50 -200 0 0 {name=vd value="pwl(0 0 CACE[(0 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(0 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(1 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(1 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(2 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(2 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(3 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(3 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(4 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(4 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(5 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(5 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(6 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(6 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(7 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(7 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(8 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(8 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(9 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(9 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(10 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(10 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(11 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(11 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(12 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(12 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(13 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(13 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(14 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(14 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(15 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(15 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(16 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(16 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(17 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(17 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(18 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(18 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(19 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(19 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(20 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(20 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(21 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(21 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(22 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(22 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(23 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(23 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(24 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(24 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(25 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(25 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(26 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(26 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(27 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(27 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(28 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(28 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(29 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(29 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(30 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(30 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(31 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(31 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(32 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(32 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(33 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(33 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(34 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(34 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(35 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(35 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(36 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(36 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}] CACE[(37 + 1.5)/CACE\{freq\}] CACE[0*CACE\{vddl\}] CACE[(37 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(38 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(38 + 1.5)/CACE\{freq\} + 20e-12] CACE[1*CACE\{vddl\}] CACE[(39 + 1.5)/CACE\{freq\}] CACE[1*CACE\{vddl\}] CACE[(39 + 1.5)/CACE\{freq\} + 20e-12] CACE[0*CACE\{vddl\}])" savecurrent=false}
C {lab_pin.sym} -50 -230 0 0 {name=ls3 sig_type=std_logic lab=d_l}
C {gnd.sym} -50 -170 0 0 {name=lg3 lab=GND}
C {code_shown.sym} -600 100 0 0 {name=s1 only_toplevel=false value=".lib cornerMOSlv.lib CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option reltol=1e-4
.option seed=CACE[floor(CACE\{iterations=1\})]
.control
set num_threads=1
let errors = 999
let q_up = 1
let q_dn = 1
tran 2p CACE[(CACE\{nbits=40\} + 2.3)/CACE\{freq\}] 0 CACE[2e-12 + 0.0025/CACE\{freq\}]
let per = CACE[1/CACE\{freq\}]
let vdd = CACE\{vdd\}
let vddl = CACE\{vddl\}
meas tran q_up trig v(clk_l) val=CACE[CACE\{vddl\}/2] rise=8 targ v(q) val=CACE[CACE\{vdd\}/2] rise=1 td=CACE[(7 + 1.9)/CACE\{freq\}]
meas tran q_dn trig v(clk_l) val=CACE[CACE\{vddl\}/2] rise=9 targ v(q) val=CACE[CACE\{vdd\}/2] fall=1 td=CACE[(8 + 1.9)/CACE\{freq\}]
* q before edge k+1 must be the bit at the pins at edge k, at a logic level
let errors = 0
let k = 4
while k < CACE\{nbits=40\} - 1
  let te = (k + 2)*per + 10p
  let tq = (k + 3)*per - 2p
  let qk = 0.5*vdd
  meas tran dk find v(d_l) at=$&te
  meas tran qk find v(q) at=$&tq
  let want = dk gt vddl/2
  let got = qk gt vdd/2
  if want ne got
    let errors = errors + 1
  end
  if qk gt 0.2*vdd
    if qk lt 0.8*vdd
      let errors = errors + 1
    end
  end
  let k = k + 1
end
let clk_to_q = q_up
if q_dn gt q_up
  let clk_to_q = q_dn
end
echo $&errors $&clk_to_q > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
