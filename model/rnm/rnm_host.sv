// -----------------------------------------------------------------------------
// rnm_host.sv : reference clock, register bus and the closed RNM loop
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

module rnm_host;
  import rnm_pkg::*;

  // register map of posqua_ctrl
  localparam logic [3:0] A_CTRL   = 4'h0;
  localparam logic [3:0] A_BAND   = 4'h1;
  localparam logic [3:0] A_CODE   = 4'h2;
  localparam logic [3:0] A_STATUS = 4'h3;
  localparam logic [3:0] A_CODES  = 4'h4;
  localparam logic [3:0] A_COUNTA = 4'h5;
  localparam logic [3:0] A_COUNTB = 4'h6;
  localparam logic [3:0] A_SEARCH = 4'h7;
  localparam logic [3:0] A_DELTA  = 4'h8;
  localparam logic [3:0] A_WAKE   = 4'h9;
  localparam logic [3:0] A_EVENTS = 4'hA;

  localparam logic [15:0] ENABLE      = 16'h0001;
  localparam logic [15:0] STANDBY     = 16'h0002;
  localparam logic [15:0] START       = 16'h0004;
  localparam logic [15:0] MANUAL_BAND = 16'h0008;
  localparam logic [15:0] MANUAL_CODE = 16'h0010;
  localparam logic [15:0] LOL_ENABLE  = 16'h0020;

  logic        ref_clk = 1'b0;
  logic        ref_ctrl = 1'b0;
  logic        rst_n = 1'b0;
  logic        bus_clk;
  logic        bus_write = 1'b0;
  logic [3:0]  bus_addr = 4'h0;
  logic [15:0] bus_wdata = 16'h0;
  logic [15:0] bus_rdata;
  logic        bypass = 1'b0;
  logic        by_pd = 1'b1;
  logic        by_en = 1'b0;
  logic        by_rstb = 1'b0;
  logic [4:0]  by_band = 5'd16;
  logic [4:0]  by_code = 5'd16;

  // REF: period, start, and the clock-tree delay to posqua_ctrl
  real period = 8000.0;
  real clock_delay = 300.0;
  bit  ref_running = 1'b0;
  real ref_start = 1000.0;
  // a bench's one-off phase step: the next REF rising edge this much later
  real ref_shift = 0.0;

  rnm_loop dut (
    .ref_clk(ref_clk), .ref_ctrl(ref_ctrl), .rst_n(rst_n), .bus_clk(bus_clk),
    .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .bypass(bypass), .by_pd(by_pd), .by_en(by_en), .by_rstb(by_rstb),
    .by_band(by_band), .by_code(by_code));

  initial begin
    period      = 1e12 / knob("ref_hz", 125e6);
    clock_delay = knob("clock_delay_ps", 300.0);
  end

  task automatic start_reference(real at);
    ref_start = at;
    ref_running = 1'b1;
  endtask

  initial begin
    wait (ref_running);
    #(ref_start - $realtime);
    forever begin
      ref_clk = 1'b1;
      #(period / 2.0);
      ref_clk = 1'b0;
      #(period / 2.0 + ref_shift);
      ref_shift = 0.0;
    end
  end

  always @(ref_clk) ref_ctrl <= #(clock_delay) ref_clk;

  // ---------------------------------------------------------------------------
  // Register bus, driven between REF/2 edges
  // ---------------------------------------------------------------------------
  task automatic write(logic [3:0] addr, logic [15:0] data);
    @(negedge bus_clk);
    bus_write = 1'b1;
    bus_addr  = addr;
    bus_wdata = data;
    @(negedge bus_clk);
    bus_write = 1'b0;
  endtask

  task automatic read(logic [3:0] addr, output logic [15:0] data);
    @(negedge bus_clk);
    bus_addr = addr;
    @(negedge bus_clk);
    data = bus_rdata;
  endtask

  task automatic reset_release();
    rst_n = 1'b0;
    #(3 * period);
    rst_n = 1'b1;
    repeat (4) @(posedge bus_clk);
  endtask

  // wait in REF/2 cycles for a logic state; 1 when reached
  task automatic wait_state(logic [3:0] target, int limit, output bit reached);
    reached = 1'b0;
    for (int i = 0; i < limit; i++) begin
      @(posedge bus_clk);
      if (dut.ctrl.state == target) begin
        reached = 1'b1;
        return;
      end
    end
  endtask

  task automatic wait_locked(int limit, output bit reached);
    reached = 1'b0;
    for (int i = 0; i < limit; i++) begin
      @(posedge bus_clk);
      if (dut.ctrl.locked) begin
        reached = 1'b1;
        return;
      end
    end
  endtask
endmodule
