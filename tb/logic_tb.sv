// -----------------------------------------------------------------------------
// logic_tb.sv : self-checking cases of posqua_ctrl around the RNM
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

module logic_tb;
  import rnm_pkg::*;

  rnm_host host ();

  localparam real US = 1e6;
  localparam real TWO_PI = 6.283185307179586;

  // sequencer states, as posqua_ctrl numbers them
  localparam logic [3:0] OFF = 4'd0, BIAS = 4'd1, VCO = 4'd2, SEARCH = 4'd3, CHECK = 4'd4,
                         TRIM_A = 4'd5, TRIM_B = 4'd6, CODE = 4'd7, CLOSE = 4'd8,
                         TRACK = 4'd9, STANDBY = 4'd11, FAIL = 4'd13;

  string name;
  int    failures = 0;
  int    checks = 0;
  int    seed = 12345;

  function automatic void expect_true(bit condition, string what);
    checks++;
    if (condition) $display("pass  %s: %s", name, what);
    else begin
      failures++;
      $display("FAIL  %s: %s", name, what);
    end
  endfunction

  // fixed-seed uniform number in [0, 1)
  function automatic real uniform();
    seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
    return real'(seed) / 2147483648.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Expectations from the parameter set
  // ---------------------------------------------------------------------------
  function automatic real vco(int b, real v);
    real f, f_mid;
    f     = host.dut.u_qvco.table_frequency(b, v);
    f_mid = host.dut.u_qvco.table_frequency(b, host.dut.u_qvco.v_mid);
    return host.dut.u_qvco.f_scale * (f_mid + host.dut.u_qvco.kvco_scale * (f - f_mid));
  endfunction

  // bands whose frequency at V_CAL_M lies within one count of the nearest
  function automatic bit band_is_nearest(int chosen);
    real target, best, error, resolution;
    target = 32.0 * param("f_ref");
    resolution = 2.0 * param("f_ref") / 256.0;
    best = 1e30;
    for (int b = 0; b < 32; b++) begin
      error = vco(b, param("vcal_m")) - target;
      if (error < 0.0) error = -error;
      if (error < best) best = error;
    end
    error = vco(chosen, param("vcal_m")) - target;
    if (error < 0.0) error = -error;
    return error <= best + resolution;
  endfunction

  // the band nearest 4.000 GHz at V_CAL_M: one the model bench measured whole
  function automatic int nearest_band();
    real error, best;
    int  chosen;
    best = 1e30;
    chosen = -1;
    for (int b = 0; b < 32; b++) begin
      error = vco(b, param("vcal_m")) - 32.0 * param("f_ref");
      if (error < 0.0) error = -error;
      if (error < best) begin
        best = error;
        chosen = b;
      end
    end
    return chosen;
  endfunction

  function automatic real ideal_code(int b);
    real dcount;
    dcount = (vco(b, param("vcal_b")) - vco(b, param("vcal_a"))) / 2.0 * 2048.0 / param("f_ref");
    return real'(host.dut.ctrl.K_TARGET) / dcount;
  endfunction

  function automatic real pump_current(int c);
    real i;
    i = 0.0;
    for (int k = 0; k < 5; k++)
      if (c[k]) i += 0.5 * (param($sformatf("icp_up_bit%0d", k)) + param($sformatf("icp_dn_bit%0d", k)));
    return i;
  endfunction

  // mid-band crossover k_pd Icp R1 Kvco / (2 pi N), Kvco the slope at lock
  // and k_pd the pump's measured gain share where the set gives its curve
  // (the RNM's pump reads the curve then, an ideal detector otherwise)
  function automatic real crossover(int b, int c, real v_lock);
    real kvco, k_pd;
    kvco = (vco(b, v_lock + 0.01) - vco(b, v_lock - 0.01)) / 0.02;
    k_pd = has("ng") ? param("k_pd") : 1.0;
    return k_pd * pump_current(c) * param("r1") * kvco / (TWO_PI * param("n_div"));
  endfunction

  // ---------------------------------------------------------------------------
  // Monitors: FB and REF edges, the longest UP or DN pulse while watched
  // ---------------------------------------------------------------------------
  int  fb_edges = 0;
  int  ref_edges = 0;
  bit  pulse_watch = 1'b0;
  real pulse_max = 0.0;
  real t_pulse = -1.0;

  always @(posedge host.dut.fb) fb_edges++;
  always @(posedge host.ref_clk) ref_edges++;

  // the last PD fall, RSTB rise and EN rise
  real t_pd_fall = -1.0;
  real t_rstb_rise = -1.0;
  real t_en_rise = -1.0;

  always @(negedge host.dut.pd) t_pd_fall = $realtime;
  always @(posedge host.dut.rstb) t_rstb_rise = $realtime;
  always @(posedge host.dut.en) t_en_rise = $realtime;

  always @(host.dut.up, host.dut.dn) begin
    if ((host.dut.up || host.dut.dn) && t_pulse < 0.0) t_pulse = $realtime;
    if (!host.dut.up && !host.dut.dn && t_pulse >= 0.0) begin
      if (pulse_watch && $realtime - t_pulse > pulse_max) pulse_max = $realtime - t_pulse;
      t_pulse = -1.0;
    end
  end

  // ---------------------------------------------------------------------------
  // Steps shared by the cases
  // ---------------------------------------------------------------------------
  task automatic power_on();
    host.start_reference(1000.0);
    host.reset_release();
  endtask

  task automatic cold_start(logic [15:0] extra);
    host.dut.watch();
    host.write(host.A_CTRL, host.ENABLE | host.START | extra);
  endtask

  task automatic wait_until(logic [3:0] target, real limit_us, output bit reached);
    host.wait_state(target, int'(limit_us * US / (2.0 * host.period)), reached);
  endtask

  task automatic run_for(real us);
    #(us * US);
  endtask

  // every state entered during a stretch of REF/2 cycles
  task automatic watch_states(real us, output bit [15:0] seen);
    int cycles;
    seen = '0;
    cycles = int'(us * US / (2.0 * host.period));
    repeat (cycles) begin
      @(posedge host.bus_clk);
      seen[host.dut.ctrl.state] = 1'b1;
    end
  endtask

  task automatic wait_settled(real limit_us, output bit settled);
    real t0;
    t0 = $realtime;
    while (host.dut.t_settled < 0.0 && $realtime - t0 < limit_us * US) #(0.5 * US);
    settled = host.dut.t_settled >= 0.0;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  // cold start with the corner's parameters, to lock
  task automatic case_coldstart();
    bit reached, settled;
    real f_c, code_ideal, t_start;
    power_on();
    t_start = $realtime;
    cold_start(host.LOL_ENABLE);
    wait_until(TRACK, 100.0, reached);
    expect_true(reached && !host.dut.ctrl.cal_fail, "calibration reaches tracking without CAL_FAIL");
    wait_settled(20.0, settled);
    expect_true(settled, "phase error within 5 ps for ten REF cycles");
    if (settled) $display("coldstart_us_%s = %.2f", name, (host.dut.t_settled - t_start) / US);
    expect_true(band_is_nearest(host.dut.band),
                $sformatf("band %0d is nearest to 4.000 GHz at V_CAL_M", host.dut.band));
    code_ideal = ideal_code(host.dut.band);
    expect_true(real'(host.dut.code) >= code_ideal - 1.0 && real'(host.dut.code) <= code_ideal + 1.0,
                $sformatf("code %0d within one of %.2f", host.dut.code, code_ideal));
    f_c = crossover(host.dut.band, host.dut.code, host.dut.v_var);
    expect_true(f_c > 3.52e6 && f_c < 4.48e6,
                $sformatf("f_c %.3f MHz within 4 MHz +-12%% at VTUNE %.3f V", f_c / 1e6, host.dut.v_var));
    host.wait_locked(10000, reached);
    expect_true(reached, "LOCKED after eight windows");
    expect_true(!host.dut.ctrl.lol, "no loss of lock");
  endtask

  // the target swept across one band step, random FB phase (O3)
  task automatic case_band_sweep();
    bit reached, settled;
    real f_c, step;
    power_on();
    step = 0.12e-2;
    for (int k = 0; k < 6; k++) begin
      host.write(host.A_CTRL, 16'h0000);
      host.dut.u_qvco.f_scale = 1.0 + (real'(k) - 2.5) * step;
      host.dut.u_qvco.phase = 32.0 * uniform();
      cold_start(16'h0000);
      wait_until(TRACK, 100.0, reached);
      wait_settled(20.0, settled);
      f_c = crossover(host.dut.band, host.dut.code, host.dut.v_var);
      expect_true(reached && settled && band_is_nearest(host.dut.band),
                  $sformatf("scale %.4f: band %0d nearest, locked", host.dut.u_qvco.f_scale, host.dut.band));
      expect_true(f_c > 3.52e6 && f_c < 4.48e6,
                  $sformatf("scale %.4f: f_c %.3f MHz at VTUNE %.3f V, code %0d", host.dut.u_qvco.f_scale,
                            f_c / 1e6, host.dut.v_var, host.dut.code));
    end
    host.dut.u_qvco.f_scale = 1.0;
  endtask

  // The band nearest 4.000 GHz at V_CAL_M placed at 4096.5 counts of the
  // 256-REF-cycle window (the oscillator scaled as a whole), so that any
  // window reads it as 4096 or 4097, on either side of the search's
  // threshold. Eight start phases of the oscillator across one count (two
  // VCO cycles): every start must calibrate into that band and lock. Each
  // band window's count is printed.
  task automatic case_half_count();
    localparam int PHASES = 8;
    bit reached, ended;
    int b, calibrated, locked_starts;
    real f_half;
    power_on();
    b = nearest_band();
    f_half = 32.0 * param("f_ref") * 4096.5 / 4096.0;
    host.dut.u_qvco.f_scale = f_half / vco(b, param("vcal_m"));
    $display("band %0d at V_CAL_M set to %.6f GHz (4096.5 counts), scale %.6f",
             b, vco(b, param("vcal_m")) / 1e9, host.dut.u_qvco.f_scale);
    calibrated = 0;
    locked_starts = 0;
    fork
      forever begin
        @(posedge host.bus_clk);
        if (host.dut.ctrl.measure_done &&
            (host.dut.ctrl.state == SEARCH || host.dut.ctrl.state == CHECK))
          $display("  %s window: band %0d count %0d", host.dut.ctrl.state == SEARCH ? "search" : "check ",
                   host.dut.band, host.dut.ctrl.measure_count);
      end
    join_none
    for (int k = 0; k < PHASES; k++) begin
      host.write(host.A_CTRL, 16'h0000);
      host.dut.u_qvco.phase = 2.0 * real'(k) / real'(PHASES);
      $display("start phase %0d/%0d", k, PHASES);
      cold_start(host.LOL_ENABLE);
      ended = 1'b0;
      for (int i = 0; i < int'(100.0 * US / (2.0 * host.period)) && !ended; i++) begin
        @(posedge host.bus_clk);
        ended = host.dut.ctrl.state == TRACK || host.dut.ctrl.state == FAIL;
      end
      reached = ended && host.dut.ctrl.state == TRACK && !host.dut.ctrl.cal_fail;
      expect_true(reached && host.dut.band == 5'(b),
                  $sformatf("start phase %0d/%0d: calibrated into band %0d (state %0d, band %0d, cause %0d)",
                            k, PHASES, b, host.dut.ctrl.state, host.dut.band, host.dut.ctrl.cause));
      if (!reached) continue;
      calibrated++;
      host.wait_locked(10000, reached);
      expect_true(reached, $sformatf("start phase %0d/%0d: LOCKED", k, PHASES));
      if (reached) locked_starts++;
    end
    disable fork;
    $display("half_count_calibrated = %0d of %0d", calibrated, PHASES);
    $display("half_count_locked = %0d of %0d", locked_starts, PHASES);
    host.dut.u_qvco.f_scale = 1.0;
  endtask

  // no band brackets 4.000 GHz: VCO 15% high, as 10% still reaches it at tt (L5)
  task automatic case_no_bracket();
    bit reached;
    bit [15:0] seen;
    logic [15:0] status;
    power_on();
    host.dut.u_qvco.f_scale = 1.15;
    cold_start(host.LOL_ENABLE);
    wait_until(FAIL, 60.0, reached);
    expect_true(reached && host.dut.ctrl.cause == 2'd1, "CAL_FAIL for no bracketing band");
    watch_states(40.0, seen);
    expect_true(seen == (16'd1 << FAIL), "sticky, no restart in 40 us");
    host.read(host.A_STATUS, status);
    expect_true(status[6] == 1'b1, "CAL_FAIL readable in STATUS");
  endtask

  // Kvco x 0.3: the code needed passes 31 and is clamped (L5, B2)
  task automatic case_kvco_low();
    bit reached;
    bit [15:0] seen;
    logic [15:0] status;
    power_on();
    host.dut.u_qvco.kvco_scale = 0.3;
    cold_start(host.LOL_ENABLE);
    wait_until(FAIL, 80.0, reached);
    host.read(host.A_STATUS, status);
    expect_true(reached && status[7] && status[11:10] == 2'd2, "clamped and CAL_FAIL for the code");
    expect_true(host.dut.code == 5'd31, $sformatf("code clamped to 31 (is %0d)", host.dut.code));
    watch_states(40.0, seen);
    expect_true(seen == (16'd1 << FAIL), "sticky, no restart in 40 us");
  endtask

  // the oscillator never starts: no FB (L5, L2)
  task automatic case_fb_stopped();
    bit reached;
    bit [15:0] seen;
    power_on();
    host.dut.u_qvco.dead = 1'b1;
    cold_start(host.LOL_ENABLE);
    wait_until(FAIL, 10.0, reached);
    expect_true(reached && host.dut.ctrl.cause == 2'd3, "CAL_FAIL for no FB");
    watch_states(20.0, seen);
    expect_true(seen == (16'd1 << FAIL) && !host.dut.en, "sticky, pump disabled, no restart");
  endtask

  // standby at each step, codes kept, wake recalibrates when aborted
  task automatic case_standby_steps();
    logic [3:0] steps[8] = '{BIAS, VCO, SEARCH, CHECK, TRIM_A, TRIM_B, CODE, TRACK};
    bit reached;
    bit [15:0] seen;
    logic [4:0] band_held, code_held;
    power_on();
    foreach (steps[i]) begin
      host.write(host.A_CTRL, 16'h0000);
      cold_start(16'h0000);
      wait_until(steps[i], 100.0, reached);
      expect_true(reached, $sformatf("state %0d reached", steps[i]));
      // the code search lasts six cycles: standby must land inside it
      if (steps[i] != CODE) repeat (5) @(posedge host.bus_clk);
      // tracking: standby from LOCKED, so that LOCKED has something to clear
      if (steps[i] == TRACK) begin
        host.wait_locked(20000, reached);
        expect_true(reached, "LOCKED before the standby from tracking");
      end
      host.write(host.A_CTRL, host.ENABLE | host.STANDBY);
      repeat (2) @(posedge host.bus_clk);
      expect_true(!host.dut.en && !host.dut.ctrl.locked,
                  $sformatf("standby in state %0d: EN low and LOCKED clear first", steps[i]));
      repeat (4) @(posedge host.bus_clk);
      expect_true(host.dut.pd && !host.dut.rstb && host.dut.pd_n,
                  $sformatf("standby in state %0d: PD high, RSTB low, bias on", steps[i]));
      if (steps[i] == CODE)
        expect_true(host.dut.ctrl.need_cal, "standby during the code search aborts it");
      band_held = host.dut.band;
      code_held = host.dut.code;
      run_for(5.0);
      expect_true(host.dut.band == band_held && host.dut.code == code_held,
                  $sformatf("standby in state %0d: codes kept", steps[i]));
      host.write(host.A_CTRL, host.ENABLE);
      watch_states(75.0, seen);
      if (steps[i] == TRACK)
        expect_true(!seen[SEARCH] && seen[TRACK], "wake from tracking: no recalibration");
      else
        expect_true(seen[SEARCH] && host.dut.ctrl.state == TRACK && !host.dut.ctrl.cal_fail,
                    $sformatf("wake after standby in state %0d: recalibrated and tracking", steps[i]));
    end
  endtask

  // standby from LOCKED: EN falls and LOCKED clears before PD rises
  task automatic standby_order();
    real t_en, t_locked, t_pd;
    t_en = -1.0;
    t_locked = -1.0;
    t_pd = -1.0;
    fork
      host.write(host.A_CTRL, host.ENABLE | host.LOL_ENABLE | host.STANDBY);
    join_none
    // every REF edge at the logic, after its registers have moved
    for (int i = 0; i < 64; i++) begin
      @(host.ref_ctrl);
      #1;
      if (t_en < 0.0 && !host.dut.en) t_en = $realtime;
      if (t_locked < 0.0 && !host.dut.ctrl.locked) t_locked = $realtime;
      if (t_pd < 0.0 && host.dut.pd) t_pd = $realtime;
    end
    expect_true(t_en > 0.0 && t_locked > 0.0 && t_pd > t_en && t_pd > t_locked,
                $sformatf("standby from LOCKED: EN low %.1f ns and LOCKED clear %.1f ns before PD",
                          (t_pd - t_en) / 1e3, (t_pd - t_locked) / 1e3));
  endtask

  // standby and wake with loss of lock enabled, past two windows (O5; second review, case 2)
  task automatic case_relock();
    bit reached, settled;
    real t_wake;
    bit [15:0] seen;
    int events;
    power_on();
    cold_start(host.LOL_ENABLE);
    host.wait_locked(20000, reached);
    expect_true(reached, "locked before standby");
    standby_order();
    run_for(100.0);
    events = host.dut.ctrl.lol_events;
    host.dut.watch();
    t_wake = $realtime;
    host.write(host.A_CTRL, host.ENABLE | host.LOL_ENABLE);
    watch_states(36.0, seen);
    expect_true(host.dut.ctrl.lol_events == events && !host.dut.ctrl.lol, "no loss of lock past two windows");
    expect_true(!seen[SEARCH] && !seen[FAIL], "no recalibration");
    expect_true(host.dut.t_settled > 0.0, "phase error within 5 ps after wake");
    if (host.dut.t_settled > 0.0)
      $display("relock_us = %.3f", (host.dut.t_settled - t_wake) / US);
    host.wait_locked(10000, reached);
    expect_true(reached, "LOCKED again");
  endtask

  // a slow slip passes the LOCKWIN window, caught from its first short pulses
  // (second review, case 3)
  task automatic case_slip(real sign);
    bit reached, settled;
    real t_out, t_lol;
    power_on();
    cold_start(16'h0000);
    wait_until(TRACK, 100.0, reached);
    wait_settled(20.0, settled);
    run_for(6.0);
    expect_true(reached && settled && !host.dut.ctrl.lol && host.dut.ctrl.lol_armed,
                "tracking, settled, loss of lock armed");
    host.dut.u_qvco.v_hold = host.dut.v_var;
    host.dut.u_qvco.hold = 1'b1;
    host.dut.u_qvco.f_offset = sign * 500e3;
    t_out = -1.0;
    t_lol = -1.0;
    for (int i = 0; i < 4000 && t_lol < 0.0; i++) begin
      @(posedge host.ref_clk);
      if (t_out < 0.0 && (host.dut.error_ps > 750.0 || host.dut.error_ps < -750.0)) t_out = $realtime;
      if (host.dut.ctrl.lol) t_lol = $realtime;
    end
    expect_true(t_out > 0.0 && t_lol > 0.0 && t_lol - t_out < 40.0 * host.period,
                $sformatf("slip %s: loss of lock %.0f ns after the error passed the window",
                          sign > 0.0 ? "+" : "-", (t_lol - t_out) / 1e3));
    host.dut.u_qvco.hold = 1'b0;
    host.dut.u_qvco.f_offset = 0.0;
  endtask

  // the trim over several start phases, manual band (second review, case 4)
  task automatic case_trim_phases();
    bit reached;
    int codes[6];
    int counts[6];
    int band, low, high, count_low, count_high;
    real code_ideal;
    power_on();
    band = nearest_band();
    host.write(host.A_BAND, 16'(band));
    low = 99; high = -1; count_low = 1 << 30; count_high = -1;
    for (int k = 0; k < 6; k++) begin
      host.write(host.A_CTRL, 16'h0000);
      host.dut.u_qvco.phase = real'(k) * 32.0 / 6.0 + 0.37 * real'(k);
      cold_start(host.MANUAL_BAND);
      wait_until(CLOSE, 60.0, reached);
      codes[k] = host.dut.ctrl.code_now;
      counts[k] = host.dut.ctrl.delta_count;
      $display("trim phase %0d: dcount %0d code %0d", k, counts[k], codes[k]);
      if (codes[k] < low) low = codes[k];
      if (codes[k] > high) high = codes[k];
      if (counts[k] < count_low) count_low = counts[k];
      if (counts[k] > count_high) count_high = counts[k];
    end
    code_ideal = ideal_code(band);
    expect_true(high - low <= 1, $sformatf("codes %0d to %0d, within one code", low, high));
    expect_true(count_high - count_low <= 4, $sformatf("dcount %0d to %0d, within 4 counts",
                                                       count_low, count_high));
    expect_true(real'(low) >= code_ideal - 1.0 && real'(high) <= code_ideal + 1.0,
                $sformatf("codes within one of %.2f", code_ideal));
  endtask

  // loss of lock restarts calibration once, then only reports (L5)
  task automatic case_lol_retry();
    bit reached, settled;
    bit [15:0] seen;
    logic [15:0] status, events_before, events_after;
    power_on();
    cold_start(host.LOL_ENABLE);
    wait_until(TRACK, 100.0, reached);
    run_for(8.0);
    host.dut.u_qvco.v_hold = host.dut.v_var;
    host.dut.u_qvco.hold = 1'b1;
    host.dut.u_qvco.f_offset = 20e6;
    wait_until(SEARCH, 10.0, reached);
    expect_true(reached && host.dut.ctrl.lol, "first loss of lock restarts calibration");
    host.dut.u_qvco.hold = 1'b0;
    host.dut.u_qvco.f_offset = 0.0;
    wait_until(TRACK, 100.0, reached);
    run_for(8.0);
    expect_true(reached && !host.dut.ctrl.cal_fail, "recalibrated and tracking");
    host.read(host.A_EVENTS, events_before);
    expect_true(host.dut.ctrl.lol_armed || host.dut.ctrl.locked,
                $sformatf("loss of lock judged again before the second loss (events %0d)", events_before));
    host.dut.u_qvco.v_hold = host.dut.v_var;
    host.dut.u_qvco.hold = 1'b1;
    host.dut.u_qvco.f_offset = 20e6;
    watch_states(40.0, seen);
    host.read(host.A_STATUS, status);
    host.read(host.A_EVENTS, events_after);
    expect_true(events_after == events_before + 16'd1 && !host.dut.ctrl.lol_armed && !host.dut.ctrl.locked,
                $sformatf("second loss counted by EVENTS %0d to %0d", events_before, events_after));
    expect_true(!seen[SEARCH] && status[9] && host.dut.ctrl.state == TRACK,
                "second loss only reported: no restart");
    host.dut.u_qvco.hold = 1'b0;
    host.dut.u_qvco.f_offset = 0.0;
  endtask

  // a restart after a failed calibration reports no loss of lock (design review C5)
  task automatic case_restart_after_fail();
    bit reached;
    bit [15:0] seen;
    logic [15:0] status, events_before, events_after;
    power_on();
    cold_start(host.LOL_ENABLE);
    wait_until(TRACK, 100.0, reached);
    run_for(8.0);
    expect_true(reached && host.dut.ctrl.lol_armed, "8 us in tracking, loss of lock armed");
    host.read(host.A_EVENTS, events_before);
    // START, then the oscillator 15% high: no band brackets 4.000 GHz
    host.write(host.A_CTRL, host.ENABLE | host.START | host.LOL_ENABLE);
    host.dut.u_qvco.f_scale = 1.15;
    wait_until(FAIL, 60.0, reached);
    expect_true(reached && host.dut.ctrl.cause == 2'd1 && !host.dut.en && host.dut.cal,
                "CAL_FAIL for no bracketing band, EN low, CAL high");
    expect_true(!host.dut.ctrl.lol_armed && host.dut.ctrl.mask_timer == 0,
                "START cleared the loss-of-lock arming and its mask");
    watch_states(40.0, seen);
    host.read(host.A_STATUS, status);
    host.read(host.A_EVENTS, events_after);
    expect_true(seen == (16'd1 << FAIL) && !status[5] && events_after == events_before,
                $sformatf("40 us in CAL_FAIL: no LOL, EVENTS %0d to %0d", events_before, events_after));
    host.dut.u_qvco.f_scale = 1.0;
  endtask

  // A wake from a CAL_FAIL whose loop is closed (the code clamped at 31,
  // EN high): the loop is judged again, loss of lock masked for 5 us
  // (design review C6, Q4). A REF phase step of 2.5 ns inside the mask sets
  // LOCKWIN for several cycles and is no loss; the same step past the mask is.
  task automatic case_wake_from_fail();
    bit reached, settled, persisted;
    logic [15:0] status, events_before, events_mask, events_after;
    power_on();
    host.dut.u_qvco.kvco_scale = 0.3;
    cold_start(host.LOL_ENABLE);
    wait_until(FAIL, 80.0, reached);
    repeat (4) @(posedge host.bus_clk);
    expect_true(reached && host.dut.ctrl.cause == 2'd2 && host.dut.ctrl.clamped &&
                host.dut.en && !host.dut.cal && host.dut.code == 5'd31,
                "CAL_FAIL for the code, clamped at 31, loop closed (EN high, CAL low)");
    wait_settled(30.0, settled);
    expect_true(settled, "the clamped loop settles before standby");
    host.read(host.A_EVENTS, events_before);
    host.write(host.A_CTRL, host.ENABLE | host.LOL_ENABLE | host.STANDBY);
    run_for(20.0);
    expect_true(host.dut.pd && !host.dut.en && !host.dut.cal, "standby: PD high, EN and CAL low");
    host.write(host.A_CTRL, host.ENABLE | host.LOL_ENABLE);
    reached = 1'b0;
    for (int i = 0; i < 200 && !reached; i++) begin
      @(posedge host.bus_clk);
      reached = host.dut.en && host.dut.ctrl.state == FAIL;
    end
    expect_true(reached && !host.dut.cal, "wake back to CAL_FAIL with the loop closed as standby found it");
    // inside the mask: FB running, LOCKWIN persists, no loss
    run_for(1.0);
    host.ref_shift = 2500.0;
    persisted = 1'b0;
    repeat (int'(3.0 * US / (2.0 * host.period))) begin
      @(posedge host.bus_clk);
      if (host.dut.ctrl.lockwin_recent >= 4'd2) persisted = 1'b1;
    end
    host.read(host.A_EVENTS, events_mask);
    expect_true(persisted, "the step inside the mask sets LOCKWIN in 2 of 8 REF/2 cycles");
    expect_true(events_mask == events_before && !host.dut.ctrl.lol,
                $sformatf("no loss of lock inside the mask: EVENTS %0d to %0d", events_before, events_mask));
    // past the mask the closed loop is judged: the same step is a loss
    run_for(4.0);
    expect_true(host.dut.ctrl.lol_armed || host.dut.ctrl.locked, "loss of lock judged once the mask ends");
    host.ref_shift = 2500.0;
    run_for(3.0);
    host.read(host.A_STATUS, status);
    host.read(host.A_EVENTS, events_after);
    expect_true(events_after == events_mask + 16'd1 && status[5] && host.dut.ctrl.state == FAIL,
                $sformatf("the step past the mask is reported: EVENTS %0d to %0d, no restart from CAL_FAIL",
                          events_mask, events_after));
    host.dut.u_qvco.kvco_scale = 1.0;
  endtask

  // A failed trim (Kvco 0) on a band whose V_CAL_M frequency sits 2 MHz
  // above 4 GHz leaves CAL_FAIL with EN low and CAL high: every lock window
  // of that open loop would count good, and LOCKED must never rise (Q3).
  // With wake, the same after a standby and a wake from CAL_FAIL (C6).
  task automatic case_failed_trim(bit wake);
    bit reached, locked_seen, en_seen, cal_dropped;
    logic [15:0] status, events_before, events_after;
    int b, fb_before, ref_before, slip;
    power_on();
    b = nearest_band();
    host.dut.u_qvco.f_offset = 32.0 * param("f_ref") + 2e6 - vco(b, param("vcal_m"));
    host.dut.u_qvco.kvco_scale = 0.0;
    cold_start(host.LOL_ENABLE);
    wait_until(FAIL, 100.0, reached);
    repeat (4) @(posedge host.bus_clk);
    expect_true(reached && host.dut.ctrl.cause == 2'd2 && host.dut.band == 5'(b) &&
                !host.dut.en && host.dut.cal,
                $sformatf("trim failed in band %0d: CAL_FAIL with EN low and CAL high", b));
    host.read(host.A_EVENTS, events_before);
    if (wake) begin
      host.write(host.A_CTRL, host.ENABLE | host.LOL_ENABLE | host.STANDBY);
      run_for(10.0);
      expect_true(host.dut.pd && !host.dut.en && !host.dut.cal, "standby: PD high, EN and CAL low");
      host.write(host.A_CTRL, host.ENABLE | host.LOL_ENABLE);
      reached = 1'b0;
      for (int i = 0; i < 200 && !reached; i++) begin
        @(posedge host.bus_clk);
        reached = !host.dut.pd && host.dut.ctrl.state == FAIL && host.dut.cal;
      end
      expect_true(reached, "wake back to CAL_FAIL, CAL high");
      run_for(1.0);
    end
    // 100 us: past eight lock windows and the 5 us mask
    locked_seen = 1'b0;
    en_seen = 1'b0;
    cal_dropped = 1'b0;
    fb_before = fb_edges;
    ref_before = ref_edges;
    repeat (int'(100.0 * US / (2.0 * host.period))) begin
      @(posedge host.bus_clk);
      if (host.dut.ctrl.locked) locked_seen = 1'b1;
      if (host.dut.en) en_seen = 1'b1;
      if (!host.dut.cal) cal_dropped = 1'b1;
    end
    slip = (fb_edges - fb_before) - (ref_edges - ref_before);
    host.read(host.A_STATUS, status);
    host.read(host.A_EVENTS, events_after);
    expect_true(slip >= -12 && slip <= 12,
                $sformatf("FB within 4 MHz of 4 GHz: %0d FB edges against REF in 100 us", slip));
    expect_true(!locked_seen && !status[4], "LOCKED never set with the loop open");
    expect_true(!en_seen && !cal_dropped && host.dut.ctrl.state == FAIL,
                "EN stays low and CAL high in CAL_FAIL");
    expect_true(host.dut.v_tune > param("vcal_m") - 0.05 && host.dut.v_tune < param("vcal_m") + 0.05,
                $sformatf("VTUNE %.3f V held at V_CAL_M %.3f V", host.dut.v_tune, param("vcal_m")));
    expect_true(!status[5] && events_after == events_before,
                $sformatf("no loss of lock: EVENTS %0d to %0d", events_before, events_after));
    host.dut.u_qvco.f_offset = 0.0;
    host.dut.u_qvco.kvco_scale = 1.0;
  endtask

  // Sixteen wakes, the oscillator's phase at restart stepped across one CLK
  // period (Q1): FB's first edge within 0.3 ns of a REF edge, the pump's
  // first pulses short; the wake wait at least the pump's wake time and
  // the qvco's start at this corner's set (Q5).
  task automatic case_wake_phases();
    localparam int PHASES = 16;
    bit reached, settled;
    logic [15:0] wake;
    real wait_s, t_wake, wait_least, pulse_worst, error, worst;
    int edges_before;
    power_on();
    host.read(host.A_WAKE, wake);
    wait_s = real'(wake) * 2.0 / param("f_ref");
    expect_true(wait_s >= param("t_wake"),
                $sformatf("wake wait %0d cycles, %.0f ns, at least the pump's wake %.0f ns",
                          wake, wait_s * 1e9, param("t_wake") * 1e9));
    expect_true(wait_s >= param("t_start"),
                $sformatf("wake wait %.0f ns at least the qvco's start %.1f ns",
                          wait_s * 1e9, param("t_start") * 1e9));
    cold_start(host.LOL_ENABLE);
    wait_until(TRACK, 100.0, reached);
    wait_settled(20.0, settled);
    expect_true(reached && settled, "tracking and settled before the wakes");
    run_for(2.0);
    wait_least = 1.0;
    pulse_worst = 0.0;
    worst = 0.0;
    for (int k = 0; k < PHASES; k++) begin
      host.write(host.A_CTRL, host.ENABLE | host.LOL_ENABLE | host.STANDBY);
      run_for(1.0);
      // the locked phase, moved by k sixteenths of a CLK period (two VCO cycles)
      host.dut.u_qvco.phase = host.dut.u_qvco.phase + 2.0 * real'(k) / real'(PHASES);
      edges_before = host.dut.first_edges;
      t_wake = $realtime;
      host.write(host.A_CTRL, host.ENABLE | host.LOL_ENABLE);
      for (int i = 0; i < 400 && !host.dut.en; i++) @(host.ref_clk);
      if (!host.dut.en || t_pd_fall < t_wake || t_rstb_rise < t_pd_fall) begin
        expect_true(1'b0, $sformatf("restart phase %0d/16: PD, RSTB and EN move at the wake", k));
        return;
      end
      if ((t_rstb_rise - t_pd_fall) * 1e-12 < wait_least) wait_least = (t_rstb_rise - t_pd_fall) * 1e-12;
      pulse_max = 0.0;
      pulse_watch = 1'b1;
      #(16.0 * host.period);
      pulse_watch = 1'b0;
      if (t_pulse >= 0.0 && $realtime - t_pulse > pulse_max) pulse_max = $realtime - t_pulse;
      if (pulse_max > pulse_worst) pulse_worst = pulse_max;
      error = host.dut.first_edge_ps;
      expect_true(host.dut.first_edges == edges_before + 1 && error >= -300.0 && error <= 300.0,
                  $sformatf("restart phase %0d/16: FB's first edge %.1f ps from REF", k, error));
      if (error > worst) worst = error;
      if (-error > worst) worst = -error;
      run_for(3.0);
    end
    $display("wake_first_ps_max_%s = %.1f", name.substr(12, name.len() - 1), worst);
    expect_true(pulse_worst < 1000.0,
                $sformatf("the pump's first pulses after EN at most %.0f ps (no REF edge without FB)", pulse_worst));
    expect_true(wait_least >= wait_s,
                $sformatf("PD to RSTB at least the wake wait: %.0f ns", wait_least * 1e9));
  endtask

  // cap16's capture walked against div16's taps over the copy delay's
  // spread (design review C1, Q4): each cap16 mismatch sample on
  // transistors at tt (+ckd_K, +first_K, +settled_K in ps, from
  // tests/cases/ckd_mismatch_tt.txt) places the RNM's capture at the CLK
  // falling edge plus t_ckd and the taps' moves from t_first to t_settled
  // after the rising edge; a cold start then counts its band windows. At
  // 3.9912109375 GHz a band window counts 4087 CLK cycles, 7 mod 16, so its
  // two ends meet different state changes, and GATE's phase is drawn anew
  // for each window. A capture inside the taps' window reads a torn word.
  task automatic case_gate_walk();
    int  samples, counted, starts;
    real f_clk, t_clk, base_delay, t_ckd, t_first, t_settled;
    real early, late, margin, ideal, deviation, worst, worst_sample;
    bit  reached;
    samples = int'(knob("ckd_count", 0.0));
    expect_true(samples >= 1, $sformatf("%0d cap16 mismatch samples given", samples));
    if (samples < 1) return;
    f_clk      = 3.9912109375e9 / 2.0;
    t_clk      = 1e12 / f_clk;
    base_delay = host.clock_delay;
    margin     = 1e9;
    worst      = 0.0;
    counted    = 0;
    starts     = 0;
    power_on();
    host.dut.u_qvco.f_force = 2.0 * f_clk;
    for (int j = 0; j < samples; j++) begin
      t_ckd     = knob($sformatf("ckd_%0d", j), -1.0);
      t_first   = knob($sformatf("first_%0d", j), -1.0);
      t_settled = knob($sformatf("settled_%0d", j), -1.0);
      host.dut.u_div16.t_first   = t_first;
      host.dut.u_div16.t_window  = t_settled - t_first;
      host.dut.u_cap16.t_capture = t_ckd;
      // the capture after the taps settle, and before the next edge moves them
      early = t_clk / 2.0 + t_ckd - t_settled;
      late  = t_clk + t_first - (t_clk / 2.0 + t_ckd);
      if (early < margin) margin = early;
      if (late < margin) margin = late;
      worst_sample = 0.0;
      host.write(host.A_CTRL, 16'h0000);
      cold_start(16'h0000);
      starts++;
      reached = 1'b0;
      for (int i = 0; i < 4000 && !reached; i++) begin
        @(posedge host.bus_clk);
        if (host.dut.ctrl.measure_start)
          host.clock_delay = base_delay + t_clk * uniform();
        if (host.dut.ctrl.measure_done) begin
          ideal = f_clk * 2.0 * real'(host.dut.ctrl.measure_half) * host.period * 1e-12;
          deviation = real'(host.dut.ctrl.measure_count) - ideal;
          if (deviation < 0.0) deviation = -deviation;
          if (deviation > worst_sample) worst_sample = deviation;
          counted++;
        end
        reached = host.dut.ctrl.state == FAIL;
      end
      $display("gate walk sample %0d: capture %.1f ps after the taps settle, %.1f ps before they move, worst %.2f counts",
               j, early, late, worst_sample);
      if (worst_sample > worst) worst = worst_sample;
    end
    host.clock_delay = base_delay;
    host.dut.u_qvco.f_force = 0.0;
    expect_true(counted >= 6 * samples,
                $sformatf("%0d band counts over %0d cap16 samples", counted, samples));
    expect_true(worst <= 1.0,
                $sformatf("every count within one of F/2 times the window (worst %.2f, least capture margin %.1f ps)",
                          worst, margin));
  endtask

  // FB at 3.96 and 4.04 GHz counted with the right sign (L2)
  task automatic case_count_sign();
    bit reached;
    logic [15:0] value;
    real forced[2] = '{3.96e9, 4.04e9};
    power_on();
    foreach (forced[i]) begin
      host.write(host.A_CTRL, 16'h0000);
      host.dut.u_qvco.f_force = forced[i];
      cold_start(16'h0000);
      wait_until(FAIL, 60.0, reached);
      host.read(host.A_SEARCH, value);
      expect_true(reached && (i == 0 ? value < 16'd4096 : value > 16'd4096),
                  $sformatf("%.2f GHz: band count %0d on the right side of 4096", forced[i] / 1e9, value));
      host.write(host.A_BAND, 16'(nearest_band()));
      host.write(host.A_CODE, 16'd20);
      host.write(host.A_CTRL, 16'h0000);
      cold_start(host.MANUAL_BAND | host.MANUAL_CODE);
      wait_until(TRACK, 10.0, reached);
      run_for(18.0);
      host.read(host.A_DELTA, value);
      expect_true(i == 0 ? ($signed(value) < -16'sd5) : ($signed(value) > 16'sd5),
                  $sformatf("%.2f GHz: window dN %0d with the right sign", forced[i] / 1e9, $signed(value)));
    end
    host.dut.u_qvco.f_force = 0.0;
  endtask

  // 1000 locked windows, FB edge swept +-100 ps about REF (L2), then writes
  task automatic case_locked_sweep();
    bit reached;
    logic [15:0] status, value;
    real offset;
    int events;
    int phase_index = 0;
    host.dut.u_qvco.dead = 1'b1;
    host.dut.analog_off = 1'b1;
    host.dut.fb_override = 1'b1;
    host.clock_delay = 0.0;
    power_on();
    // FB follows REF with its edge swept by a triangle of +-100 ps
    fork
      forever begin
        @(posedge host.ref_clk);
        phase_index = (phase_index + 1) % 4000;
        offset = (phase_index < 2000) ? -100.0 + 0.1 * real'(phase_index)
                                      : 300.0 - 0.1 * real'(phase_index);
        fork
          automatic real rise = host.period + offset;
          begin
            #(rise);
            host.dut.fb_ideal = 1'b1;
            #(host.period / 2.0);
            host.dut.fb_ideal = 1'b0;
          end
        join_none
      end
    join_none
    host.write(host.A_BAND, 16'(nearest_band()));
    host.write(host.A_CODE, 16'd20);
    cold_start(host.MANUAL_BAND | host.MANUAL_CODE | host.LOL_ENABLE);
    host.wait_locked(20000, reached);
    expect_true(reached, "locked with the swept FB");
    events = host.dut.ctrl.lol_events;
    repeat (1000) begin
      repeat (512) @(posedge host.bus_clk);
      if (!host.dut.ctrl.locked) break;
    end
    expect_true(host.dut.ctrl.locked && host.dut.ctrl.lol_events == events,
                "1000 windows with the edge swept +-100 ps: no false loss");

    // manual code held while locked, applied in standby
    host.write(host.A_CODE, 16'd25);
    repeat (4) @(posedge host.bus_clk);
    expect_true(host.dut.code == 5'd20, "code write held while locked");
    host.write(host.A_CTRL, host.ENABLE | host.MANUAL_BAND | host.MANUAL_CODE | host.STANDBY);
    repeat (8) @(posedge host.bus_clk);
    expect_true(host.dut.code == 5'd25, "code write applied in standby");
    host.write(host.A_CTRL, host.ENABLE | host.MANUAL_BAND | host.MANUAL_CODE);
  endtask

  // register writes out of range are refused and flagged
  task automatic case_registers();
    logic [15:0] value, status;
    int code_zero = 0;
    power_on();
    host.read(host.A_STATUS, status);
    expect_true(status[3:0] == OFF && status[8] == 1'b0, "state OFF and no flag after reset");
    // manual code on, so that a code written reaches the pump at once
    host.write(host.A_CTRL, host.MANUAL_CODE);
    fork
      forever begin
        @(posedge host.bus_clk);
        if (host.dut.code == 5'd0) code_zero++;
      end
    join_none
    host.write(host.A_CODE, 16'd0);
    repeat (4) @(posedge host.bus_clk);
    host.read(host.A_CODE, value);
    host.read(host.A_STATUS, status);
    expect_true(value == 16'd16 && status[8], "code 0 refused and flagged");
    host.write(host.A_CTRL, host.MANUAL_CODE | host.START);
    host.read(host.A_STATUS, status);
    expect_true(!status[8], "start clears the flag");
    host.write(host.A_CODE, 16'd32);
    host.read(host.A_CODE, value);
    host.read(host.A_STATUS, status);
    expect_true(value == 16'd16 && status[8], "code 32 refused and flagged");
    host.write(host.A_CODE, 16'd31);
    host.read(host.A_CODE, value);
    repeat (2) @(posedge host.bus_clk);
    expect_true(value == 16'd31 && host.dut.code == 5'd31, "code 31 accepted and at the pump");
    host.write(host.A_CODE, 16'd0);
    repeat (4) @(posedge host.bus_clk);
    host.write(host.A_BAND, 16'd40);
    host.read(host.A_BAND, value);
    expect_true(value == 16'd16, "band 40 refused");
    host.write(host.A_WAKE, 16'd0);
    host.read(host.A_WAKE, value);
    expect_true(value != 16'd0, "wake wait 0 refused");
    expect_true(code_zero == 0 && host.dut.code == 5'd31,
                $sformatf("pump code never 0 with MANUAL_CODE set (%0d cycles at 0)", code_zero));
  endtask

  // ---------------------------------------------------------------------------
  // Dispatch
  // ---------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_tb: no +case= given");
    #1;
    case (name)
      "coldstart_tt", "coldstart_ss_hot", "coldstart_ff_cold": case_coldstart();
      "band_sweep":    case_band_sweep();
      "no_bracket":    case_no_bracket();
      "kvco_low":      case_kvco_low();
      "fb_stopped":    case_fb_stopped();
      "standby_steps": case_standby_steps();
      "relock":        case_relock();
      "slip_plus":     case_slip(1.0);
      "slip_minus":    case_slip(-1.0);
      "trim_phases":   case_trim_phases();
      "lol_retry":     case_lol_retry();
      "count_sign":    case_count_sign();
      "locked_sweep":  case_locked_sweep();
      "registers":     case_registers();
      "gate_walk":     case_gate_walk();
      "restart_after_fail": case_restart_after_fail();
      "wake_from_fail": case_wake_from_fail();
      "failed_trim_near": case_failed_trim(1'b0);
      "failed_trim_wake": case_failed_trim(1'b1);
      "wake_phases_tt", "wake_phases_ss_hot", "wake_phases_ff_cold": case_wake_phases();
      "half_count_tt", "half_count_ss_hot", "half_count_ff_cold": case_half_count();
      default: $fatal(1, "logic_tb: unknown case %s", name);
    endcase
    expect_true(host.dut.assertion_failures == 0,
                $sformatf("%0d assertion failures", host.dut.assertion_failures));
    $display("case_checks = %0d", checks);
    $display("case_failures = %0d", failures);
    $finish;
  end
endmodule
