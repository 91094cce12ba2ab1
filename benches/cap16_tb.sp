cap16_tb : count gate retimed into div16's clock, state captured at both gate edges
* -----------------------------------------------------------------------------
* cap16_tb.sp : gate phase swept over one CLK cycle, captures and count word
* -----------------------------------------------------------------------------
* div16 runs from a 2 GHz clock through the c2c buffer's two last inverters
* and drives S3..S0 into cap16. The count gate comes from the logic through
* 1 kohm with 50 ps edges; its pulses repeat every 20 CLK cycles plus one
* twentieth of a cycle, so 20 pulses put the rising gate edge at 20 phases
* across one cycle and the falling edge at 20 more, half a step apart.
* Each GATE2 edge is judged:
*   - C3..C0, read two and a half cycles after it, must equal S3..S0 as they stand just
*     before or just after the CLK falling edge that moved GATE2 (no mixture
*     of two words);
*   - the count word 16 x n + C, n being the FB count that the logic reads
*     at that edge (FB rising edges before GATE2's edge for states 4 to 11,
*     else the count copied at FB's last falling edge, plus one for states
*     0 to 3), less the number of CLK falling edges up to the capturing
*     edge, must be the same at every capture: the count word is coherent.
* capture_errors counts the edges that fail either check.
.include header.spice
.include cells.spice

.param fclk   = 2.0e9
.param tclk   = {1/fclk}
.param trstb  = {4.2/fclk}
.param tgate  = {40/fclk}
.param tper   = {20/fclk + 1/(20*fclk)}
.param twidth = {10/fclk + 1/(40*fclk)}

* supplies
Vdiv     vdd_div  0   {vdd}
Vcap     vdd_cap  0   {vdd}
Vdrv     vdd_drv  0   {vdd}

* clock: 40 ps edges through 200 ohm, then two inverters as the c2c buffer's output
Vclk     clk_src  0   pulse(0 {vdd} {0.5*tclk} 40p 40p {0.5*tclk-40p} {tclk})
Rclk     clk_src  clk_r  200
XD1p     clk_b    clk_r  vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XD1n     clk_b    clk_r  0       0       sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XD2p     clk      clk_b  vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XD2n     clk      clk_b  0       0       sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
Cclk_w   clk      0   10f

* div16's reset from the logic, released early
Vrst     rst_src  0   pwl(0 0 {trstb} 0 {trstb+50p} {vdd})
Rrst     rst_src  rstb 1k
Crst_w   rstb     0   5f

* count gate from the logic: 50 ps edges through 1 kohm and 5 fF of wire
Vgate    gate_src 0   pulse(0 {vdd} {tgate} 50p 50p {twidth} {tper})
Rgate    gate_src gate 1k
Cgate_w  gate     0   5f

* the release: REF's rising edges after RSTB rises release div16
Vref     ref_src  0   pulse(0 {vdd} {trstb+2n} 50p 50p {4n-50p} 8n)
Rref     ref_src  ref 50
Cref_w   ref      0   15f
Xdiv     vdd_div 0 clk rstb rel s3 s2 s1 s0 out div16
Xdut     vdd_cap 0 clk gate ref rstb s3 s2 s1 s0 gate2 c3 c2 c1 c0 rel cap16
Crel_w   rel      0   4f

* next stages: pfd FB input and wire on OUT; S3..S0 now feed cap16 and a
* wire; GATE2 a clock buffer of the logic and wire; C3..C0 logic inputs
Cout     out      0   15f
Cs3      s3       0   1f
Cs2      s2       0   1f
Cs1      s1       0   1f
Cs0      s0       0   1f
Cg2      gate2    0   5f
Cc3      c3       0   3f
Cc2      c2       0   3f
Cc1      c1       0   3f
Cc0      c0       0   3f

.control
set num_threads=1
option method=trap

let tc = 2e-9 / 4
let tstop = 40 * tc + 20 * (20 * tc + tc / 20) + 20 * tc
let tmax = tc / 80
tran $&tmax $&tstop 0 $&tmax

* threshold crossings: ur_/uf_ flag rising/falling, tx_ the time
let vh = v(vdd_cap)[0] / 2
let tt = time
let n = length(tt)
let t1 = tt[1,n-1]
let t0 = tt[0,n-2]
foreach sname clk gate gate2 out s0 s1 s2 s3
  let sd = v($sname) - vh
  let up = sd gt 0
  let tx_$sname = t0 - sd[0,n-2] * (t1 - t0) / (sd[1,n-1] - sd[0,n-2] + 1e-30)
  let ur_$sname = up[1,n-1] * (1 - up[0,n-2])
  let uf_$sname = up[0,n-2] * (1 - up[1,n-1])
end
let word_s = (v(s0) gt vh) + 2 * (v(s1) gt vh) + 4 * (v(s2) gt vh) + 8 * (v(s3) gt vh)
let word_c = (v(c0) gt vh) + 2 * (v(c1) gt vh) + 4 * (v(c2) gt vh) + 8 * (v(c3) gt vh)
let ux_g = ur_gate + uf_gate
let ux_g2 = ur_gate2 + uf_gate2

* judge every GATE2 edge after the first gate pulse
let tgate = 40 * tc
let t_prev = tgate
let edges = 0
let errors = 0
let mixed = 0
let incoherent = 0
let setup_min = 1
let hold_min = 1
let lat_min = 99
let lat_max = -1
let d_ref = 0
let guard = 50e-12
while edges lt 40
  let m = ux_g2 * (tx_gate2 gt t_prev)
  if mean(m) eq 0
    break
  end
  let tg = vecmin(tx_gate2 * m + (1 - m))
  let t_prev = tg

  * the CLK falling edge that moved GATE2, its index, the gate edge before it
  let m = uf_clk * (tx_clk lt tg)
  let fj = vecmax(tx_clk * m)
  let kj = floor(mean(uf_clk * (tx_clk lt fj + 1e-12)) * (n - 1) + 0.5)
  let m = ux_g * (tx_gate lt fj)
  let tgin = vecmax(tx_gate * m)
  let m = uf_clk * (tx_clk gt tgin) * (tx_clk lt fj + 1e-12)
  let lat = floor(mean(m) * (n - 1) + 0.5)

  * margins: last state change before the capturing edge, first after it
  let m = (ur_s0 + uf_s0) * (tx_s0 lt fj)
  let su = fj - vecmax(tx_s0 * m)
  let m = (ur_s0 + uf_s0) * (tx_s0 gt fj)
  let ho = vecmin(tx_s0 * m + (1 - m)) - fj
  foreach sname s1 s2 s3
    let m = (ur_$sname + uf_$sname) * (tx_$sname lt fj)
    let x = fj - vecmax(tx_$sname * m)
    if x lt su
      let su = x
    end
    let m = (ur_$sname + uf_$sname) * (tx_$sname gt fj)
    let x = vecmin(tx_$sname * m + (1 - m)) - fj
    if x lt ho
      let ho = x
    end
  end

  * the words: S just before and just after the capturing edge, read where
  * S stands (before its last change before fj, after its first change
  * after fj), and C two and a half cycles after the edge (they move one
  * cycle after GATE2)
  let ib = floor(mean(tt lt fj - su / 2) * n)
  let ia = floor(mean(tt lt fj + ho + (tc - ho - su) / 2) * n)
  let ic = floor(mean(tt lt fj + 2.5 * tc) * n)
  let sb = word_s[ib]
  let sa = word_s[ia]
  if ho gt guard
    let sa = sb
  end
  let cw = word_c[ic]

  * FB counts the logic copies at GATE2's edge
  let m = ur_out * (tx_out lt tg)
  let n_rise = floor(mean(m) * (n - 1) + 0.5)
  let m = uf_out * (tx_out lt tg)
  let t_fall = vecmax(tx_out * m)
  let m = ur_out * (tx_out lt t_fall)
  let n_half = floor(mean(m) * (n - 1) + 0.5)
  if cw ge 4
    if cw le 11
      let n_whole = n_rise
    else
      let n_whole = n_half
    end
  else
    let n_whole = n_half + 1
  end
  let dw = 16 * n_whole + cw - kj
  if edges eq 0
    let d_ref = dw
  end

  let bad = 0
  if cw ne sb
    if cw ne sa
      let mixed = mixed + 1
      let bad = 1
    end
  end
  if dw ne d_ref
    let incoherent = incoherent + 1
    let bad = 1
  end
  let errors = errors + bad
  if su lt setup_min
    let setup_min = su
  end
  if ho lt hold_min
    let hold_min = ho
  end
  if lat lt lat_min
    let lat_min = lat
  end
  if lat gt lat_max
    let lat_max = lat
  end
  let m = ur_clk * (tx_clk lt tgin)
  let ph_ps = (tgin - vecmax(tx_clk * m)) * 1e12
  let su_ps = su * 1e12
  let ho_ps = ho * 1e12
  echo "capture $&edges: gate phase $&ph_ps ps, latency $&lat, C $&cw, S before $&sb after $&sa, word less cycles $&dw, setup $&su_ps ps, hold $&ho_ps ps"
  let edges = edges + 1
end

* GATE2's delay after the capturing edge, at the last capture
let g2_ps = (tg - fj) * 1e12

let setup_ps = setup_min * 1e12
let hold_ps = hold_min * 1e12
echo "gate2_edges = $&edges"
echo "capture_errors = $&errors"
echo "mixed_words = $&mixed"
echo "incoherent_words = $&incoherent"
echo "state_setup_min_ps = $&setup_ps"
echo "state_hold_min_ps = $&hold_ps"
echo "gate_latency_min_cycles = $&lat_min"
echo "gate_latency_max_cycles = $&lat_max"
echo "clk_to_gate2_ps = $&g2_ps"

* supply power of cap16 over the last 20 cycles
let ga = (t1 gt tstop - 20 * tc)
let ia = -i(vcap)
let q = mean(ia[1,n-1] * (t1 - t0) * ga) * (n - 1)
let p_uw = q / (20 * tc) * 2 * vh * 1e6
echo "power_uw = $&p_uw"
.endc
.end
