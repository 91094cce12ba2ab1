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

  // a wake from CAL_FAIL leaves the loop open (design review C6)
  task automatic case_wake_from_fail();
    bit reached, en_seen, cal_dropped;
    logic [15:0] status, events_before, events_after;
    power_on();
    host.dut.u_qvco.dead = 1'b1;
    cold_start(host.LOL_ENABLE);
    wait_until(FAIL, 10.0, reached);
    expect_true(reached && host.dut.ctrl.cause == 2'd3 && !host.dut.en && host.dut.cal,
                "CAL_FAIL for no FB, EN low, CAL high");
    host.read(host.A_EVENTS, events_before);
    host.write(host.A_CTRL, host.ENABLE | host.LOL_ENABLE | host.STANDBY);
    run_for(20.0);
    expect_true(host.dut.pd && !host.dut.en && !host.dut.cal, "standby: PD high, EN and CAL low");
    host.write(host.A_CTRL, host.ENABLE | host.LOL_ENABLE);
    reached = 1'b0;
    for (int i = 0; i < 200 && !reached; i++) begin
      @(posedge host.bus_clk);
      reached = !host.dut.pd && host.dut.ctrl.state == FAIL;
    end
    expect_true(reached, "wake back to CAL_FAIL");
    repeat (8) @(posedge host.bus_clk);
    // past the 5 us mask and two lock windows
    en_seen = 1'b0;
    cal_dropped = 1'b0;
    repeat (int'(25.0 * US / (2.0 * host.period))) begin
      @(posedge host.bus_clk);
      if (host.dut.en) en_seen = 1'b1;
      if (!host.dut.cal) cal_dropped = 1'b1;
    end
    host.read(host.A_STATUS, status);
    host.read(host.A_EVENTS, events_after);
    expect_true(!en_seen && !cal_dropped && host.dut.ctrl.state == FAIL,
                "after the wake EN stays low and CAL high, as standby found them");
    expect_true(host.dut.v_tune > param("vcal_m") - 0.05 && host.dut.v_tune < param("vcal_m") + 0.05,
                $sformatf("VTUNE %.3f V held at V_CAL_M %.3f V", host.dut.v_tune, param("vcal_m")));
    expect_true(!status[5] && events_after == events_before,
                $sformatf("no loss of lock: EVENTS %0d to %0d", events_before, events_after));
  endtask

  // the count gate's edges walked across div16's state changes (design
  // review C1). At 3.9912109375 GHz a band window counts 4087 CLK cycles, 7
  // mod 16, so its two ends meet different state changes (k to k + 1 and
  // k + 7 to k + 8, which tear differently) at the same phase of the CLK cycle. As each count settles, the logic's clock is moved so that
  // the gate opens at the next step of a walk from half the taps' window
  // before their first move to half of it after their last, in 40 steps:
  // the frequency and REF are exact, so the gate's phase is known in advance.
  task automatic case_gate_walk();
    localparam int STARTS = 5;
    localparam int STEPS = 40;
    real f_clk, t_clk, t_first, t_window, t_rise, base_delay;
    real ideal, deviation, worst, aim_error;
    int  counted, walked, in_window;
    bit  reached;
    f_clk      = 3.9912109375e9 / 2.0;
    t_clk      = 1e12 / f_clk;
    t_first    = param("t_tap_delay") * 1e12;
    t_window   = param("t_taps") * 1e12;
    base_delay = host.clock_delay;
    counted    = 0;
    walked     = 0;
    in_window  = 0;
    worst      = 0.0;
    aim_error  = 0.0;
    t_rise     = 0.0;
    power_on();
    host.dut.u_qvco.f_force = 2.0 * f_clk;
    fork
      forever begin
        @(posedge host.dut.clk_div);
        t_rise = $realtime;
      end
      forever begin
        real t_open, phase, aim, shift;
        // the gate opens SETTLE_CYCLES + 1 cycles after the settling starts
        @(posedge host.dut.ctrl.measure_settling);
        t_open = $realtime + real'(host.dut.ctrl.SETTLE_CYCLES + 1) * 2.0 * host.period;
        phase  = t_open - t_rise - t_first;
        aim    = -0.5 * t_window + 2.0 * t_window * (real'(walked % STEPS) + 0.5) / real'(STEPS);
        shift  = aim - phase;
        shift  = shift - t_clk * $floor(shift / t_clk);
        host.clock_delay = base_delay +
                           (host.clock_delay - base_delay + shift) -
                           t_clk * $floor((host.clock_delay - base_delay + shift) / t_clk);
        @(posedge host.dut.count_gate);
        // phase after the taps' first move, in (-t_clk / 2, t_clk / 2]
        phase = $realtime - t_rise - t_first;
        phase = phase - t_clk * $floor(phase / t_clk + 0.5);
        if (phase - aim > aim_error) aim_error = phase - aim;
        if (aim - phase > aim_error) aim_error = aim - phase;
        if (phase >= 0.0 && phase <= t_window) in_window++;
        walked++;
      end
    join_none
    for (int j = 0; j < STARTS; j++) begin
      host.write(host.A_CTRL, 16'h0000);
      cold_start(16'h0000);
      reached = 1'b0;
      for (int i = 0; i < 4000 && !reached; i++) begin
        @(posedge host.bus_clk);
        if (host.dut.ctrl.measure_done) begin
          ideal = f_clk * 2.0 * real'(host.dut.ctrl.measure_half) * host.period * 1e-12;
          deviation = real'(host.dut.ctrl.measure_count) - ideal;
          if (deviation < 0.0) deviation = -deviation;
          if (deviation > worst) worst = deviation;
          if (deviation > 1.0)
            $display("gate walk step %0d: count %0d against %.2f", counted, host.dut.ctrl.measure_count, ideal);
          counted++;
        end
        reached = host.dut.ctrl.state == FAIL;
      end
    end
    host.clock_delay = base_delay;
    host.dut.u_qvco.f_force = 0.0;
    $display("gate walk: %0d counts, %0d gates inside the taps' window, aim within %.2f ps, worst %.2f counts",
             counted, in_window, aim_error, worst);
    expect_true(counted >= STEPS && walked >= STEPS,
                $sformatf("%0d band counts over %0d walked gates", counted, walked));
    expect_true(aim_error < 1.0 && in_window >= STEPS / 2,
                $sformatf("%0d gates opened inside the taps' %.0f ps window, each within %.2f ps of its step",
                          in_window, t_window, aim_error));
    expect_true(worst <= 1.0, $sformatf("every count within one of F/2 times the window (worst %.2f)", worst));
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
      default: $fatal(1, "logic_tb: unknown case %s", name);
    endcase
    expect_true(host.dut.assertion_failures == 0,
                $sformatf("%0d assertion failures", host.dut.assertion_failures));
    $display("case_checks = %0d", checks);
    $display("case_failures = %0d", failures);
    $finish;
  end
endmodule
