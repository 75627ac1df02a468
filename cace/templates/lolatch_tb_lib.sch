v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lolatch characterisation for the Liberty view: clk_l ramps (0-100 %) in tr_clk, rising at k/freq (k = 1..5), falling half a period later, then at 6/freq to clk_end; d_l = d0, ramps in tr_d to d1 at t1 and to d2 at t2; q loaded by cload; the edge under test at 4/freq; supply currents averaged over the last 2 ns before tstop, q read 1 ps before tstop} -600 -500 0 0 0.4 0.4 {}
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
C {vsource.sym} -200 -200 0 0 {name=vclk value="pwl(0 0 CACE[1/CACE\{freq\}] 0 CACE[1/CACE\{freq\}+CACE\{tr_clk\}] CACE\{vddl\} CACE[1.5/CACE\{freq\}] CACE\{vddl\} CACE[1.5/CACE\{freq\}+CACE\{tr_clk\}] 0 CACE[2/CACE\{freq\}] 0 CACE[2/CACE\{freq\}+CACE\{tr_clk\}] CACE\{vddl\} CACE[2.5/CACE\{freq\}] CACE\{vddl\} CACE[2.5/CACE\{freq\}+CACE\{tr_clk\}] 0 CACE[3/CACE\{freq\}] 0 CACE[3/CACE\{freq\}+CACE\{tr_clk\}] CACE\{vddl\} CACE[3.5/CACE\{freq\}] CACE\{vddl\} CACE[3.5/CACE\{freq\}+CACE\{tr_clk\}] 0 CACE[4/CACE\{freq\}] 0 CACE[4/CACE\{freq\}+CACE\{tr_clk\}] CACE\{vddl\} CACE[4.5/CACE\{freq\}] CACE\{vddl\} CACE[4.5/CACE\{freq\}+CACE\{tr_clk\}] 0 CACE[5/CACE\{freq\}] 0 CACE[5/CACE\{freq\}+CACE\{tr_clk\}] CACE\{vddl\} CACE[5.5/CACE\{freq\}] CACE\{vddl\} CACE[5.5/CACE\{freq\}+CACE\{tr_clk\}] 0 CACE[6/CACE\{freq\}] 0 CACE[6/CACE\{freq\}+CACE\{tr_clk\}] CACE[CACE\{clk_end\}*CACE\{vddl\}])" savecurrent=false}
C {lab_pin.sym} -200 -230 0 0 {name=ls2 sig_type=std_logic lab=clk_l}
C {gnd.sym} -200 -170 0 0 {name=lg2 lab=GND}
C {vsource.sym} -50 -200 0 0 {name=vd value="pwl(0 CACE[CACE\{d0\}*CACE\{vddl\}] CACE\{t1\} CACE[CACE\{d0\}*CACE\{vddl\}] CACE[CACE\{t1\}+CACE\{tr_d\}] CACE[CACE\{d1\}*CACE\{vddl\}] CACE\{t2\} CACE[CACE\{d1\}*CACE\{vddl\}] CACE[CACE\{t2\}+CACE\{tr_d\}] CACE[CACE\{d2\}*CACE\{vddl\}])" savecurrent=false}
C {lab_pin.sym} -50 -230 0 0 {name=ls3 sig_type=std_logic lab=d_l}
C {gnd.sym} -50 -170 0 0 {name=lg3 lab=GND}
C {code_shown.sym} -600 100 0 0 {name=s1 only_toplevel=false value=".lib cornerMOSlv.lib CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option reltol=1e-4
.option seed=CACE[floor(CACE\{iterations=1\})]
cload q 0 CACE\{cload\}
.control
set num_threads=1
let qbit = -1
let qpre = -1
let t_cq = 1
let q_tran = 1
let qclk_r = -1
let qclk_f = -1
let qd = -1
let idd = 1
let iddl = 1
let qend = -1
tran 2p CACE\{tstop\} 0 2p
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
let qe = 0.5*vdd
meas tran qe find v(q) at=CACE[CACE\{tstop\} - 1e-12]
let qend = qe gt vdd/2
if qe gt 0.2*vdd
  if qe lt 0.8*vdd
    let qend = -1
  end
end
meas tran t_cq trig v(clk_l) val=CACE[CACE\{vddl\}/2] rise=4 targ v(q) val=CACE[CACE\{vdd\}/2] cross=1 td=CACE[4/CACE\{freq\}]
meas tran q_tran trig v(q) val=CACE[CACE\{vdd\}*(0.8-0.6*CACE\{d1\})] cross=1 td=CACE[4/CACE\{freq\}] targ v(q) val=CACE[CACE\{vdd\}*(0.2+0.6*CACE\{d1\})] cross=1 td=CACE[4/CACE\{freq\}]
meas tran qclk_r integ i(vclk) from=CACE[4/CACE\{freq\}-1e-12] to=CACE[4/CACE\{freq\}+CACE\{tr_clk\}+0.3e-9]
meas tran qclk_f integ i(vclk) from=CACE[4.5/CACE\{freq\}-1e-12] to=CACE[4.5/CACE\{freq\}+CACE\{tr_clk\}+0.3e-9]
meas tran qd integ i(vd) from=CACE[CACE\{t1\}-1e-12] to=CACE[CACE\{t1\}+CACE\{tr_d\}+0.3e-9]
meas tran idd avg i(vvdd) from=CACE[CACE\{tstop\}-2e-9] to=CACE\{tstop\}
meas tran iddl avg i(vvddl) from=CACE[CACE\{tstop\}-2e-9] to=CACE\{tstop\}
echo $&qbit $&t_cq $&qpre $&q_tran $&qclk_r $&qclk_f $&qd $&idd $&iddl $&qend > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
