// -----------------------------------------------------------------------------
// qvco.sv : quadrature VCO, frequency from the band's tuning table
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

module rnm_qvco (
  input  logic       pd,
  input  logic       bias_ok,
  input  logic [4:0] band,
  input  real        v_var,
  input  real        dv_var,
  input  real        step_s,
  input  logic       step,
  output real        c_var,
  output real        phase_from,
  output real        phase_to,
  output real        span_s,
  output logic       running,
  output logic       phase_step
);
  import rnm_pkg::*;

  int  nv;
  real grid[];
  real table_f[32][];
  real cv[32];
  real t_start, v_mid;
  real phase;
  real t_on;

  // bench knobs: scale, gain about V_CAL_M, offset, held tuning, no start,
  // a forced frequency
  real f_scale    = 1.0;
  real kvco_scale = 1.0;
  real f_offset   = 0.0;
  bit  hold       = 1'b0;
  real v_hold     = 0.0;
  bit  dead       = 1'b0;
  real f_force    = 0.0;

  initial begin
    nv   = int'(param("nv"));
    grid = new[nv];
    for (int k = 0; k < nv; k++) begin
      grid[k] = param($sformatf("v_%0d", k));
      if (k > 0 && grid[k] <= grid[k-1]) $fatal(1, "rnm: VTUNE grid not ascending at v_%0d", k);
    end
    for (int b = 0; b < 32; b++) begin
      table_f[b] = new[nv];
      if (step_only() && b != int'(knob("band", -1.0))) begin
        cv[b] = 0.0;
        continue;
      end
      // a band counted at V_CAL_M alone (fm_B) is flat: the band search reads
      // it only there, and the bands the calibration locks in have whole curves
      if (!has($sformatf("f_%0d_0", b)) && has($sformatf("fm_%0d", b)))
        for (int k = 0; k < nv; k++) table_f[b][k] = param($sformatf("fm_%0d", b));
      else
        for (int k = 0; k < nv; k++) table_f[b][k] = param($sformatf("f_%0d_%0d", b, k));
      // C_VTUNE is measured only in the bands the calibration can lock in;
      // zero marks the others, where the filter keeps the last one it had
      cv[b] = has($sformatf("cv_%0d", b)) ? param($sformatf("cv_%0d", b)) : 0.0;
    end
    if (!step_only() && first_cv() <= 0.0) $fatal(1, "rnm: no cv_B in the parameter set");
    t_start    = param_unless_step("t_start", 0.0) * 1e12;
    v_mid      = param_unless_step("vcal_m", 0.0);
    phase      = rnm_pkg::knob("vco_phase", 0.0);
    t_on       = -1.0;
    running    = 1'b0;
    phase_step = 1'b0;
    c_var      = step_only() ? cv[int'(knob("band", 16.0))] : first_cv();
    phase_from = 0.0;
    phase_to   = 0.0;
    span_s     = 0.0;
  end

  // linear in the band's table, flat beyond its ends
  function automatic real table_frequency(int b, real v);
    if (v <= grid[0]) return table_f[b][0];
    if (v >= grid[nv-1]) return table_f[b][nv-1];
    for (int k = 1; k < nv; k++)
      if (v <= grid[k])
        return table_f[b][k-1] +
               (table_f[b][k] - table_f[b][k-1]) * (v - grid[k-1]) / (grid[k] - grid[k-1]);
    return table_f[b][nv-1];
  endfunction

  function automatic real frequency(real v);
    real f, f_mid;
    if (f_force > 0.0) return f_force;
    f     = table_frequency(int'(band), hold ? v_hold : v);
    f_mid = table_frequency(int'(band), v_mid);
    return f_scale * (f_mid + kvco_scale * (f - f_mid)) + f_offset;
  endfunction

  always @(band) c_var = cv[band];

  always @(pd, bias_ok) begin
    running = 1'b0;
    t_on    = (!pd && bias_ok && !dead) ? $realtime + t_start : -1.0;
  end

  // phase over the next filter step, midpoint tuning voltage
  always @(step) begin
    if (t_on >= 0.0) begin
      phase_from = phase;
      phase      = phase + step_s * frequency(v_var + 0.5 * step_s * dv_var);
      phase_to   = phase;
      span_s     = step_s;
      running    = $realtime >= t_on;
      phase_step = ~phase_step;
    end
  end
endmodule
