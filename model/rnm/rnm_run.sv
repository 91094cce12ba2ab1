// -----------------------------------------------------------------------------
// rnm_run.sv : cold start, relock and phase step cases of the RNM
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

module rnm_run;
  import rnm_pkg::*;

  rnm_host host ();

  localparam real US = 1e6;

  // cold start to the first of ten REF cycles within 5 ps; a start that
  // does not lock (calibration failed, or no settled lock within 400 us) is
  // an outcome of the parameters, reported by the caller, not a failed run
  localparam real SEARCH_US = 400.0;

  task automatic coldstart(output real t_lock_us, output bit locked);
    real t0;
    host.start_reference(1000.0);
    host.reset_release();
    t0 = $realtime;
    host.dut.watch();
    host.write(host.A_CTRL, host.ENABLE | host.START | host.LOL_ENABLE);
    locked = 1'b0;
    t_lock_us = SEARCH_US;
    while (host.dut.t_settled < 0.0 && $realtime - t0 < SEARCH_US * US) begin
      #(1.0 * US);
      if (host.dut.ctrl.cal_fail) begin
        $display("rnm: calibration failed (cause %0d) at %.1f us",
                 host.dut.ctrl.cause, ($realtime - t0) / US);
        return;
      end
    end
    if (host.dut.t_settled < 0.0) begin
      $display("rnm: no lock within %.0f us of power-up", SEARCH_US);
      return;
    end
    locked = 1'b1;
    t_lock_us = (host.dut.t_settled - t0) / US;
    if (host.dut.u_qvco.cv[host.dut.band] <= 0.0)
      $fatal(1, "rnm: locked in band %0d, whose cv_%0d was not measured", host.dut.band, host.dut.band);
  endtask

  initial begin
    string which;
    real   t_lock_us;
    bit    locked;
    if (!$value$plusargs("case=%s", which)) $fatal(1, "rnm: no +case= given");

    if (which == "coldstart") begin
      coldstart(t_lock_us, locked);
      // with no lock, coldstart_us is the search's end: a lower bound
      $display("coldstart_locked = %0d", locked);
      $display("coldstart_us = %.3f", t_lock_us);
      $display("band = %0d", host.dut.band);
      $display("code = %0d", host.dut.code);

    end else if (which == "relock") begin
      // eight wakes, the restart phase stepped from the locked one across a
      // CLK period (the phase held in standby is the locked one each time);
      // the worst relock is the figure
      real  t_wake, t_end, worst;
      bit   reached;
      int   events_before, edges_before;
      coldstart(t_lock_us, locked);
      if (!locked) $fatal(1, "rnm: no lock from cold start, so no relock to measure");
      host.wait_locked(12000, reached);
      if (!reached) $fatal(1, "rnm: LOCKED never set after the cold start");
      events_before = host.dut.ctrl.lol_events;
      worst = 0.0;
      for (int k = 0; k < 8; k++) begin
        host.write(host.A_CTRL, host.ENABLE | host.LOL_ENABLE | host.STANDBY);
        #(100.0 * US);
        host.dut.u_qvco.phase = host.dut.u_qvco.phase + 0.25 * real'(k);
        host.dut.watch();
        edges_before = host.dut.first_edges;
        t_wake = $realtime;
        host.write(host.A_CTRL, host.ENABLE | host.LOL_ENABLE);
        // past two whole count windows after the counters restart
        t_end = t_wake + 2.0 * 1024.0 * host.period + 4.0 * US;
        while ($realtime < t_end) @(posedge host.bus_clk);
        if (host.dut.t_settled < 0.0)
          $fatal(1, "rnm: no relock within %.1f us of wake %0d", (t_end - t_wake) / US, k);
        $display("relock_phase%0d_us = %.3f", k, (host.dut.t_settled - t_wake) / US);
        // FB's first edge after the release, against the nearest REF edge
        if (host.dut.first_edges != edges_before + 1)
          $fatal(1, "rnm: wake %0d released div16 %0d times", k, host.dut.first_edges - edges_before);
        $display("relock_phase%0d_first_ps = %.1f", k, host.dut.first_edge_ps);
        if ((host.dut.t_settled - t_wake) / US > worst) worst = (host.dut.t_settled - t_wake) / US;
      end
      $display("relock_us = %.3f", worst);
      $display("relock_lol = %0d", host.dut.ctrl.lol_events - events_before);

    end else if (which == "step") begin
      int  cycles, fd;
      real lead_ps, vtune, t_first, t_second, t_edge;
      string out;
      cycles  = int'(knob("cycles", 0.0));
      lead_ps = knob("lead", 0.0) * 1e12;
      vtune   = knob("vtune", -1.0);
      if (cycles <= 0 || vtune < 0.0) $fatal(1, "rnm: step needs +cycles and +vtune");
      if (!$value$plusargs("out=%s", out)) $fatal(1, "rnm: step needs +out=FILE");
      host.bypass  = 1'b1;
      host.by_band = 5'(int'(knob("band", -1.0)));
      host.by_code = 5'(int'(knob("code", 0.0)));
      host.dut.u_lpf.preset(vtune);
      host.by_pd   = 1'b0;
      #(400e3);
      host.by_rstb = 1'b1;
      // two FB edges give the free-running period; REF is placed from them
      repeat (3) @(posedge host.dut.fb);
      t_first = $realtime;
      @(posedge host.dut.fb);
      t_second = $realtime;
      t_edge = t_second + 2.0 * (t_second - t_first) - lead_ps;
      host.start_reference(t_edge - host.period);
      #(t_edge - host.period / 2.0 - $realtime);
      fd = $fopen(out, "w");
      if (fd == 0) $fatal(1, "rnm: cannot write %s", out);
      host.dut.trace_fd    = fd;
      host.dut.trace_count = cycles;
      host.by_en = 1'b1;
      #(real'(cycles + 1) * host.period);
      if (host.dut.trace_count != 0) $fatal(1, "rnm: %0d cycles without an FB edge to compare", host.dut.trace_count);
      $fclose(fd);
      $display("step_cycles = %0d", cycles);

    end else begin
      $fatal(1, "rnm: unknown case %s", which);
    end

    if (host.dut.assertion_failures != 0)
      $fatal(1, "rnm: %0d assertion failures", host.dut.assertion_failures);
    $finish;
  end
endmodule
