* -----------------------------------------------------------------------------
* pfd_tb.sp : PFD reset width, phase response, lock window, EN
* -----------------------------------------------------------------------------
* REF and FB at 125 MHz, 40 ps edges through 200 ohm. FB lags REF by dph
* (positive: REF leads, UP wider). The pfd drives the real pump at code 16;
* OUT is held at 0.9 V by Vhold through 1 ohm, so the charge that the pump
* delivers in one REF cycle is the integral of i(Vhold). The pfd has its
* own supply source so that its power is read apart from the pump's.
* Figures come from the eleventh REF cycle (edge at 82 ns), once the pump's
* switch-level rails and dump node have settled.
.include header.spice
.include cells.spice

Vdd     vdd     0       {vdd}
Vddp    vddp    0       {vdd}

* clocks: 40 ps edges, 200 ohm source impedance
Vref    nref    0       PULSE(0 {vdd} 2n 40p 40p 3.96n 8n)
Rref    nref    ref     200
Vfb     nfb     0       PULSE(0 {vdd} 2n 40p 40p 3.96n 8n)
Rfb     nfb     fb      200
Ven     nen     0       {vdd}
Ren     nen     en      200

Xpfd vddp 0 ref fb en up upb dn dnb lockwin pfd

* lock window input of the logic: a small gate estimate
Clw     lockwin 0       3f

* load: the pump at code 16, enabled, with its bias and filter
Iunit   vdd     iunit   60u
Vcala   vcala   0       0.75
Vcalm   vcalm   0       0.90
Vcalb   vcalb   0       1.05
Vcpen   ncpen   0       {vdd}
Rcpen   ncpen   cpen    1k
Vcode4  nc4     0       {vdd}
Rc4     nc4     c4      1k
Rc3     0       c3      1k
Rc2     0       c2      1k
Rc1     0       c1      1k
Rc0     0       c0      1k
Rcal    0       cal     1k
Rs1     0       cs1     1k
Rs0     0       cs0     1k
Rpd     0       pd      1k
Xcp vdd 0 up upb dn dnb c4 c3 c2 c1 c0 cpen pd cal cs1 cs0 iunit vcala vcalm vcalb out cp
Xlpf 0 out vtune lpf
Cvar    vtune   0       1.5p
Vhold   nhold   0       0.9
Rhold   out     nhold   1

.control
set num_threads=1
op
let vd = v(vdd)
let vhalf = vd/2
set vdv = "$&vd"
set vh = "$&vhalf"
echo "vdd_v = $vdv"

* phase sweep in ps (FB delay after REF)
foreach dph 0 100 -100 10 -10 200 2000
  let tfb = 2e-9 + $dph*1e-12
  if $dph = 2000
    let tfb = 2e-9 + 2e-9
  end
  set tfbv = "$&tfb"
  alter @vfb[pulse] = [ 0 $vdv $tfbv 40p 40p 3.96n 8n ]
  tran 1p 92n 0 5p
  meas tran upr when v(up)=$vh rise=11
  meas tran upf when v(up)=$vh fall=11
  meas tran dnr when v(dn)=$vh rise=11
  meas tran dnf when v(dn)=$vh fall=11
  meas tran ubf when v(upb)=$vh fall=11
  meas tran ubr when v(upb)=$vh rise=11
  meas tran dbf when v(dnb)=$vh fall=11
  meas tran dbr when v(dnb)=$vh rise=11
  meas tran qcyc integ i(vhold) from=81n to=89n
  meas tran lwmax max v(lockwin) from=81n to=90n
  meas tran ipfd avg i(vddp) from=81n to=89n
  meas tran icp avg i(vdd) from=81n to=89n
  let wup = (upf - upr)*1e12
  let wdn = (dnf - dnr)*1e12
  let skew_up = (ubf - upr)*1e12
  let skew_dn = (dbf - dnr)*1e12
  let skew_upf = (ubr - upf)*1e12
  let q = qcyc*1e15
  let lw = lwmax
  if $dph = 0
    echo "reset_pulse_up_ps = $&wup"
    echo "reset_pulse_dn_ps = $&wdn"
    echo "upb_skew_rise_ps = $&skew_up"
    echo "upb_skew_fall_ps = $&skew_upf"
    echo "dnb_skew_ps = $&skew_dn"
    echo "q_fc_0ps = $&q"
    echo "lockwin_v_0ps = $&lw"
    let ppfd = -ipfd*$vdv*1e3
    let pcp = -icp*$vdv*1e3
    echo "power_pfd_mw = $&ppfd"
    echo "power_cp_dyn_mw = $&pcp"
  end
  if $dph = 100
    let d = wup - wdn
    echo "up_width_ps_p100 = $&wup"
    echo "dn_width_ps_p100 = $&wdn"
    echo "up_minus_dn_ps_p100 = $&d"
    echo "q_fc_p100 = $&q"
    set qp100 = "$&q"
  end
  if $dph = -100
    let d = wup - wdn
    echo "up_width_ps_m100 = $&wup"
    echo "dn_width_ps_m100 = $&wdn"
    echo "up_minus_dn_ps_m100 = $&d"
    echo "q_fc_m100 = $&q"
    let kw = ($qp100 - $&q)/200*1e3
    echo "kpd_wide_ua = $&kw"
  end
  if $dph = 10
    set q10 = "$&q"
  end
  if $dph = -10
    set qm10 = "$&q"
    let kn = ($q10 - $&q)/20*1e3
    echo "q_fc_p10 = $q10"
    echo "q_fc_m10 = $&q"
    echo "kpd_near_zero_ua = $&kn"
  end
  if $dph = 200
    let lwf = 0
    if lw > $vh
      let lwf = 1
    end
    echo "lockwin_v_200ps = $&lw"
    echo "lockwin_fires_200ps = $&lwf"
  end
  if $dph = 2000
    meas tran lwr when v(lockwin)=$vh rise=1 from=81n
    let lwd = (lwr - upr)*1e12
    echo "lockwin_delay_ps = $&lwd"
    let lwf = 0
    if lw > $vh
      let lwf = 1
    end
    echo "lockwin_v_2ns = $&lw"
    echo "lockwin_fires_2ns = $&lwf"
  end
  echo "phase_ps $dph : up_ps $&wup dn_ps $&wdn q_fc $&q"
end

* EN low: UP and DN stay low through REF and FB edges
alter @vfb[pulse] = [ 0 $vdv 2.1n 40p 40p 3.96n 8n ]
alter ven dc = 0
tran 1p 92n 0 5p
meas tran upmax max v(up) from=1n to=92n
meas tran dnmax max v(dn) from=1n to=92n
meas tran ubmin min v(upb) from=1n to=92n
meas tran dbmin min v(dnb) from=1n to=92n
echo "en_low_up_max_v = $&upmax"
echo "en_low_dn_max_v = $&dnmax"
echo "en_low_upb_min_v = $&ubmin"
echo "en_low_dnb_min_v = $&dbmin"
.endc
.end
