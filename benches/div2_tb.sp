* -----------------------------------------------------------------------------
* div2_tb.sp : divide-by-2 at 4.0, 3.6 and 4.5 GHz input
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice

* tank drive, 0.4 V peak a side at 0.9 V common mode, 100 ohm source
.param fin=4e9 vcm=0.9 vpk=0.4
Vdd   VDD  0 {vdd}
Vsrcp srcp 0 dc {vcm} sin({vcm} {vpk} {fin} 0 0 0)
Vsrcn srcn 0 dc {vcm} sin({vcm} {vpk} {fin} 0 0 180)
Rsrcp srcp INP 100
Rsrcn srcn INN 100

* bias stand-in: a 1:1 PMOS mirror, as the bias block sources IBIAS
Vddb  vddb 0 {vdd}
Vddm  vddm 0 {vdd}
Iref  pref 0 dc 100u
XMref pref pref vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMout IBIAS pref vddm vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* power-down control through a logic gate's impedance
Vpd   pdsrc 0 dc 0
Rpd   pdsrc PD 1k

* device under test
Xdut VDD 0 INP INN OIP OIN OQP OQN IBIAS PD div2

* loads: the c2c buf on OIP, identical bufs on the other three outputs;
* each buf drives 15 fF, the estimate of div16's TSPC clock input
Vddl  vddl 0 {vdd}
Xc2c  vddl 0 OIP c2c  PD buf
Xdin  vddl 0 OIN bin  PD buf
Xdqp  vddl 0 OQP bqp  PD buf
Xdqn  vddl 0 OQN bqn  PD buf
Cl_c2c c2c 0 15f
Cl_bin bin 0 15f
Cl_bqp bqp 0 15f
Cl_bqn bqn 0 15f

* start the loop off its balance point
.ic v(OIP)=1.3 v(OIN)=1.7

.control
set num_threads=1
option method=trap
let flist = vector(3)
let flist[0] = 4.0e9
let flist[1] = 3.6e9
let flist[2] = 4.5e9
let k = 0
while k < 3
  let f = flist[k]
  let tin = 1/f
  let tstep = tin/125
  let tstop = 80*tin
  let t1 = 40*tin
  let t2 = 80*tin
  set fg = $&f
  alterparam fin = $&f
  reset
  tran $&tstep $&tstop 0 $&tstep
  let vi = v(OIP) - v(OIN)
  let vq = v(OQP) - v(OQN)
  let vck = v(INP) - v(INN)
  * output period over 20 cycles, input period over 40; ratio = fin/fout
  meas tran m_tout trig vi val=0 rise=15 targ vi val=0 rise=35
  meas tran m_tin  trig vck val=0 rise=30 targ vck val=0 rise=70
  * I-to-Q delay at one rising edge, I leads Q when positive
  meas tran m_ti when vi=0 rise=25
  meas tran m_tq when vq=0 rise=25
  * i_ma: the VDD pin plus the IBIAS branch the bias block spends on the cell
  meas tran m_idd avg i(Vdd) from=$&t1 to=$&t2
  meas tran m_ibias avg i(Vddm) from=$&t1 to=$&t2
  meas tran m_vmax max v(OIP) from=$&t1 to=$&t2
  meas tran m_vmin min v(OIP) from=$&t1 to=$&t2
  meas tran m_vdmax max vi from=$&t1 to=$&t2
  meas tran m_vqmax max vq from=$&t1 to=$&t2
  let tout = m_tout/20
  meas tran m_cmax max v(c2c) from=$&t1 to=$&t2
  meas tran m_cmin min v(c2c) from=$&t1 to=$&t2
  let chalf = (m_cmax + m_cmin)/2
  meas tran m_cr when v(c2c)=$&chalf rise=1 td=$&t1
  meas tran m_cf when v(c2c)=$&chalf fall=1 td=$&m_cr
  let ratio = tout/(m_tin/40)
  let ok = (abs(ratio - 2) lt 1e-3) & (m_vdmax gt 0.05)
  set ok = $&ok
  let cswing = 1e3*(m_cmax - m_cmin)
  let cduty = 100*(m_cf - m_cr)/tout
  set cswing = $&cswing
  set cduty = $&cduty
  let dq = m_tq - m_ti
  let dq = dq - tout*floor(dq/tout)
  let phase = 360*dq/tout
  let fo = 1e-9/tout
  let ima = -1e3*(m_idd + m_ibias)
  let ipin = -1e3*m_idd
  let vse = 1e3*(m_vmax - m_vmin)
  let vdi = 1e3*m_vdmax
  let vdq = 1e3*m_vqmax
  set fo = $&fo
  set ratio = $&ratio
  set phase = $&phase
  set ima = $&ima
  set ipin = $&ipin
  set vse = $&vse
  set vdi = $&vdi
  set vdq = $&vdq
  * input capacitance: projection of the input current on dV/dt
  linearize v(INP) v(srcp)
  let vin = v(INP)
  let iin = (v(srcp) - v(INP))/100
  let win = (time ge const.t1) & (time le const.t2)
  let dv = deriv(vin)
  let cin = 1e15*mean(iin*dv*win)/mean(dv*dv*win)
  let vac = vin - mean(vin*win)/mean(win)
  let rin = 1e-3*mean(vac*vac*win)/mean(iin*vac*win)
  set cff = $&cin
  set rin = $&rin
  if k = 0
    echo "divides = $ok"
    echo "fout_ghz = $fo"
    echo "ratio = $ratio"
    echo "swing_se_mv = $vse"
    echo "swing_i_diff_mv = $vdi"
    echo "swing_q_diff_mv = $vdq"
    echo "iq_phase_deg = $phase"
    echo "i_ma = $ima"
    echo "i_vdd_ma = $ipin"
    echo "cin_ff = $cff"
    echo "c2c_swing_mv = $cswing"
    echo "c2c_duty_pct = $cduty"
    echo "rin_kohm = $rin"
  end
  if k = 1
    echo "divides36 = $ok"
    echo "fout36_ghz = $fo"
    echo "ratio36 = $ratio"
    echo "iq_phase36_deg = $phase"
    echo "swing36_i_diff_mv = $vdi"
    echo "c2c36_swing_mv = $cswing"
    echo "c2c36_duty_pct = $cduty"
  end
  if k = 2
    echo "divides45 = $ok"
    echo "fout45_ghz = $fo"
    echo "ratio45 = $ratio"
    echo "iq_phase45_deg = $phase"
    echo "swing45_i_diff_mv = $vdi"
    echo "c2c45_swing_mv = $cswing"
    echo "c2c45_duty_pct = $cduty"
  end
  destroy all
  let k = k + 1
end
* power-down: every current of the cell, and the IBIAS port at its operating point
op
let vib = v(IBIAS)
set vib = $&vib
let vdv = v(VDD)
set vdv = $&vdv
alter Vpd dc = $vdv
op
let ipd = -1e6*(i(Vdd) + i(Vddm))
set ipd = $&ipd
echo "vibias_v = $vib"
echo "i_pd_ua = $ipd"
.endc
.end
