// -----------------------------------------------------------------------------
// div16.sv : TSPC divide-by-16 with retimed reset and state taps
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

// RSTB low holds the count at 1 (S3..S0 = 0001, OUT high). After release
// the retiming stages hold it there for a few CLK edges, so that OUT's first
// rising edge follows the release by n_restart CLK cycles on average; the
// taps switch with S3 and OUT, after the same delay, each a few ps apart.
module rnm_div16 (
  input  logic       clk,
  input  logic       rstb,
  output logic [3:0] s,
  output logic       out
);
  import rnm_pkg::*;

  // residual skew of the aligned taps, S0 first; not in the parameter set
  localparam real SKEW = 3.0;

  int  launch;
  real fraction;
  int  count, edges;
  logic tap0, tap1, tap2, tap3;
  real t_edge, period;

  initial begin
    real n_restart;
    n_restart = param_unless_step("n_restart", 16.0);
    launch    = int'($floor(n_restart + 0.5));
    fraction  = n_restart + 0.5 - real'(launch);
    if (launch < 15) $fatal(1, "rnm: n_restart %f below the divider's 15 edges", n_restart);
    count  = 1;
    edges  = 0;
    t_edge = 0.0;
    period = 500.0;
    {tap3, tap2, tap1, tap0} = 4'b0001;
    out    = 1'b1;
  end

  // one variable a tap, as each carries its own pending edge
  assign s = {tap3, tap2, tap1, tap0};

  always @(negedge rstb) begin
    count = 1;
    edges = 0;
    {tap3, tap2, tap1, tap0} = 4'b0001;
    out   = 1'b1;
  end

  always @(posedge clk)
    if (rstb) begin
      if (t_edge > 0.0) period = $realtime - t_edge;
      t_edge = $realtime;
      edges  = edges + 1;
      if (edges >= launch - 14) count = (count + 1) % 16;
      tap0 <= #(fraction * period) count[0];
      tap1 <= #(fraction * period + SKEW) count[1];
      tap2 <= #(fraction * period + 2.0 * SKEW) count[2];
      tap3 <= #(fraction * period + 3.0 * SKEW) count[3];
      out  <= #(fraction * period + 3.0 * SKEW) (count < 8);
    end
endmodule
