// ---------------------------------------------------------------------------
// vco_cal_reset_tb.sv  Known outputs of the band search after reset
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module vco_cal_reset_tb;

  logic        clk_ref = 1'b0;
  logic        rst_n   = 1'b1;
  logic        start   = 1'b0;
  logic        keep    = 1'b0;
  logic        clk_div = 1'b0;
  logic [11:0] target  = 12'd1600;
  logic        pd;
  logic [3:0]  code;
  logic        hold_vtune;
  logic        done;
  logic        fail;

  vco_cal dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .keep(keep), .clk_div(clk_div),
    .target(target), .pd(pd), .code(code), .hold_vtune(hold_vtune), .done(done), .fail(fail)
  );

  // -------------------------------------------------------------------------
  // Unknown output bits, counted once each
  // -------------------------------------------------------------------------
  logic [7:0] outputs;
  logic [7:0] unknown = '0;

  assign outputs = {pd, code, hold_vtune, done, fail};

  task automatic check(string phase);
    for (int i = 0; i < 8; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    $display("%-28s pd %b code %b hold_vtune %b done %b fail %b",
             phase, pd, code, hold_vtune, done, fail);
  endtask

  // -------------------------------------------------------------------------
  // Sequence
  // -------------------------------------------------------------------------
  initial begin
    #1000;
    rst_n = 1'b0;
    #1000;
    check("reset, no clock");

    fork
      forever #5000 clk_ref = ~clk_ref;
      forever #3200 clk_div = ~clk_div;
    join_none
    repeat (20) @(posedge clk_ref);
    check("reset, clocks running");

    #1234;
    rst_n = 1'b1;
    repeat (20) @(posedge clk_ref);
    #1;
    check("released, start low");

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
