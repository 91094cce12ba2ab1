// -----------------------------------------------------------------------------
// div16.sv : TSPC divide-by-16 with retimed reset and state taps
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

// RSTB low holds the count at 1 (S3..S0 = 0001, OUT high). After release
// the retiming stages hold it there for a few CLK edges, so that OUT's first
// rising edge follows the release by n_restart CLK cycles on average.
// The taps carry each CLK rising edge's count over the measured window
// (div16 bench): S0 moves t_tap_delay after the edge, S3 t_taps later, the
// others evenly between, so a word read inside the window mixes two counts.
module rnm_div16 (
  input  logic       clk,
  input  logic       rstb,
  output logic [3:0] s,
  output logic       out
);
  import rnm_pkg::*;

  // OUT's offset after S3; not in the parameter set
  localparam real SKEW = 3.0;

  int  launch;
  real fraction;
  int  count, edges;
  int  epoch;
  real t_edge, period;
  real t_first, t_window;
  logic [3:0] taps;

  initial begin
    real n_restart;
    n_restart = param_unless_step("n_restart", 16.0);
    t_first   = param_unless_step("t_tap_delay", 0.0) * 1e12;
    t_window  = param_unless_step("t_taps", 0.0) * 1e12;
    launch    = int'($floor(n_restart + 0.5));
    fraction  = n_restart + 0.5 - real'(launch);
    if (launch < 15) $fatal(1, "rnm: n_restart %f below the divider's 15 edges", n_restart);
    if (t_first < 0.0 || t_window < 0.0)
      $fatal(1, "rnm: taps' delay %f ps or window %f ps below zero", t_first, t_window);
    count  = 1;
    edges  = 0;
    epoch  = 0;
    t_edge = 0.0;
    period = 500.0;
    taps   = 4'b0001;
    out    = 1'b1;
  end

  assign s = taps;

  always @(negedge rstb) begin
    count = 1;
    edges = 0;
    epoch = epoch + 1;
    taps  = 4'b0001;
    out   = 1'b1;
  end

  // One thread an edge, with its own copy of the count: a tap's delay may
  // pass the next edge (t_tap_delay + t_taps above a period at ss_hot), and
  // a reset drops the edges still on their way.
  task automatic launch_taps(int word, int at_epoch);
    fork
      begin
        #(t_first);
        for (int i = 0; i < 4; i++) begin
          if (epoch != at_epoch) break;
          taps[i] = word[i];
          if (i < 3) #(t_window / 3.0);
        end
      end
    join_none
  endtask

  always @(posedge clk)
    if (rstb) begin
      if (t_edge > 0.0) period = $realtime - t_edge;
      t_edge = $realtime;
      edges  = edges + 1;
      if (edges >= launch - 14) count = (count + 1) % 16;
      launch_taps(count, epoch);
      out <= #(fraction * period + 3.0 * SKEW) (count < 8);
    end
endmodule
