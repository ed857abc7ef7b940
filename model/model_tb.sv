// ---------------------------------------------------------------------------
// model_tb.sv  Model frequency of every code at mid-rail VTUNE
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module model_tb;

  localparam real WINDOW_PS = 100000.0;

  logic       pd   = 1'b1;
  logic [3:0] code = 4'b0000;
  real        vtune;
  real        vdd  = 1.8;
  logic       clk;
  real        frequency_hz;
  real        supply_current_a;

  vco_model vco (
    .pd(pd), .code(code), .vtune(vtune), .clk(clk),
    .frequency_hz(frequency_hz), .supply_current_a(supply_current_a)
  );

  // Clock rate from its rising edges over one window
  task automatic clock_rate(output real hz);
    int  edges;
    real first, last, stop;
    edges = 0;
    stop  = $realtime + WINDOW_PS;
    while ($realtime < stop) begin
      @(posedge clk);
      if (edges == 0) first = $realtime;
      last = $realtime;
      edges++;
    end
    hz = edges > 1 ? (edges - 1) / (last - first) * 1.0e12 : 0.0;
  endtask

  initial begin
    real hz;
    void'($value$plusargs("vdd=%f", vdd));
    vtune = vdd / 2.0;
    #1000;
    $display("powerdown_current_a %.6e", supply_current_a);
    pd = 1'b0;
    wait (clk === 1'b1);
    $display("wake_ps %.1f", $realtime - 1000.0);
    $display("running_current_a %.6e", supply_current_a);

    for (int value = 0; value < 16; value++) begin
      code = value[3:0];
      @(posedge clk);
      clock_rate(hz);
      $display("code %4b frequency_hz %.9e clock_hz %.9e", code, frequency_hz, hz);
    end
    $finish;
  end

endmodule
