// -----------------------------------------------------------------------------
// div2.sv : CML divide-by-2, one edge a VCO cycle
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

module rnm_div2 (
  input  logic pd,
  input  logic running,
  input  logic phase_step,
  input  real  phase_from,
  input  real  phase_to,
  input  real  span_s,
  output logic out
);
  initial out = 1'b0;

  // a toggle at each whole VCO cycle inside the step, placed by interpolation
  always @(phase_step, posedge pd)
    if (pd) out <= 1'b0;
    else if (running && phase_to > phase_from) begin
      for (longint n = longint'($floor(phase_from)) + 1; real'(n) <= phase_to; n++) begin
        automatic real delay = (real'(n) - phase_from) / (phase_to - phase_from) * span_s * 1e12;
        automatic logic level = (n % 2 == 0);
        out <= #(delay) level;
      end
    end
endmodule
