// -----------------------------------------------------------------------------
// pfd.sv : tri-state detector with reset delay and LOCKWIN
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

module rnm_pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic en,
  output logic up,
  output logic dn,
  output logic lockwin
);
  import rnm_pkg::*;

  // LOCKWIN's RC delay, the middle of its 0.5 to 1.0 ns design range
  localparam real WINDOW = 750.0;

  real t_pfd, t_reset;
  int  episode = 0;

  initial begin
    t_pfd   = param("t_pfd") * 1e12;
    t_reset = param("t_reset") * 1e12;
    up      = 1'b0;
    dn      = 1'b0;
    lockwin = 1'b0;
  end

  // each input edge sets its flip-flop after the detector's delay
  always @(posedge ref_clk)
    if (en) fork
      begin #(t_pfd); if (en) up = 1'b1; end
    join_none

  always @(posedge fb)
    if (en) fork
      begin #(t_pfd); if (en) dn = 1'b1; end
    join_none

  // both set: reset after the reset delay
  always @(posedge up or posedge dn)
    if (up && dn) fork
      begin #(t_reset); up = 1'b0; dn = 1'b0; end
    join_none

  always @(negedge en) begin
    up = 1'b0;
    dn = 1'b0;
  end

  // high while UP xor DN has lasted longer than the window
  always @(up or dn) begin
    episode = episode + 1;
    lockwin = 1'b0;
    if (up != dn) fork
      automatic int mine = episode;
      begin #(WINDOW); if (episode == mine) lockwin = 1'b1; end
    join_none
  end
endmodule
