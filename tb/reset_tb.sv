// -----------------------------------------------------------------------------
// reset_tb.sv : posqua_ctrl outputs known after reset, FB stopped
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_tb;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bus_write = 1'b0;
  logic [3:0]  bus_addr = 4'h3;
  logic [15:0] bus_wdata = 16'h0000;
  logic        bus_clk;
  logic [15:0] bus_rdata;
  logic        pd_n, pd, en, rstb, cal, calsel1, calsel0, gate;
  logic [4:0]  band, code;
  logic [34:0] outputs;
  int          unknown = 0;
  int          samples = 0;

  // FB, LOCKWIN, GATE2 and the captured state never move (no CLK); the bus
  // inputs start known
  posqua_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(1'b0), .lockwin(1'b0),
    .gate(gate), .gate2(1'b0), .cap(4'b0001),
    .bus_clk(bus_clk), .bus_write(bus_write), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
    .bus_rdata(bus_rdata), .pd_n(pd_n), .pd(pd), .en(en), .rstb(rstb), .cal(cal),
    .calsel1(calsel1), .calsel0(calsel0), .band(band), .code(code));

  assign outputs = {bus_clk, bus_rdata, pd_n, pd, en, rstb, cal, calsel1, calsel0, gate, band, code};

  always #4000 ref_clk = ~ref_clk;

  // every output bit that is not 0 or 1 counts once a sample
  task automatic sample();
    samples++;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
  endtask

  initial begin
    // reset asserted with REF running from power-up, then released
    #1000 rst_n = 1'b0;
    #100 sample();
    #20000 sample();
    rst_n = 1'b1;
    repeat (8) @(negedge ref_clk) sample();

    // start a calibration that has no FB to count, and read every register
    @(negedge bus_clk);
    bus_write = 1'b1;
    bus_addr  = 4'h0;
    bus_wdata = 16'h0025;
    @(negedge bus_clk);
    bus_write = 1'b0;
    for (int a = 0; a < 16; a++) begin
      bus_addr = 4'(a);
      repeat (2) @(negedge bus_clk);
      sample();
    end
    repeat (200) @(negedge bus_clk) sample();

    // reset again in the middle of it
    rst_n = 1'b0;
    #100 sample();
    #20000 sample();
    rst_n = 1'b1;
    repeat (40) @(negedge bus_clk) sample();

    $display("reset_samples = %0d", samples);
    $display("reset_x = %0d", unknown);
    $display("reset_state = %0d", dut.state);
    $finish;
  end
endmodule
