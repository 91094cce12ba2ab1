// -----------------------------------------------------------------------------
// cp.sv : 5-bit charge pump with offset, compliance and CAL mux
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

module rnm_cp (
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic       pd,
  input  logic       cal,
  input  logic       calsel1,
  input  logic       calsel0,
  input  logic [4:0] code,
  input  real        vcal_a,
  input  real        vcal_m,
  input  real        vcal_b,
  input  real        v_out,
  output real        i_out,
  output real        g_cal,
  output real        v_cal
);
  import rnm_pkg::*;

  // Compliance: full current with 0.30 V of headroom, none at 0.05 V; the
  // CAL follower's output resistance; the charge left at PD release, which
  // decays to 2 fC a cycle at t_wake.
  localparam real KNEE     = 0.30;
  localparam real FLOOR    = 0.05;
  localparam real R_CAL    = 200.0;
  localparam real Q_WAKE   = 20e-15;
  localparam real Q_SETTLE = 2e-15;

  real bit_up[5], bit_dn[5];
  real vdd, q_offset, t_reset, i_leak, t_wake, tau_wake;
  real t_release;

  initial begin
    for (int k = 0; k < 5; k++) begin
      bit_up[k] = param($sformatf("icp_up_bit%0d", k));
      bit_dn[k] = param($sformatf("icp_dn_bit%0d", k));
    end
    vdd       = (step_only() && !has("vdd")) ? 0.0 : param("vdd");
    q_offset  = param("q_offset");
    t_reset   = param("t_reset");
    i_leak    = param_unless_step("i_leak", 0.0);
    t_wake    = param_unless_step("t_wake", 1e-9);
    tau_wake  = t_wake / $ln(Q_WAKE / Q_SETTLE);
    t_release = -1.0;
    i_out     = 0.0;
    g_cal     = 0.0;
    v_cal     = 0.0;
  end

  always @(negedge pd) t_release = $realtime * 1e-12;

  function automatic real clip(real headroom);
    real x;
    x = (headroom - FLOOR) / (KNEE - FLOOR);
    return x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
  endfunction

  always @(up, dn, en, pd, cal, calsel1, calsel0, code, v_out, vcal_a, vcal_m, vcal_b) begin
    real i_up, i_dn, q_net;
    i_up = 0.0;
    i_dn = 0.0;
    for (int k = 0; k < 5; k++)
      if (code[k]) begin
        i_up += bit_up[k];
        i_dn += bit_dn[k];
      end
    g_cal = 0.0;
    v_cal = 0.0;
    if (pd) begin
      i_out = i_leak;
    end else if (cal) begin
      i_out = 0.0;
      g_cal = 1.0 / R_CAL;
      v_cal = (calsel1 == calsel0) ? vcal_m : (calsel0 ? vcal_a : vcal_b);
    end else if (!en) begin
      i_out = 0.0;
    end else if (up && dn) begin
      // the overlap carries the measured net charge, plus what wake leaves
      q_net = q_offset;
      if (t_release >= 0.0)
        q_net += Q_WAKE * $exp(-($realtime * 1e-12 - t_release) / tau_wake);
      i_out = q_net / t_reset;
    end else begin
      // without vdd in a step case's set, UP's compliance is not modelled
      i_out = (up ? i_up * (vdd > 0.0 ? clip(vdd - v_out) : 1.0) : 0.0) -
              (dn ? i_dn * clip(v_out) : 0.0);
    end
  end
endmodule
