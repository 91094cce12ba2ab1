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

  // The detector's gain on the filter (pump bench, filter free on OUT): the
  // charge beyond q_offset of a pulse pair is share(e) times what the pump
  // drives in its single-sided part, e = DN's rise less UP's (REF leading is
  // positive). share is the measured curve, (g_q_K - q_offset) / (Icp e_K)
  // at code q_code, with k_pd at zero error, linear between its points and
  // held beyond its ends; the part beyond Icp e rides the overlap with
  // q_offset. model/rnm.py refuses a set without the curve; a run given
  // none here would take the detector as ideal, share 1.
  localparam int G_MAX = 16;

  real bit_up[5], bit_dn[5];
  real vdd, q_offset, t_reset, i_leak, t_wake, tau_wake;
  real t_release;
  int  n_share;
  real e_at[G_MAX], share_at[G_MAX];
  real t_up, t_dn, q_fix;
  bit  was_up, was_dn, in_overlap;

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
    load_gain();
    t_up       = 0.0;
    t_dn       = 0.0;
    q_fix      = 0.0;
    was_up     = 1'b0;
    was_dn     = 1'b0;
    in_overlap = 1'b0;
    i_out     = 0.0;
    g_cal     = 0.0;
    v_cal     = 0.0;
  end

  always @(negedge pd) t_release = $realtime * 1e-12;

  function automatic real code_current(int code);
    real sum;
    sum = 0.0;
    for (int k = 0; k < 5; k++)
      if ((code >> k) & 1) sum += 0.5 * (bit_up[k] + bit_dn[k]);
    return sum;
  endfunction

  // the measured points with k_pd at zero error between the two signs
  function automatic void load_gain();
    int  count, code;
    real icp, e, last;
    n_share = 0;
    if (!has("ng")) return;
    count = int'(param("ng"));
    code  = int'(param("q_code"));
    if (count < 2 || count > G_MAX - 1 || code < 1 || code > 31)
      $fatal(1, "rnm: gain curve of %0d points at code %0d", count, code);
    icp  = code_current(code);
    last = -1.0;
    for (int k = 0; k < count; k++) begin
      e = param($sformatf("g_err_%0d", k));
      if (k > 0 && e <= last) $fatal(1, "rnm: gain errors not ascending at g_err_%0d", k);
      if (last < 0.0 && e > 0.0) begin
        e_at[n_share] = 0.0;
        share_at[n_share] = param("k_pd");
        n_share++;
      end
      e_at[n_share] = e;
      share_at[n_share] = (param($sformatf("g_q_%0d", k)) - q_offset) / (icp * e);
      n_share++;
      last = e;
    end
    if (e_at[0] >= 0.0 || e_at[n_share - 1] <= 0.0)
      $fatal(1, "rnm: the gain curve needs errors of both signs");
  endfunction

  function automatic real share(real e);
    if (n_share == 0) return 1.0;
    if (e <= e_at[0]) return share_at[0];
    for (int k = 1; k < n_share; k++)
      if (e <= e_at[k])
        return share_at[k - 1] + (share_at[k] - share_at[k - 1]) *
               (e - e_at[k - 1]) / (e_at[k] - e_at[k - 1]);
    return share_at[n_share - 1];
  endfunction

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
    if (up && !was_up) t_up = $realtime * 1e-12;
    if (dn && !was_dn) t_dn = $realtime * 1e-12;
    was_up = up;
    was_dn = dn;
    if (!(up && dn)) in_overlap = 1'b0;
    if (pd) begin
      i_out = i_leak;
    end else if (cal) begin
      i_out = 0.0;
      g_cal = 1.0 / R_CAL;
      v_cal = (calsel1 == calsel0) ? vcal_m : (calsel0 ? vcal_a : vcal_b);
    end else if (!en) begin
      i_out = 0.0;
    end else if (up && dn) begin
      // the overlap carries the measured net charge, the gain's share of the
      // single-sided part, and what wake leaves
      if (!in_overlap) begin
        real e, q_single;
        in_overlap = 1'b1;
        e = t_dn - t_up;
        q_single = e > 0.0 ? i_up * (vdd > 0.0 ? clip(vdd - v_out) : 1.0) * e
                           : i_dn * clip(v_out) * e;
        q_fix = (share(e) - 1.0) * q_single;
      end
      q_net = q_offset + q_fix;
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
