// -----------------------------------------------------------------------------
// buf.sv : CML-to-CMOS buffer, delay and parking in standby
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

module rnm_buf (
  input  logic in,
  input  logic pd,
  output logic out
);
  // delay at 4 GHz into 30 fF from the buffer bench at tt; not in the set
  localparam real DELAY = 120.0;

  initial out = 1'b0;

  always @(in, pd) out <= #(DELAY) (pd ? 1'b0 : in);
endmodule
