// -----------------------------------------------------------------------------
// lpf.sv : third-order filter with the varactor feed, state equations
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

// States: v1 on C1 behind R1, CPOUT on C2, VTUNE on C3, the varactors'
// node on C_VTUNE behind r_feed; the pump current and the CAL source are
// held constant over a step and carried as two more states, so one matrix
// exponential gives the exact step.
module rnm_lpf (
  input  real  i_in,
  input  real  g_cal,
  input  real  v_cal,
  input  real  c_var,
  input  logic fast,
  output real  v_cpout,
  output real  v_tune,
  output real  v_var,
  output real  dv_var,
  output real  step_s,
  output logic step
);
  import rnm_pkg::*;

  // 128 steps a REF cycle while the loop runs, 4 ns in standby
  localparam real FINE   = 62.5;
  localparam real COARSE = 4000.0;

  real     r1, c1, c2, r3, c3, r_feed;
  real     x[6];
  real     t_last;
  real     g_now, cv_now;
  matrix_t a, phi_fine, phi_coarse;

  function automatic void build();
    for (int i = 0; i < 6; i++)
      for (int j = 0; j < 6; j++) a[i][j] = 0.0;
    a[0][0] = -1.0 / (r1 * c1);
    a[0][1] =  1.0 / (r1 * c1);
    a[1][0] =  1.0 / (r1 * c2);
    a[1][1] = -(1.0 / r1 + 1.0 / r3 + g_now) / c2;
    a[1][2] =  1.0 / (r3 * c2);
    a[1][4] =  1.0 / c2;
    a[1][5] =  g_now / c2;
    a[2][1] =  1.0 / (r3 * c3);
    a[2][2] = -(1.0 / r3 + 1.0 / r_feed) / c3;
    a[2][3] =  1.0 / (r_feed * c3);
    a[3][2] =  1.0 / (r_feed * cv_now);
    a[3][3] = -1.0 / (r_feed * cv_now);
    phi_fine   = expm(a, FINE * 1e-12);
    phi_coarse = expm(a, COARSE * 1e-12);
  endfunction

  function automatic void apply(matrix_t phi);
    real y[6];
    for (int i = 0; i < 4; i++) begin
      y[i] = 0.0;
      for (int j = 0; j < 6; j++) y[i] += phi[i][j] * x[j];
    end
    for (int i = 0; i < 4; i++) x[i] = y[i];
  endfunction

  // exact advance to now with the inputs held since the last update
  function automatic void advance();
    real dt;
    dt = $realtime - t_last;
    if (dt > 0.0) begin
      if (dt == FINE) apply(phi_fine);
      else if (dt == COARSE) apply(phi_coarse);
      else apply(expm(a, dt * 1e-12));
    end
    t_last = $realtime;
  endfunction

  function automatic void publish();
    v_cpout = x[1];
    v_tune  = x[2];
    v_var   = x[3];
    dv_var  = (x[2] - x[3]) / (r_feed * cv_now);
  endfunction

  // every node at one voltage, as a preset loop starts
  function automatic void preset(real v);
    for (int i = 0; i < 4; i++) x[i] = v;
    publish();
  endfunction

  initial begin
    r1     = param("r1");
    c1     = param("c1");
    c2     = param("c2");
    r3     = param("r3");
    c3     = param("c3");
    r_feed = param("r_feed");
    g_now  = 0.0;
    cv_now = step_only() ? param($sformatf("cv_%0d", int'(knob("band", 16.0)))) : first_cv();
    for (int i = 0; i < 6; i++) x[i] = 0.0;
    t_last = 0.0;
    step   = 1'b0;
    step_s = FINE * 1e-12;
    build();
    publish();
  end

  always @(i_in, g_cal, v_cal, c_var) begin
    advance();
    x[4] = i_in;
    x[5] = v_cal;
    if (g_cal != g_now || (c_var != cv_now && c_var > 0.0)) begin
      g_now = g_cal;
      if (c_var > 0.0) cv_now = c_var;
      build();
    end
    publish();
  end

  initial begin
    #(FINE);
    forever begin
      advance();
      publish();
      step_s = (fast ? FINE : COARSE) * 1e-12;
      step   = ~step;
      #(fast ? FINE : COARSE);
    end
  end
endmodule
