buf_tb : LO buffer at 4 GHz and 2 GHz, power-down and wake
* -----------------------------------------------------------------------------
* buf_tb.sp : LO buffer bench, four cases
* -----------------------------------------------------------------------------
* buf inverts: OUT rises after the falling crossing of IN, so delays are taken
* from the input's falling crossing of its common mode to OUT rising at VDD/2.
* case 1 (tank): 4.0 GHz sine, 0.9 V common mode, 0.55 V peak, through 200 ohm
*   (the tank's impedance order), 30 fF mixer-switch load on OUT.
* case 2 (c2c): 2.0 GHz sine, 1.4 V common mode, 0.3 V peak, through 1 kohm
*   (a CML output's load resistor), 15 fF on OUT: the estimate of div16's TSPC
*   clock input.
* case 3 (pd): the case-1 drive, PD high until 4 ns, then low (50 ps edge
*   through 1 kohm). Static current from the operating point (input quiet at
*   its common mode), OUT while down with the tank running, then the wake.
* case 4 (low): case 1 at the tank's smallest swing, 0.4 V peak.
* Input capacitance is the fundamental of the input current over the input
* voltage (imaginary part over omega), with the buffer switching; gin_us is
* its real part, the loss the buffer adds to the tank.
* Each case has its own supply so that its current is measured alone.
.include header.spice
.include cells.spice

.param f1=4.0e9 f2=2.0e9 tpd=4n

* case 1: tank drive
Vdd1  vdd1   0 {vdd}
Vsig1 src1   0 SIN(0.9 0.55 {f1})
Rs1   src1   tank1 200
Vin1  tank1  in1 0
Rpd1  0      pd1 1k
X1    vdd1 0 in1 out1 pd1 buf
Cl1   out1   0 30f

* case 2: CML drive into the c2c
Vdd2  vdd2   0 {vdd}
Vsig2 src2   0 SIN(1.4 0.3 {f2})
Rs2   src2   cml2 1k
Vin2  cml2   in2 0
Rpd2  0      pd2 1k
X2    vdd2 0 in2 out2 pd2 buf
Cl2   out2   0 15f

* case 3: powered down, then woken
Vdd3  vdd3   0 {vdd}
Rs3   src1   in3 200
Vpd3  pdsrc3 0 PWL(0 {vdd} {tpd} {vdd} {tpd+50p} 0)
Rpd3  pdsrc3 pd3 1k
X3    vdd3 0 in3 out3 pd3 buf
Cl3   out3   0 30f

* case 4: smallest tank swing
Vdd4  vdd4   0 {vdd}
Vsig4 src4   0 SIN(0.9 0.4 {f1})
Rs4   src4   in4 200
Rpd4  0      pd4 1k
X4    vdd4 0 in4 out4 pd4 buf
Cl4   out4   0 30f

.options method=trap
.control
* case 3 at t=0 is powered down with a quiet input: its static current
op
let pd_i_na = -i(vdd3)*1e9
print pd_i_na
tran 0.5p 24n 0 0.5p
meas tran vdd_v avg v(vdd1) from=1n to=2n
let half = vdd_v/2
let lo20 = 0.2*vdd_v
let hi80 = 0.8*vdd_v
let pi2  = 2*3.141592653589793

* case 1: delay, duty, edges, power
meas tran tin1  when v(in1)=0.9 fall=1 td=6n
meas tran tr1   when v(out1)=$&half rise=1 td=$&tin1
meas tran tf1   when v(out1)=$&half fall=1 td=$&tr1
meas tran tr1b  when v(out1)=$&half rise=2 td=$&tin1
let tw1r = tr1 - 60e-12
let tw1f = tf1 - 60e-12
meas tran trise1 trig v(out1) val=$&lo20 rise=1 td=$&tw1r targ v(out1) val=$&hi80 rise=1 td=$&tw1r
meas tran tfall1 trig v(out1) val=$&hi80 fall=1 td=$&tw1f targ v(out1) val=$&lo20 fall=1 td=$&tw1f
meas tran iavg1 avg i(vdd1) from=6n to=8n
let delay_ps  = (tr1 - tin1)*1e12
let duty_pct  = 100*(tf1 - tr1)/(tr1b - tr1)
let rise_ps   = trise1*1e12
let fall_ps   = tfall1*1e12
let i_ma      = -iavg1*1e3
let p_mw      = i_ma*vdd_v

* case 1: input capacitance
let w1 = pi2*4.0e9
let vc1 = v(in1)*cos(w1*time)
let vs1 = v(in1)*sin(w1*time)
let ic1 = i(vin1)*cos(w1*time)
let is1 = i(vin1)*sin(w1*time)
meas tran vci1 integ vc1 from=6n to=8n
meas tran vsi1 integ vs1 from=6n to=8n
meas tran ici1 integ ic1 from=6n to=8n
meas tran isi1 integ is1 from=6n to=8n
let cin_ff = 1e15*(ici1*vsi1 - isi1*vci1)/(vci1*vci1 + vsi1*vsi1)/w1
let gin_us = 1e6*(ici1*vci1 + isi1*vsi1)/(vci1*vci1 + vsi1*vsi1)

* case 2: c2c at 2 GHz
meas tran tin2  when v(in2)=1.4 fall=1 td=6n
meas tran tr2   when v(out2)=$&half rise=1 td=$&tin2
meas tran tf2   when v(out2)=$&half fall=1 td=$&tr2
meas tran tr2b  when v(out2)=$&half rise=2 td=$&tin2
let tw2r = tr2 - 60e-12
let tw2f = tf2 - 60e-12
meas tran trise2 trig v(out2) val=$&lo20 rise=1 td=$&tw2r targ v(out2) val=$&hi80 rise=1 td=$&tw2r
meas tran tfall2 trig v(out2) val=$&hi80 fall=1 td=$&tw2f targ v(out2) val=$&lo20 fall=1 td=$&tw2f
meas tran iavg2 avg i(vdd2) from=6n to=8n
let c2c_delay_ps = (tr2 - tin2)*1e12
let c2c_duty_pct = 100*(tf2 - tr2)/(tr2b - tr2)
let c2c_rise_ps  = trise2*1e12
let c2c_fall_ps  = tfall2*1e12
let c2c_i_ma     = -iavg2*1e3
let c2c_p_mw     = c2c_i_ma*vdd_v
let w2 = pi2*2.0e9
let vc2 = v(in2)*cos(w2*time)
let vs2 = v(in2)*sin(w2*time)
let ic2 = i(vin2)*cos(w2*time)
let is2 = i(vin2)*sin(w2*time)
meas tran vci2 integ vc2 from=6n to=8n
meas tran vsi2 integ vs2 from=6n to=8n
meas tran ici2 integ ic2 from=6n to=8n
meas tran isi2 integ is2 from=6n to=8n
let c2c_cin_ff = 1e15*(ici2*vsi2 - isi2*vci2)/(vci2*vci2 + vsi2*vsi2)/w2

* case 3: power-down current, OUT held low, wake
* wake_ns: from PD falling to the first OUT rising edge within 5 ps of case 1's
meas tran vout3 max v(out3) from=1n to=4n
let pd_out_max_mv = vout3*1e3
let wake_ns = -1
let k = 1
while k <= 76
  meas tran tk3 when v(out3)=$&half rise=$&k td=4n
  let tk1w = tk3 - 125e-12
  meas tran tk1 when v(out1)=$&half rise=1 td=$&tk1w
  if abs(tk3 - tk1) < 5e-12
    let wake_ns = (tk3 - 4e-9)*1e9
    break
  end
  let k = k + 1
end

* case 4: smallest swing
meas tran tin4  when v(in4)=0.9 fall=1 td=6n
meas tran tr4   when v(out4)=$&half rise=1 td=$&tin4
meas tran tf4   when v(out4)=$&half fall=1 td=$&tr4
meas tran tr4b  when v(out4)=$&half rise=2 td=$&tin4
let low_delay_ps = (tr4 - tin4)*1e12
let low_duty_pct = 100*(tf4 - tr4)/(tr4b - tr4)

print delay_ps duty_pct rise_ps fall_ps i_ma p_mw cin_ff gin_us
print c2c_delay_ps c2c_duty_pct c2c_rise_ps c2c_fall_ps c2c_i_ma c2c_p_mw c2c_cin_ff
print pd_out_max_mv wake_ns
print low_delay_ps low_duty_pct
.endc
.end
