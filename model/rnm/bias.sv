// -----------------------------------------------------------------------------
// bias.sv : bias block, calibration levels and settling
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

module rnm_bias (
  input  logic pd_n,
  output real  vcal_a,
  output real  vcal_m,
  output real  vcal_b,
  output logic ready
);
  import rnm_pkg::*;

  // beta multiplier start-up and follower settling; not in the parameter set
  localparam real SETTLE = 200e3;

  real level_a, level_m, level_b;
  int  power_ups = 0;

  initial begin
    level_a = param_unless_step("vcal_a", 0.0);
    level_m = param_unless_step("vcal_m", 0.0);
    level_b = param_unless_step("vcal_b", 0.0);
    ready   = 1'b0;
    vcal_a  = 0.0;
    vcal_m  = 0.0;
    vcal_b  = 0.0;
  end

  always @(pd_n) begin
    power_ups = power_ups + 1;
    ready     = 1'b0;
    vcal_a    = 0.0;
    vcal_m    = 0.0;
    vcal_b    = 0.0;
    if (pd_n) begin
      fork
        automatic int mine = power_ups;
        begin
          #(SETTLE);
          if (power_ups == mine) begin
            vcal_a = level_a;
            vcal_m = level_m;
            vcal_b = level_b;
            ready  = 1'b1;
          end
        end
      join_none
    end
  end
endmodule
