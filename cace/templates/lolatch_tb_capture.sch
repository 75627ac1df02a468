v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lolatch capture at the pins: d_l = d0, then d1 at t1, then d2 at t2; edges at k/freq (k = 1..5), the edge under test at 4/freq} -600 -500 0 0 0.4 0.4 {}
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
C {vsource.sym} -200 -200 0 0 {name=vclk value="pulse(0 CACE\{vddl\} CACE[1/CACE\{freq\}] 20p 20p CACE[0.5/CACE\{freq\}-20e-12] CACE[1/CACE\{freq\}])" savecurrent=false}
C {lab_pin.sym} -200 -230 0 0 {name=ls2 sig_type=std_logic lab=clk_l}
C {gnd.sym} -200 -170 0 0 {name=lg2 lab=GND}
C {vsource.sym} -50 -200 0 0 {name=vd value="pwl(0 CACE[CACE\{d0\}*CACE\{vddl\}] CACE\{t1\} CACE[CACE\{d0\}*CACE\{vddl\}] CACE[CACE\{t1\}+20e-12] CACE[CACE\{d1\}*CACE\{vddl\}] CACE\{t2\} CACE[CACE\{d1\}*CACE\{vddl\}] CACE[CACE\{t2\}+20e-12] CACE[CACE\{d2\}*CACE\{vddl\}])" savecurrent=false}
C {lab_pin.sym} -50 -230 0 0 {name=ls3 sig_type=std_logic lab=d_l}
C {gnd.sym} -50 -170 0 0 {name=lg3 lab=GND}
C {code_shown.sym} -600 100 0 0 {name=s1 only_toplevel=false value=".lib cornerMOSlv.lib CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option reltol=1e-4
.option seed=CACE[floor(CACE\{iterations=1\})]
.control
set num_threads=1
let qbit = -1
let qpre = -1
let t_cq = 1
tran 2p CACE[5.45/CACE\{freq\}] 0 2p
let vdd = CACE\{vdd\}
let qp = 0.5*vdd
meas tran qp find v(q) at=CACE[4/CACE\{freq\} - 2e-12]
let qpre = qp gt vdd/2
if qp gt 0.2*vdd
  if qp lt 0.8*vdd
    let qpre = -1
  end
end
let qv = 0.5*vdd
meas tran qv find v(q) at=CACE[5/CACE\{freq\} - 2e-12]
let qbit = qv gt vdd/2
if qv gt 0.2*vdd
  if qv lt 0.8*vdd
    let qbit = -1
  end
end
meas tran t_cq trig v(clk_l) val=CACE[CACE\{vddl\}/2] rise=4 targ v(q) val=CACE[CACE\{vdd\}/2] cross=1 td=CACE[4/CACE\{freq\}]
echo $&qbit $&t_cq $&qpre > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
