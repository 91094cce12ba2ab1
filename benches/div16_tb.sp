div16_tb : divide-by-16 ratio, reset latency, state and power
* -----------------------------------------------------------------------------
* div16_tb.sp : divide-by-16 ratio, reset latency, state, power
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice

* clock and reset timing
.param fclk  = 2.0e9
.param tclk  = {1/fclk}
.param npre  = 12
.param rphase = 0.2
.param trstb = {(npre+rphase)/fclk}

* supplies
Vdiv     vdd_div  0   {vdd}
Vdrv     vdd_drv  0   {vdd}

* clock: 40 ps edges through 200 ohm, then two inverters as the c2c buffer's output
Vclk     clk_src  0   pulse(0 {vdd} {0.5*tclk} 40p 40p {0.5*tclk-40p} {tclk})
Rclk     clk_src  clk_r  200
XD1p     clk_b    clk_r  vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XD1n     clk_b    clk_r  0       0       sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XD2p     clk      clk_b  vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XD2n     clk      clk_b  0       0       sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
Cclk_w   clk      0   10f

* RSTB from the logic, high after the first cycle; the release REL as
* cap16 drives it (here from a source): 50 ps edge through 1 kohm, rising
* at trstb, a fraction rphase of a cycle after a rising edge of the clock
* source. The vectors named rstb below are REL.
Varm     arm_src  0   pwl(0 0 {tclk} 0 {tclk+50p} {vdd})
Rarm     arm_src  arm 1k
Carm_w   arm      0   5f
Vrst     rst_src  0   pwl(0 0 {trstb} 0 {trstb+50p} {vdd})
Rrst     rst_src  rstb 1k
Crst_w   rstb     0   5f

* device under test, its clock input current read by Vclkin
Vclkin   clk      clk_dut 0
Xdut     vdd_div 0 clk_dut arm rstb s3 s2 s1 s0 out div16

* next stages: pfd FB input 5 fF plus 10 fF wire; cap16 on CLK and S3..S0,
* as in posqua_top, its gate and REF idle low, its outputs on the logic's
* 3 fF and its own release (unused here) on its wire
Cout     out      0   15f
Rgate    gate     0   1k
Xcap     vdd_div 0 clk_dut gate refl arm s3 s2 s1 s0 gate2 k3 k2 k1 k0 relc cap16
Rrefl    refl     0   1k
Crelc    relc     0   4f
Cgate2   gate2    0   8f
Ck3      k3       0   3f
Ck2      k2       0   3f
Ck1      k1       0   3f
Ck0      k0       0   3f

.control
set num_threads=1
option method=trap

* ratio, latency, state and power at 2.0 GHz and the claimed band edges,
* 0.5 and 3.0 GHz
foreach fmhz 2000 500 3000
  let fc = $fmhz * 1e6
  alterparam fclk = $&fc
  alterparam npre = 12
  alterparam rphase = 0.2
  reset
  let tc = 1 / fc
  let tstop = 100 * tc
  let tmax = tc / 80
  tran $&tmax $&tstop 0 $&tmax

  * threshold crossings of every port: ur_/uf_ flag rising/falling, tx_ the time
  let vh = v(vdd_div)[0] / 2
  let tt = time
  let n = length(tt)
  let t1 = tt[1,n-1]
  let t0 = tt[0,n-2]
  foreach sname rstb clk s0 s1 s2 s3 out
    let sd = v($sname) - vh
    let up = sd gt 0
    let tx_$sname = t0 - sd[0,n-2] * (t1 - t0) / (sd[1,n-1] - sd[0,n-2] + 1e-30)
    let ur_$sname = up[1,n-1] * (1 - up[0,n-2])
    let uf_$sname = up[0,n-2] * (1 - up[1,n-1])
  end

  * REL's release and r1, the CLK rising edge before the falling edge f1
  * that took it: the release y (internal node) last rises before stage 0's
  * first toggle, after f1
  let m = ur_rstb
  let t_rstb = vecmin(tx_rstb * m + (1 - m))
  let sd = v(xdut.qb0) - vh
  let up = sd gt 0
  let txq = t0 - sd[0,n-2] * (t1 - t0) / (sd[1,n-1] - sd[0,n-2] + 1e-30)
  let m = up[1,n-1] * (1 - up[0,n-2]) * (txq gt t_rstb)
  let t_q0 = vecmin(txq * m + (1 - m))
  let sd = v(xdut.y) - vh
  let up = sd gt 0
  let txq = t0 - sd[0,n-2] * (t1 - t0) / (sd[1,n-1] - sd[0,n-2] + 1e-30)
  let m = up[1,n-1] * (1 - up[0,n-2]) * (txq lt t_q0)
  let t_y = vecmax(txq * m)
  let m = uf_clk * (tx_clk lt t_y)
  let f1 = vecmax(tx_clk * m)
  let m = ur_clk * (tx_clk lt f1)
  let r1 = vecmax(tx_clk * m)

  * OUT rising edges after release: first, last, count
  let m = ur_out * (tx_out gt t_rstb)
  let t_out1 = vecmin(tx_out * m + (1 - m))
  let t_outl = vecmax(tx_out * m)
  let n_out = mean(m) * length(m)

  * trace OUT's first edge back through the ripple to the CLK edge rN that
  * launched it: each stage output rises as the count wraps to 0, less than
  * one cycle after its own clock
  foreach sname xdut.qb3 xdut.qb2 xdut.qb1 xdut.qb0
    let sd = v($sname) - vh
    let up = sd gt 0
    let txq = t0 - sd[0,n-2] * (t1 - t0) / (sd[1,n-1] - sd[0,n-2] + 1e-30)
    let m = up[1,n-1] * (1 - up[0,n-2]) * (txq lt t_out1)
    let t_out1 = vecmax(txq * m)
  end
  let m = ur_clk * (tx_clk lt t_out1)
  let rn = vecmax(tx_clk * m)
  let m = ur_out * (tx_out gt t_rstb)
  let t_out1 = vecmin(tx_out * m + (1 - m))
  let n_first = floor((rn - r1) / tc + 0.5) + 1
  let t_cko = t_out1 - rn

  * delay of each state edge from its CLK edge: every bit falls at rN
  * (15 to 0) and bit i rises at rN + 2^i cycles; the taps are built to
  * switch with S3, so each edge is sought from one cycle before t_cko
  let ts = t_cko - tc
  let dl = vector(8)
  let m = uf_s0 * (tx_s0 gt rn + ts)
  let dl[0] = vecmin(tx_s0 * m + (1 - m)) - rn
  let m = uf_s1 * (tx_s1 gt rn + ts)
  let dl[1] = vecmin(tx_s1 * m + (1 - m)) - rn
  let m = uf_s2 * (tx_s2 gt rn + ts)
  let dl[2] = vecmin(tx_s2 * m + (1 - m)) - rn
  let m = uf_s3 * (tx_s3 gt rn + ts)
  let dl[3] = vecmin(tx_s3 * m + (1 - m)) - rn
  let m = ur_s0 * (tx_s0 gt rn + tc + ts)
  let dl[4] = vecmin(tx_s0 * m + (1 - m)) - rn - tc
  let m = ur_s1 * (tx_s1 gt rn + 2 * tc + ts)
  let dl[5] = vecmin(tx_s1 * m + (1 - m)) - rn - 2 * tc
  let m = ur_s2 * (tx_s2 gt rn + 4 * tc + ts)
  let dl[6] = vecmin(tx_s2 * m + (1 - m)) - rn - 4 * tc
  let m = ur_s3 * (tx_s3 gt rn + 8 * tc + ts)
  let dl[7] = vecmin(tx_s3 * m + (1 - m)) - rn - 8 * tc
  let dmin = vecmin(dl)
  let dmax = vecmax(dl)

  * state check: S3..S0 sampled in the middle of the window (dmax, tc + dmin)
  * after each CLK edge r_k must read (k + 6) mod 16 (the preset 7 up to r1); OUT,
  * sampled half a cycle after its own delay, must be high for counts 0 to 7
  let win = tc + dmin - dmax
  let tau = (dmax + tc + dmin) / 2
  let hw = win / 4
  if hw lt 2e-12
    let hw = 2e-12
  end
  let u = (tt - r1 - tau) / tc
  let k = floor(u + 0.5) + 1
  let inw = (abs(u - k + 1) lt hw / tc) * (tt gt 2 * tc) * (k le 84)
  let kk = k * (k ge 1) + (k lt 1)
  let expect = (kk + 6) % 16
  let word = (v(s0) gt vh) + 2 * (v(s1) gt vh) + 4 * (v(s2) gt vh) + 8 * (v(s3) gt vh)
  let bad = inw * (word ne expect)
  let badn = bad[1,n-1] * (1 - bad[0,n-2])
  let u = (tt - r1 - t_cko - tc / 2) / tc
  let k = floor(u + 0.5) + 1
  let inw = (abs(u - k + 1) lt 0.1) * (tt gt 2 * tc) * (k le 84)
  let kk = k * (k ge 1) + (k lt 1)
  let expect = (kk + 6) % 16
  let bad = inw * ((v(out) gt vh) ne (expect lt 8))
  let bado = bad[1,n-1] * (1 - bad[0,n-2])
  let wrong = mean(badn + bado) * length(badn)
  let checked = floor((84 * tc - tau) / tc) - 1

  * supply power over four OUT periods after the first edge
  let ga = (t1 gt t_out1) * (t1 le t_out1 + 64 * tc)
  let ia = -i(vdiv)
  let q = mean(ia[1,n-1] * (t1 - t0) * ga) * (n - 1)
  let idd = q / (64 * tc)
  let pwr = idd * 2 * vh
  let ib = -i(vdrv)
  let qd = mean(ib[1,n-1] * (t1 - t0) * ga) * (n - 1)
  let pdrv = qd / (64 * tc) * 2 * vh

  let iin = abs(i(vclkin))
  let qin = mean(iin[1,n-1] * (t1 - t0) * ga) * (n - 1)
  let cin_ff = qin / (2 * 64 * 2 * vh) * 1e15
  let fout_mhz = (n_out - 1) / (t_outl - t_out1) / 1e6
  let ratio = fc / (fout_mhz * 1e6)
  let lat_ns = (t_out1 - t_rstb) * 1e9
  let lat_cyc = (t_out1 - t_rstb) / tc
  let lead_ps = (r1 - t_rstb) * 1e12
  let cko_ps = t_cko * 1e12
  let first_ps = dmin * 1e12
  let settle_ps = dmax * 1e12
  let window_ps = win * 1e12
  let idd_ua = idd * 1e6
  let p_uw = pwr * 1e6
  let pdrv_uw = pdrv * 1e6

  * OUT's second rising edge after release, 10 to 90 %: the FB edge that
  * the pfd sees, which sets the behavioural FB of the pump and loop decks
  let v10 = 0.2 * vh
  let v90 = 1.8 * vh
  let fb_rise = -1
  meas tran fb_rise trig v(out) val=$&v10 rise=2 targ v(out) val=$&v90 rise=2
  let fb_rise_ps = fb_rise * 1e12
  echo "fout_mhz_$fmhz = $&fout_mhz"
  echo "ratio_$fmhz = $&ratio"
  echo "out_edges_$fmhz = $&n_out"
  echo "first_edge_clk_$fmhz = $&n_first"
  echo "latency_cycles_$fmhz = $&lat_cyc"
  echo "latency_ns_$fmhz = $&lat_ns"
  echo "rstb_lead_ps_$fmhz = $&lead_ps"
  echo "clk_to_out_ps_$fmhz = $&cko_ps"
  echo "state_first_change_ps_$fmhz = $&first_ps"
  echo "state_settled_ps_$fmhz = $&settle_ps"
  echo "state_window_ps_$fmhz = $&window_ps"
  echo "states_checked_$fmhz = $&checked"
  echo "wrong_states_$fmhz = $&wrong"
  echo "idd_ua_$fmhz = $&idd_ua"
  echo "power_uw_$fmhz = $&p_uw"
  echo "clock_driver_uw_$fmhz = $&pdrv_uw"
  echo "clk_input_ff_$fmhz = $&cin_ff"
  echo "fb_rise_ps_$fmhz = $&fb_rise_ps"
end

* reset release phase at 2.0 GHz: RSTB swept across one cycle in ten steps,
* then the step where the taking edge changes is halved five times; lead is
* the time by which RSTB leads r1, the edge that took it
setplot const
let fc = 2e9
let tc = 1 / fc
alterparam fclk = $&fc
alterparam npre = 4
let tstop = 25 * tc + 1e-9
let tmax = tc / 80
let pk = 0
let l_prev = 0
let l_first = 0
let ph_lo = -1
let ph_hi = -1
let l_lo = 1
let l_hi = -1
let n_bad = 0
while pk lt 15
  if pk lt 10
    let ph = pk / 10
  else
    let ph = (ph_lo + ph_hi) / 2
  end
  alterparam rphase = $&ph
  reset
  tran $&tmax $&tstop 0 $&tmax

  * threshold crossings of every port: ur_/uf_ flag rising/falling, tx_ the time
  let vh = v(vdd_div)[0] / 2
  let tt = time
  let n = length(tt)
  let t1 = tt[1,n-1]
  let t0 = tt[0,n-2]
  foreach sname rstb clk out
    let sd = v($sname) - vh
    let up = sd gt 0
    let tx_$sname = t0 - sd[0,n-2] * (t1 - t0) / (sd[1,n-1] - sd[0,n-2] + 1e-30)
    let ur_$sname = up[1,n-1] * (1 - up[0,n-2])
    let uf_$sname = up[0,n-2] * (1 - up[1,n-1])
  end

  * REL's release and r1, the CLK rising edge before the falling edge f1
  * that took it: the release y (internal node) last rises before stage 0's
  * first toggle, after f1
  let m = ur_rstb
  let t_rstb = vecmin(tx_rstb * m + (1 - m))
  let sd = v(xdut.qb0) - vh
  let up = sd gt 0
  let txq = t0 - sd[0,n-2] * (t1 - t0) / (sd[1,n-1] - sd[0,n-2] + 1e-30)
  let m = up[1,n-1] * (1 - up[0,n-2]) * (txq gt t_rstb)
  let t_q0 = vecmin(txq * m + (1 - m))
  let sd = v(xdut.y) - vh
  let up = sd gt 0
  let txq = t0 - sd[0,n-2] * (t1 - t0) / (sd[1,n-1] - sd[0,n-2] + 1e-30)
  let m = up[1,n-1] * (1 - up[0,n-2]) * (txq lt t_q0)
  let t_y = vecmax(txq * m)
  let m = uf_clk * (tx_clk lt t_y)
  let f1 = vecmax(tx_clk * m)
  let m = ur_clk * (tx_clk lt f1)
  let r1 = vecmax(tx_clk * m)

  * OUT rising edges after release: first, last, count
  let m = ur_out * (tx_out gt t_rstb)
  let t_out1 = vecmin(tx_out * m + (1 - m))
  let t_outl = vecmax(tx_out * m)
  let n_out = mean(m) * length(m)

  * trace OUT's first edge back through the ripple to the CLK edge rN that
  * launched it: each stage output rises as the count wraps to 0, less than
  * one cycle after its own clock
  foreach sname xdut.qb3 xdut.qb2 xdut.qb1 xdut.qb0
    let sd = v($sname) - vh
    let up = sd gt 0
    let txq = t0 - sd[0,n-2] * (t1 - t0) / (sd[1,n-1] - sd[0,n-2] + 1e-30)
    let m = up[1,n-1] * (1 - up[0,n-2]) * (txq lt t_out1)
    let t_out1 = vecmax(txq * m)
  end
  let m = ur_clk * (tx_clk lt t_out1)
  let rn = vecmax(tx_clk * m)
  let m = ur_out * (tx_out gt t_rstb)
  let t_out1 = vecmin(tx_out * m + (1 - m))
  let n_first = floor((rn - r1) / tc + 0.5) + 1
  let t_cko = t_out1 - rn
  let lead = r1 - t_rstb
  if n_first ne 10
    let n_bad = n_bad + 1
  end
  let lead_ps = lead * 1e12
  echo "phase_lead_ps_$&pk = $&lead_ps"
  echo "phase_first_edge_clk_$&pk = $&n_first"
  if pk lt 10
    if pk eq 0
      let l_first = lead
    else
      if lead gt l_prev + tc / 2
        let ph_lo = ph - 0.1
        let l_lo = l_prev
        let ph_hi = ph
        let l_hi = lead
      end
    end
    let l_prev = lead
    if pk eq 9
      if ph_lo lt 0
        let ph_lo = 0.9
        let l_lo = lead
        let ph_hi = 1.0
        let l_hi = l_first
      end
    end
  else
    if lead lt tc / 2
      let ph_lo = ph
      let l_lo = lead
    else
      let ph_hi = ph
      let l_hi = lead
    end
  end
  let pk = pk + 1
end
let su_ok = l_lo * 1e12
let su_miss = (l_hi - tc) * 1e12
echo "rstb_setup_ps = $&su_ok"
echo "rstb_missed_lead_ps = $&su_miss"
echo "phase_latency_not_10 = $&n_bad"
.endc
.end
