* Posqua loop on behavioural stand-ins, with the transistor-free loop filter cell
* -----------------------------------------------------------------------------
* The oscillator integrates its frequency as a phase (1 V a cycle), the divider
* is a smooth function of that phase, the detector is two XSPICE flip-flops
* with a delayed AND reset and the pump is a current of +-Icp. Only lpf is the
* project's cell. Block figures: Kvco, C_VTUNE and Icp from the block benches
* (see the datasheet); this run is a make target, never a signed-off figure.
.include header.spice
.include cells.spice

.param f_lock   = 4.0e9
.param kvco     = 300e6
.param v_lock   = 0.85
.param c_vtune  = 1.5p
.param icp      = 1.02m
.param n_div    = 32
.param lead     = 50p
.param t_en     = 2n

* oscillator: phase in cycles, started so that FB rises at 6 ns
Cph  ph 0 1
Bph  0 ph I = {f_lock} + {kvco}*(v(vtune) - {v_lock})
.ic v(ph)={n_div*0.5 - 6n*f_lock}
Cvt  vtune 0 {c_vtune}

* divide by N: rises as the phase passes a multiple of N
Bfb  fb 0 V = 0.9 + 0.9*tanh(20*sin(2*pi*(v(ph)/{n_div} - 0.5)))

* reference, 50 ps early
Vref ref 0 PULSE(0 1.8 {6n - lead} 20p 20p 3.98n 8n)

* detector
Aref [ref fb] [ref_d fb_d] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
Ahi  [hi] [hi_d] adc
Vhi  hi 0 1.8
Aup  hi_d ref_d lo_d rst_d up_d upb_d dff
Adn  hi_d fb_d  lo_d rst_d dn_d dnb_d dff
Alo  [lo] [lo_d] adc
Vlo  lo 0 0
Aand [up_d dn_d] rst_d and200
.model dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model and200 d_and(rise_delay=200p fall_delay=5p)
Aout [up_d dn_d] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* pump, enabled at t_en
Ven  en 0 PULSE(0 1 {t_en} 10p 10p 1 2)
Bcp  0 cpout I = {icp}*v(en)*(v(up) - v(dn))

* loop filter cell
Xlpf 0 cpout vtune lpf
.ic v(vtune)={v_lock} v(cpout)={v_lock} v(xlpf.n1)={v_lock}

.control
set num_threads=1
tran 1p 600n 0 2p
* phase error per REF cycle, FB edge minus REF edge
let k = 1
let settled = 0
while k <= 72
  meas tran tfb when v(fb)=0.9 rise=$&k
  meas tran tref when v(ref)=0.9 rise=$&k
  let e = (tfb - tref)*1e12
  if abs(e) > 5
    let settled = k
  end
  if k = 1
    let first_error_ps = e
  end
  let k = k + 1
end
let final_error_ps = e
let settle_ns = settled*8
print first_error_ps final_error_ps settle_ns
.endc
.end
