// -----------------------------------------------------------------------------
// cap16.sv : count gate retimed into div16's clock, state captured
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

// GATE passes five flops on CLK falling edges (gs1, gs2, g3, g4, g5); GATE2
// is g5 after a clock-to-output delay. When g4 moves at a falling edge f, so
// that g5 and GATE2 follow at the next one, S3..S0 are taken on ckd, CLK
// through cap16's replica of div16's clock-to-tap delay: the middle of the
// taps' stable time, f + t_tap_delay + t_taps / 2. C3..C0 hold that word
// until the next gate edge.
module rnm_cap16 (
  input  logic       clk,
  input  logic       gate,
  input  logic [3:0] s,
  output logic       gate2,
  output logic [3:0] c
);
  import rnm_pkg::*;

  // GATE2 after its CLK edge (cap16 bench); not in the parameter set
  localparam real CLK_TO_GATE2 = 100.0;

  logic [4:0] pipe;
  real        t_capture;

  initial begin
    t_capture = (param_unless_step("t_tap_delay", 0.0) +
                 0.5 * param_unless_step("t_taps", 0.0)) * 1e12;
    pipe  = '0;
    gate2 = 1'b0;
    c     = 4'b0001;
  end

  task automatic capture_after(real delay);
    fork
      begin
        #(delay);
        c = s;
      end
    join_none
  endtask

  always @(negedge clk) begin
    if (pipe[3] != pipe[2]) capture_after(t_capture);
    pipe = {pipe[3:0], gate};
    gate2 <= #(CLK_TO_GATE2) pipe[4];
  end
endmodule
