// -----------------------------------------------------------------------------
// div16.sv : TSPC divide-by-16 with REF-timed release and state taps
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

// RSTB low holds the count at 7 (S3..S0 = 0111, OUT high), the transistor
// div16's preset. RSTB high only
// arms the release: at each CLK rising edge t_n a flop on cap16's delayed
// copy of CLK (ckd) samples REF at t_n + t_wake_ckd, and the first edge
// whose sample finds REF high takes the release. The edge n_wake CLK cycles
// after t_n launches OUT's first rising edge, t_wake_cko after it:
//   first FB edge = t_n + n_wake * T_clk + t_wake_cko,
// the whole cycles counted on the running CLK. Every later OUT edge leaves
// its CLK edge by the same t_wake_cko. All three come from the transistor
// wake bench (c2c, div16, cap16's ckd and the release flop).
// The taps carry each CLK rising edge's count over the measured window
// (div16 bench): S0 moves t_tap_delay after the edge, S3 t_taps later, the
// others evenly between, so a word read inside the window mixes two counts.
module rnm_div16 (
  input  logic       clk,
  input  logic       rstb,
  input  logic       ref_clk,
  output logic [3:0] s,
  output logic       out
);
  import rnm_pkg::*;

  // count held in reset (spice/div16.sp presets 7)
  localparam int HELD = 7;

  int  n_wake;
  real t_ckd, t_cko;
  real t_first, t_window;
  int  edges, launch;
  int  count;
  int  epoch;
  logic level;
  logic [3:0] taps;

  initial begin
    real cycles;
    // the step case starts the divider with no REF: released at the first edge
    cycles   = param_unless_step("n_wake", 16.0);
    t_ckd    = param_unless_step("t_wake_ckd", 0.0) * 1e12;
    t_cko    = param_unless_step("t_wake_cko", 0.0) * 1e12;
    t_first  = param_unless_step("t_tap_delay", 0.0) * 1e12;
    t_window = param_unless_step("t_taps", 0.0) * 1e12;
    n_wake   = int'(cycles);
    if (real'(n_wake) != cycles || n_wake < 2)
      $fatal(1, "rnm: n_wake %f is not a whole number of 2 or more", cycles);
    if (t_ckd < 0.0 || t_cko < 0.0)
      $fatal(1, "rnm: release delays %f ps (ckd) or %f ps (cko) below zero", t_ckd, t_cko);
    if (t_first < 0.0 || t_window < 0.0)
      $fatal(1, "rnm: taps' delay %f ps or window %f ps below zero", t_first, t_window);
    count  = HELD;
    edges  = 0;
    launch = -1;
    epoch  = 0;
    taps   = 4'(HELD);
    level  = 1'b1;
    out    = 1'b1;
  end

  assign s = taps;

  always @(negedge rstb) begin
    epoch  = epoch + 1;
    count  = HELD;
    edges  = 0;
    launch = -1;
    taps   = 4'(HELD);
    level  = 1'b1;
    out    = 1'b1;
  end

  // the release flop: REF sampled on ckd, t_wake_ckd after the CLK edge
  task automatic sample_ref(int edge_index, int at_epoch);
    fork
      begin
        #(t_ckd);
        if (epoch == at_epoch && launch < 0 && (ref_clk || step_only())) begin
          launch = edge_index + n_wake;
          if (edges >= launch)
            $fatal(1, "rnm: n_wake %0d cycles end before the release flop's %.0f ps", n_wake, t_ckd);
        end
      end
    join_none
  endtask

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

  // OUT moves t_wake_cko after its edge (over a CLK period at ss_hot)
  task automatic launch_out(logic value, int at_epoch);
    fork
      begin
        #(t_cko);
        if (epoch == at_epoch) out = value;
      end
    join_none
  endtask

  // The count wraps to 0 at the launching edge; before that it climbs from
  // HELD over the last 16 - HELD edges, and holds HELD until then.
  always @(posedge clk)
    if (rstb) begin
      edges = edges + 1;
      if (launch < 0) sample_ref(edges, epoch);
      if (launch >= 0 && edges - launch >= HELD - 15) count = ((edges - launch) % 16 + 16) % 16;
      launch_taps(count, epoch);
      if ((count < 8) != level) begin
        level = (count < 8);
        launch_out(level, epoch);
      end
    end
endmodule
