v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lolatch timing bench: clk_l at freq, d_l toggling at the falling clk_l edges} -600 -500 0 0 0.4 0.4 {}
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
C {vsource.sym} -50 -200 0 0 {name=vd value="pulse(0 CACE\{vddl\} CACE[1.5/CACE\{freq\}] 20p 20p CACE[1/CACE\{freq\}-20e-12] CACE[2/CACE\{freq\}])" savecurrent=false}
C {lab_pin.sym} -50 -230 0 0 {name=ls3 sig_type=std_logic lab=d_l}
C {gnd.sym} -50 -170 0 0 {name=lg3 lab=GND}
C {code_shown.sym} -600 100 0 0 {name=s1 only_toplevel=false value=".lib cornerMOSlv.lib CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option reltol=1e-4
.option seed=CACE[floor(CACE\{iterations=1\})]
.param per=CACE[1/CACE\{freq\}] tr=20p t0=CACE[1/CACE\{freq\}]
.control
set num_threads=1
* sentinels: a measurement that fails leaves an impossible value that fails its limit
let d_r = 1
let d_f = 1
let c_r = 1
let c_f = 2
let s_r = 1
let s_f = 1
let q_r = 1
let q_f = 1
let qdd = -1
let qddl = -1
let errors = 999
tran 2p CACE[11.3/CACE\{freq\}] 0 2p
let per = CACE[1/CACE\{freq\}]
let vdd = CACE\{vdd\}
let vddl = CACE\{vddl\}
let te6 = 6*per
meas tran d_r trig v(d_l) val=CACE[CACE\{vddl\}/2] rise=4 targ v(x1.db) val=CACE[CACE\{vdd\}/2] fall=4
meas tran d_f trig v(d_l) val=CACE[CACE\{vddl\}/2] fall=4 targ v(x1.db) val=CACE[CACE\{vdd\}/2] rise=4
meas tran c_r trig v(clk_l) val=CACE[CACE\{vddl\}/2] rise=6 targ v(x1.clk) val=CACE[CACE\{vdd\}/2] rise=6
meas tran c_f trig v(clk_l) val=CACE[CACE\{vddl\}/2] fall=6 targ v(x1.clk) val=CACE[CACE\{vdd\}/2] fall=6
meas tran s_r trig v(x1.clk) val=CACE[CACE\{vdd\}/2] rise=6 targ v(x1.clkb) val=CACE[CACE\{vdd\}/2] fall=6
meas tran s_f trig v(x1.clk) val=CACE[CACE\{vdd\}/2] fall=6 targ v(x1.clkb) val=CACE[CACE\{vdd\}/2] rise=6
meas tran q_r trig v(clk_l) val=CACE[CACE\{vddl\}/2] rise=6 targ v(q) val=CACE[CACE\{vdd\}/2] cross=1 td=CACE[5.9/CACE\{freq\}]
meas tran q_f trig v(clk_l) val=CACE[CACE\{vddl\}/2] rise=7 targ v(q) val=CACE[CACE\{vdd\}/2] cross=1 td=CACE[6.9/CACE\{freq\}]
meas tran qdd integ i(vvdd) from=CACE[4/CACE\{freq\}] to=CACE[8/CACE\{freq\}]
meas tran qddl integ i(vvddl) from=CACE[4/CACE\{freq\}] to=CACE[8/CACE\{freq\}]
* function: q just before edge k+1 equals d_l at edge k, at a logic level
let errors = 0
let k = 3
while k < 10
  let te = k*per + 10p
  let tq = (k+1)*per - 2p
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
let data_delay = d_r
if d_f gt d_r
  let data_delay = d_f
end
let clk_path = c_r
if c_f gt c_r
  let clk_path = c_f
end
let dcd = 100*abs(c_f - c_r)/per
let skew = abs(s_r)
if abs(s_f) gt abs(s_r)
  let skew = abs(s_f)
end
let clk_to_q = abs(q_r)
if abs(q_f) gt abs(q_r)
  let clk_to_q = abs(q_f)
end
let energy = -1e15*(qdd*vdd + qddl*vddl)/4
echo $&data_delay $&clk_path $&dcd $&skew $&clk_to_q $&energy $&errors $&s_r $&s_f > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
