qvco_tb : loaded QVCO at one band and VTUNE
* -----------------------------------------------------------------------------
* qvco_tb.sp : loaded QVCO at one band and VTUNE
* -----------------------------------------------------------------------------
* Loads: a coil on each tank, a buffer on each tank node with 30 fF, div2 on
* IP/IN and its twin on QP/QN (200 uA into their shared IBIAS), and the c2c
* buffer on div2's OIP with 15 fF for div16's clock input. VTUNE steps up by
* 20 mV at 70 ns and back at 90 ns; the charge into the qvco's VTUNE pin over
* each step, up less down, gives C_VTUNE with the drift cancelled.
.include header.spice
.include cells.spice

.param vt=0.85 code=16 dvt=0.02

* supplies and bias currents
Vdd   vdd  0 {vdd}
Vddq  vddq 0 {vdd}
Ivco  vdd ivco 100u
Icml  vdd icml 200u
Vpd   pdsrc 0 0
Rpd   pdsrc pd 1k

* band code through the control logic's output resistance
Vb4   bsrc4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb3   bsrc3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb2   bsrc2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1   bsrc1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0   bsrc0 0 {vdd*(code-2*floor(code/2))}
Rb4   bsrc4 b4 1k
Rb3   bsrc3 b3 1k
Rb2   bsrc2 b2 1k
Rb1   bsrc1 b1 1k
Rb0   bsrc0 b0 1k

* VTUNE through the filter's R3 and C3, ammeter at the pin
Vtune tsrc 0 PWL(0 {vt} 70n {vt} 70.2n {vt+dvt} 90n {vt+dvt} 90.2n {vt})
Rtune tsrc vtune 800
Ctune vtune 0 0.5p
Vcv   vtune vtpin 0

* oscillator and coils
Xqvco vddq 0 ip in qp qn vtpin b4 b3 b2 b1 b0 ivco pd qvco
Xli   ip in 0 coil
Xlq   qp qn 0 coil

* LO buffers on the mixer-switch load
Xbip  vdd 0 ip loip pd buf
Xbin  vdd 0 in loin pd buf
Xbqp  vdd 0 qp loqp pd buf
Xbqn  vdd 0 qn loqn pd buf
Cloip loip 0 30f
Cloin loin 0 30f
Cloqp loqp 0 30f
Cloqn loqn 0 30f

* divider, its twin and the c2c buffer
Xdiv  vdd 0 ip in d2ip d2in d2qp d2qn icml pd div2
Xtwin vdd 0 qp qn t2ip t2in t2qp t2qn icml pd div2
Xc2c  vdd 0 d2ip ck2g pd buf
Cck2g ck2g 0 15f

* start kick into the I tank
Ikick in ip PULSE(0 2m 0.2n 20p 20p 60p 1)

.options method=trap
.control
tran 4p 110n 0 4p

* window: settled, before the VTUNE step
let t1 = 55n
let t2 = 69n
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
meas tran ta when vi=0 rise=1 td=$&t1
meas tran tb when vi=0 rise=41 td=$&t1
let f_ghz = 40/(tb - ta)/1e9

* Q lag from I, signed: +90 when Q lags I
meas tran tqa when vq=0 rise=1 td=$&ta
let lag = 360*(tqa - ta)*f_ghz*1e9
if lag > 180
  let lag = lag - 360
end
let phase_deg = lag

* single-ended amplitude and common mode
meas tran ipmax max v(ip) from=$&t1 to=$&t2
meas tran ipmin min v(ip) from=$&t1 to=$&t2
meas tran qnmax max v(qn) from=$&t1 to=$&t2
meas tran qnmin min v(qn) from=$&t1 to=$&t2
let amp_v = (ipmax - ipmin)/2
let amp_q_v = (qnmax - qnmin)/2
let cm = (v(ip) + v(in) + v(qp) + v(qn))/4
meas tran cm_v avg cm from=$&t1 to=$&t2

* supply current of the qvco alone
meas tran iq avg i(Vddq) from=$&t1 to=$&t2
let idd_ma = -iq*1000

* peak junction forward voltage, source and drain to well, four PMOS
let js1 = v(xqvco.topi) - v(xqvco.wip)
let js2 = v(xqvco.topi) - v(xqvco.win)
let js3 = v(xqvco.topq) - v(xqvco.wqp)
let js4 = v(xqvco.topq) - v(xqvco.wqn)
let jd1 = v(ip) - v(xqvco.wip)
let jd2 = v(in) - v(xqvco.win)
let jd3 = v(qp) - v(xqvco.wqp)
let jd4 = v(qn) - v(xqvco.wqn)
meas tran fs1 max js1 from=$&t1 to=$&t2
meas tran fs2 max js2 from=$&t1 to=$&t2
meas tran fs3 max js3 from=$&t1 to=$&t2
meas tran fs4 max js4 from=$&t1 to=$&t2
meas tran fd1 max jd1 from=$&t1 to=$&t2
meas tran fd2 max jd2 from=$&t1 to=$&t2
meas tran fd3 max jd3 from=$&t1 to=$&t2
meas tran fd4 max jd4 from=$&t1 to=$&t2
let fwd = vector(8)
let fwd[0] = fs1
let fwd[1] = fs2
let fwd[2] = fs3
let fwd[3] = fs4
let fwd[4] = fd1
let fwd[5] = fd2
let fwd[6] = fd3
let fwd[7] = fd4
let junction_fwd_v = vecmax(fwd)

* small-signal C_VTUNE from the charge of the 20 mV steps
let ivt = i(Vcv)
meas tran qup integ ivt from=69n to=89n
meas tran qdown integ ivt from=89n to=109n
let cvtune_pf = (qup - qdown)/(2*0.02)*1e12

echo "f_ghz = $&f_ghz"
echo "phase_deg = $&phase_deg"
echo "amp_v = $&amp_v"
echo "cm_v = $&cm_v"
echo "idd_ma = $&idd_ma"
echo "junction_fwd_v = $&junction_fwd_v"
echo "cvtune_pf = $&cvtune_pf"
.endc
.end
