// -----------------------------------------------------------------------------
// rnm_loop.sv : posqua_ctrl closed around the block models
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

module rnm_loop (
  input  logic        ref_clk,     // REF at the detector
  input  logic        ref_ctrl,    // REF at posqua_ctrl, after its clock tree
  input  logic        rst_n,
  output logic        bus_clk,
  input  logic        bus_write,
  input  logic [3:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,

  // analog controls from the bench in place of posqua_ctrl
  input  logic        bypass,
  input  logic        by_pd,
  input  logic        by_en,
  input  logic        by_rstb,
  input  logic [4:0]  by_band,
  input  logic [4:0]  by_code
);
  import rnm_pkg::*;

  // ---------------------------------------------------------------------------
  // Control logic
  // ---------------------------------------------------------------------------
  logic       ctrl_pd_n, ctrl_pd, ctrl_en, ctrl_rstb, ctrl_cal, ctrl_calsel1, ctrl_calsel0;
  logic [4:0] ctrl_band, ctrl_code;
  logic       pd_n, pd, en, rstb, cal, calsel1, calsel0;
  logic [4:0] band, code;
  logic       fb, lockwin;
  logic [3:0] s, cap;
  logic       count_gate, gate2;

  posqua_ctrl ctrl (
    .ref_clk(ref_ctrl), .rst_n(rst_n), .fb(fb), .lockwin(lockwin),
    .gate(count_gate), .gate2(gate2), .cap(cap),
    .bus_clk(bus_clk), .bus_write(bus_write), .bus_addr(bus_addr),
    .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .pd_n(ctrl_pd_n), .pd(ctrl_pd), .en(ctrl_en), .rstb(ctrl_rstb), .cal(ctrl_cal),
    .calsel1(ctrl_calsel1), .calsel0(ctrl_calsel0), .band(ctrl_band), .code(ctrl_code));

  always_comb begin
    pd_n    = bypass ? 1'b1    : ctrl_pd_n;
    pd      = bypass ? by_pd   : ctrl_pd;
    en      = bypass ? by_en   : ctrl_en;
    rstb    = bypass ? by_rstb : ctrl_rstb;
    cal     = bypass ? 1'b0    : ctrl_cal;
    calsel1 = bypass ? 1'b0    : ctrl_calsel1;
    calsel0 = bypass ? 1'b0    : ctrl_calsel0;
    band    = bypass ? by_band : ctrl_band;
    code    = bypass ? by_code : ctrl_code;
  end

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------
  real  vcal_a, vcal_m, vcal_b;
  logic bias_ok;
  logic up, dn;
  real  i_pump, g_cal, v_cal;
  real  v_cpout, v_tune, v_var, dv_var, step_s, c_var;
  logic step;
  real  phase_from, phase_to, span_s;
  logic running, phase_step;
  logic clk_i, clk_q, clk_div, lo_i, lo_ib, lo_q, lo_qb;

  rnm_bias u_bias (.pd_n(pd_n), .vcal_a(vcal_a), .vcal_m(vcal_m), .vcal_b(vcal_b),
                   .ready(bias_ok));

  // bench knobs: an ideal FB in place of div16's, the detector held off
  bit   fb_override = 1'b0;
  bit   analog_off = 1'b0;
  logic fb_ideal = 1'b0;
  logic fb_div16;

  assign fb = fb_override ? fb_ideal : fb_div16;

  rnm_pfd u_pfd (.ref_clk(ref_clk), .fb(fb), .en(en && !analog_off), .up(up), .dn(dn),
                 .lockwin(lockwin));

  rnm_cp u_cp (.up(up), .dn(dn), .en(en), .pd(pd), .cal(cal), .calsel1(calsel1),
               .calsel0(calsel0), .code(code), .vcal_a(vcal_a), .vcal_m(vcal_m),
               .vcal_b(vcal_b), .v_out(v_cpout), .i_out(i_pump), .g_cal(g_cal), .v_cal(v_cal));

  rnm_lpf u_lpf (.i_in(i_pump), .g_cal(g_cal), .v_cal(v_cal), .c_var(c_var),
                 .fast(!pd && !analog_off),
                 .v_cpout(v_cpout), .v_tune(v_tune), .v_var(v_var), .dv_var(dv_var),
                 .step_s(step_s), .step(step));

  rnm_qvco u_qvco (.pd(pd), .bias_ok(bias_ok), .band(band), .v_var(v_var), .dv_var(dv_var),
                   .step_s(step_s), .step(step), .c_var(c_var), .phase_from(phase_from),
                   .phase_to(phase_to), .span_s(span_s), .running(running),
                   .phase_step(phase_step));

  // the twin on the Q tank loads it equally; its output is unused
  rnm_div2 u_div2 (.pd(pd), .running(running), .phase_step(phase_step),
                   .phase_from(phase_from), .phase_to(phase_to), .span_s(span_s), .out(clk_i));
  rnm_div2 u_div2_twin (.pd(1'b1), .running(1'b0), .phase_step(1'b0), .phase_from(0.0),
                        .phase_to(0.0), .span_s(0.0), .out(clk_q));

  rnm_buf u_c2c (.in(clk_i), .pd(pd), .out(clk_div));

  // REF at the detector reaches div16's release flop
  rnm_div16 u_div16 (.clk(clk_div), .rstb(rstb), .ref_clk(ref_clk), .s(s), .out(fb_div16));

  rnm_cap16 u_cap16 (.clk(clk_div), .gate(count_gate), .s(s), .gate2(gate2), .c(cap));

  // LO buffers carry only whether the carrier is on
  rnm_buf u_buf_i  (.in(running), .pd(pd), .out(lo_i));
  rnm_buf u_buf_ib (.in(running), .pd(pd), .out(lo_ib));
  rnm_buf u_buf_q  (.in(running), .pd(pd), .out(lo_q));
  rnm_buf u_buf_qb (.in(running), .pd(pd), .out(lo_qb));

  // ---------------------------------------------------------------------------
  // Phase error: each REF edge against the nearest FB edge
  // ---------------------------------------------------------------------------
  localparam real PAIR = 4000.0;
  localparam real NEAR = 5.0;

  real   t_ref, t_fb, error_ps;
  bit    ref_open, fb_open;
  int    cycles = 0;
  int    settled = 0;
  real   t_settled = -1.0;
  real   t_candidate;
  real   first_pair_ps = 0.0;
  bit    first_pending = 1'b0;
  real   first_edge_ps = 0.0;
  int    first_edges = 0;
  bit    edge_pending = 1'b0;
  real   t_ref_last = -1.0;
  real   ref_period = 8000.0;
  int    trace_fd = 0;
  int    trace_first = 0;
  int    trace_count = 0;
  bit    trace_errors = $test$plusargs("trace_errors");

  function automatic void record(real error, real t_reference);
    error_ps = error;
    cycles   = cycles + 1;
    if (first_pending && en) begin
      first_pair_ps = error;
      first_pending  = 1'b0;
    end
    if (trace_errors && en)
      $display("%10.4f us  error %9.2f ps  vtune %.5f  vcp %.4f", t_reference * 1e-6, error, v_tune, v_cpout);
    if (error < NEAR && error > -NEAR) begin
      if (settled == 0) t_candidate = t_reference;
      settled = settled + 1;
      if (settled == 10 && t_settled < 0.0) t_settled = t_candidate;
    end else begin
      settled = 0;
    end
    if (trace_fd != 0 && trace_count > 0) begin
      $fdisplay(trace_fd, "%0d %.6e", trace_first, error * 1e-12);
      trace_first = trace_first + 1;
      trace_count = trace_count - 1;
    end
  endfunction

  // restart the ten-cycle search for a settled error
  function automatic void watch();
    settled       = 0;
    t_settled     = -1.0;
    first_pending = 1'b1;
  endfunction

  initial begin
    ref_open = 1'b0;
    fb_open  = 1'b0;
  end

  // FB's first rising edge after each release of RSTB, against the nearest
  // REF edge at the detector (REF runs at a steady period)
  always @(posedge ref_clk) begin
    if (t_ref_last >= 0.0) ref_period = $realtime - t_ref_last;
    t_ref_last = $realtime;
  end

  always @(posedge rstb) edge_pending = 1'b1;

  always @(posedge fb)
    if (edge_pending && !fb_override && t_ref_last >= 0.0) begin
      edge_pending  = 1'b0;
      first_edge_ps = $realtime - t_ref_last;
      if (first_edge_ps > ref_period / 2.0) first_edge_ps = first_edge_ps - ref_period;
      first_edges   = first_edges + 1;
    end

  always @(posedge ref_clk) begin
    if (ref_open) settled = 0;
    if (fb_open && $realtime - t_fb < PAIR) begin
      fb_open = 1'b0;
      record(t_fb - $realtime, $realtime);
      ref_open = 1'b0;
    end else begin
      ref_open = 1'b1;
    end
    t_ref = $realtime;
  end

  always @(posedge fb) begin
    if (ref_open && $realtime - t_ref < PAIR) begin
      ref_open = 1'b0;
      record($realtime - t_ref, t_ref);
    end else begin
      fb_open = 1'b1;
    end
    t_fb = $realtime;
  end

  // sequencer trace for debugging a case
  bit trace_states = $test$plusargs("trace_states");
  always @(ctrl.state)
    if (trace_states)
      $display("%10.3f us  state %0d  band %0d  code %0d  count %0d  fb %0d  vtune %.4f  locked %0d lol %0d fail %0d dN %0d",
               $realtime * 1e-6, ctrl.state, band, code, ctrl.measure_count, ctrl.measure_fb,
               v_tune, ctrl.locked, ctrl.lol, ctrl.cal_fail, $signed(ctrl.lock_delta));

  // ---------------------------------------------------------------------------
  // Assertions
  // ---------------------------------------------------------------------------
  int assertion_failures = 0;

  function automatic void failed(string message);
    assertion_failures = assertion_failures + 1;
    if (assertion_failures <= 20) $display("ASSERTION %.3f ns: %s", $realtime / 1e3, message);
  endfunction

  always @(posedge ref_clk) begin
    code_nonzero: assert (!(en && code == 5'd0)) else failed("EN high with pump code 0");
    en_not_cal:   assert (!(en && cal)) else failed("EN and CAL high together");
    en_not_pd:    assert (!(en && pd)) else failed("EN high in standby");
    en_fb_runs:   assert (!(en && !rstb)) else failed("EN high with div16 in reset");
    cal_biased:   assert (!(cal && !pd_n)) else failed("CAL high with the bias off");
  end

  // EN and CAL move only on a REF falling edge, and so does RSTB's rise
  always @(en, cal)
    if (!bypass)
      en_on_fall: assert (ref_ctrl == 1'b0) else failed("EN or CAL moved away from a REF falling edge");

  always @(posedge rstb)
    if (!bypass)
      rstb_on_fall: assert (ref_ctrl == 1'b0) else failed("RSTB rose away from a REF falling edge");

  // codes never move while locked
  always @(band, code)
    if (!bypass)
      codes_held: assert (!ctrl.locked || ctrl.state == ctrl.S_STANDBY)
        else failed("band or code moved while locked");
endmodule
