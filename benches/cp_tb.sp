* -----------------------------------------------------------------------------
* cp_tb.sp : charge pump currents, matching, leakage and calibration mux
* -----------------------------------------------------------------------------
* OUT is held by Vhold through Rhold (1 ohm) and loaded by the loop filter
* with 1.5 pF of varactor estimate on VTUNE. Currents are read in Vhold:
* i(Vhold) > 0: current flows out of the pump into the holding source.
* States: UP alone, DN alone, both (the reset overlap: the net current is
* the mismatch itself), EN low with UP and DN both high (leakage), standby
* (PD high, EN, UP and DN low: leakage and supply current), CAL with the
* hold released (the mux drives the filter), and a CALSEL step from vcal_a
* to vcal_b that the filter settles through the mux.
.include header.spice
.include cells.spice

* supply and bias (the bias block sources I_u from a PMOS mirror)
Vdd     vdd     0       {vdd}
Iunit   vdd     iunit   60u

* calibration levels from the bias block (buffered)
Vcala   vcala   0       0.75
Vcalm   vcalm   0       0.90
Vcalb   vcalb   0       1.05

* logic inputs through 200 ohm source impedance
Vup     nup     0       0
Rup     nup     up      200
Vupb    nupb    0       {vdd}
Rupb    nupb    upb     200
Vdn     ndn     0       0
Rdn     ndn     dn      200
Vdnb    ndnb    0       {vdd}
Rdnb    ndnb    dnb     200
Ven     nen     0       {vdd}
Ren     nen     en      200
Vcal    ncal    0       0
Rcal    ncal    cal     200
Vpd     npd     0       0
Rpd     npd     pd      200
Vs1     ns1     0       dc 0 PULSE(0 0 1n 100p 100p 1 2)
Rs1     ns1     cs1     200
Vs0     ns0     0       dc 0 PULSE(0 0 1n 100p 100p 1 2)
Rs0     ns0     cs0     200
Vc4     nc4     0       0
Rc4     nc4     c4      200
Vc3     nc3     0       0
Rc3     nc3     c3      200
Vc2     nc2     0       0
Rc2     nc2     c2      200
Vc1     nc1     0       0
Rc1     nc1     c1      200
Vc0     nc0     0       {vdd}
Rc0     nc0     c0      200

* device under test
Xcp vdd 0 up upb dn dnb c4 c3 c2 c1 c0 en pd cal cs1 cs0 iunit vcala vcalm vcalb out cp

* load: loop filter and varactor estimate
Xlpf 0 out vtune lpf
Cvar vtune 0 1.5p

* holding source for OUT
Vhold   nhold   0       0.85
Rhold   out     nhold   1

.control
set num_threads=1
op
let vd = v(vdd)
set vdv = "$&vd"
echo "vdd_v = $vdv"
set worst = 0
* codes 1, 16, 31 as C4..C0
foreach code 1 16 31
  if $code = 1
    set bits = ( 0 0 0 0 1 )
  end
  if $code = 16
    set bits = ( 1 0 0 0 0 )
  end
  if $code = 31
    set bits = ( 1 1 1 1 1 )
  end
  alter vc4 dc = $bits[1]*$vdv
  alter vc3 dc = $bits[2]*$vdv
  alter vc2 dc = $bits[3]*$vdv
  alter vc1 dc = $bits[4]*$vdv
  alter vc0 dc = $bits[5]*$vdv
* UP alone
  alter vup dc = $vdv
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vdv
  dc vhold 0.40 1.30 0.05
  set pu = "$curplot"
* DN alone
  alter vup dc = 0
  alter vupb dc = $vdv
  alter vdn dc = $vdv
  alter vdnb dc = 0
  dc vhold 0.40 1.30 0.05
  set pd = "$curplot"
* both on: the net current is UP minus DN
  alter vup dc = $vdv
  alter vupb dc = 0
  dc vhold 0.40 1.30 0.05
  let iup = {$pu}.vhold#branch
  let idn = -{$pd}.vhold#branch
  let inet = vhold#branch
  let vo = v(out)
  let mis = 200*(iup - idn)/(iup + idn)
  let mnet = 200*inet/(iup + idn)
  let mmax = maximum(abs(mis))
  let nmax = maximum(abs(mnet))
  let imid_up = iup[9]*1e6
  let imid_dn = idn[9]*1e6
  let iup_lo = minimum(iup)*1e6
  let iup_hi = maximum(iup)*1e6
  let idn_lo = minimum(idn)*1e6
  let idn_hi = maximum(idn)*1e6
  echo "i_up_ua_code$code = $&imid_up"
  echo "i_dn_ua_code$code = $&imid_dn"
  echo "i_up_min_ua_code$code = $&iup_lo"
  echo "i_up_max_ua_code$code = $&iup_hi"
  echo "i_dn_min_ua_code$code = $&idn_lo"
  echo "i_dn_max_ua_code$code = $&idn_hi"
  echo "mismatch_pct_code$code = $&mmax"
  echo "net_mismatch_pct_code$code = $&nmax"
  print vo mis mnet
  let wv = $worst
  if mmax > wv
    set worst = "$&mmax"
  end
end
echo "mismatch_pct = $worst"

* EN low with UP and DN high: leakage (code 31)
alter ven dc = 0
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = $vdv
alter vdnb dc = 0
dc vhold 0.40 1.30 0.05
let ileak = maximum(abs(vhold#branch))*1e9
echo "i_leak_en_na = $&ileak"

* standby as the logic holds it: PD high, EN low, the pfd's UP and DN low
* (UPB and DNB high): leakage at OUT and the pump's standby power
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = 0
alter vdnb dc = $vdv
alter vpd dc = $vdv
alter ven dc = 0
dc vhold 0.40 1.30 0.05
let isb = maximum(abs(vhold#branch))*1e9
let isb_lo = vhold#branch[0]*1e9
let isb_mid = vhold#branch[10]*1e9
let isb_hi = vhold#branch[18]*1e9
echo "i_leak_pd_na = $&isb"
echo "i_leak_pd_na_0v40 = $&isb_lo"
echo "i_leak_pd_na_0v90 = $&isb_mid"
echo "i_leak_pd_na_1v30 = $&isb_hi"
op
let psb = -vdd#branch*$vdv*1e6
echo "power_standby_uw = $&psb"
alter vpd dc = 0

* CAL: hold released, the mux drives the filter
alter ven dc = $vdv
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = 0
alter vdnb dc = $vdv
alter rhold = 1e12
alter vcal dc = $vdv
alter vs1 dc = 0
alter vs0 dc = 0
op
let e00 = (v(out) - v(vcalm))*1e3
echo "cal_err_mv_sel00 = $&e00"
alter vs0 dc = $vdv
op
let e01 = (v(out) - v(vcala))*1e3
echo "cal_err_mv_sel01 = $&e01"
alter vs1 dc = $vdv
alter vs0 dc = 0
op
let e10 = (v(out) - v(vcalb))*1e3
echo "cal_err_mv_sel10 = $&e10"
alter vs0 dc = $vdv
op
let e11 = (v(out) - v(vcalm))*1e3
echo "cal_err_mv_sel11 = $&e11"

* CAL step: CALSEL 01 to 10 at 20 ns (vcal_a to vcal_b through the filter)
alter @vs1[pulse] = [ 0 $vdv 20n 100p 100p 1 2 ]
alter @vs0[pulse] = [ $vdv 0 20n 100p 100p 1 2 ]
tran 1n 4u 0 5n
meas tran tset when v(out)=1.049 rise=1
meas tran tset10 when v(out)=1.020 rise=1
let ts = (tset - 20e-9)*1e9
let ts10 = (tset10 - 20e-9)*1e9
echo "cal_settle_1mv_ns = $&ts"
echo "cal_settle_30mv_ns = $&ts10"

* power at code 16, EN high, idle
alter vcal dc = 0
alter rhold = 1
alter vhold dc = 0.9
alter vc4 dc = $vdv
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
let pw = -vdd#branch*$vdv*1e3
echo "power_mw_code16 = $&pw"
.endc
.end
