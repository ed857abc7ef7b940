// ---------------------------------------------------------------------------
// search_tb.sv  Band search over the target range on the model
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module search_tb;

  localparam real WINDOW_S       = 10.24e-6;
  localparam real SEARCH_LIMIT_S = 100e-6;
  localparam real LOCK_LOW_V     = 0.5;
  localparam real LOCK_HIGH_V    = 1.3;
  localparam real SWEEP_STEP_V   = 0.005;

  // -------------------------------------------------------------------------
  // Block and model
  // -------------------------------------------------------------------------
  logic        clk_ref = 1'b0;
  logic        rst_n   = 1'b1;
  logic        start   = 1'b0;
  logic        keep    = 1'b0;
  logic        clk_div = 1'b0;
  logic [11:0] target  = '0;
  logic        pd;
  logic [3:0]  code;
  logic        hold_vtune;
  logic        done;
  logic        fail;

  logic        vco_clk;
  real         frequency_hz;
  real         supply_current_a;
  real         vtune;
  real         vtune_free;
  real         vdd = 1.8;

  vco_cal dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .keep(keep), .clk_div(clk_div),
    .target(target), .pd(pd), .code(code), .hold_vtune(hold_vtune), .done(done), .fail(fail)
  );

  vco_model vco (
    .pd(pd), .code(code), .vtune(vtune), .clk(vco_clk),
    .frequency_hz(frequency_hz), .supply_current_a(supply_current_a)
  );

  always @* vtune = hold_vtune ? vdd / 2.0 : vtune_free;

  always #5000 clk_ref = ~clk_ref;

  // clk_div from the model, one edge every 8 VCO periods
  always begin
    clk_div = 1'b0;
    wait (pd === 1'b0);
    @(posedge vco_clk);
    while (pd === 1'b0)
      #(frequency_hz > 1e8 ? 8.0e12 / frequency_hz : 1000.0) clk_div = ~clk_div;
  end

  // -------------------------------------------------------------------------
  // Model frequency at one tuning voltage
  // -------------------------------------------------------------------------
  task automatic frequency_at(real volts, output real hz);
    vtune_free = volts;
    #1;
    hz = frequency_hz;
  endtask

  // Tuning voltage that puts the chosen band on the target, from the
  // model's curve by linear interpolation; clamped at 0 V and vdd.
  task automatic vtune_needed(real goal_hz, output real volts);
    real v, f, v_last, f_last;
    frequency_at(0.0, f);
    volts = 0.0;
    if (goal_hz <= f) return;
    v_last = 0.0;
    f_last = f;
    volts  = vdd;
    for (v = SWEEP_STEP_V; v <= vdd + 1e-9; v += SWEEP_STEP_V) begin
      frequency_at(v, f);
      if (f >= goal_hz) begin
        volts = f > f_last ? v_last + (goal_hz - f_last) / (f - f_last) * (v - v_last) : v;
        return;
      end
      v_last = v;
      f_last = f;
    end
  endtask

  // -------------------------------------------------------------------------
  // Targets 2.30 to 2.70 GHz, each searched from reset
  // -------------------------------------------------------------------------
  initial begin
    real  goal_hz, f_low, f_high, needed, excursion, worst;
    int   misses;
    bit   ok;

    void'($value$plusargs("vdd=%f", vdd));
    vtune_free = vdd / 2.0;
    misses     = 0;
    worst      = 0.0;

    for (int step = 0; step <= 40; step++) begin
      goal_hz = (2.30 + 0.01 * step) * 1e9;
      target  = 12'($rtoi(goal_hz / 16.0 * WINDOW_S + 0.5));

      @(negedge clk_ref);
      rst_n = 1'b0;
      #20000;
      rst_n = 1'b1;
      repeat (4) @(negedge clk_ref);

      start = 1'b1;
      fork
        wait (done === 1'b1 || fail === 1'b1);
        #(SEARCH_LIMIT_S * 1e12);
      join_any
      disable fork;
      @(negedge clk_ref);
      ok = done === 1'b1 && fail === 1'b0 && !$isunknown(code);

      frequency_at(LOCK_LOW_V, f_low);
      frequency_at(LOCK_HIGH_V, f_high);
      vtune_needed(goal_hz, needed);
      vtune_free = vdd / 2.0;
      excursion  = needed > vdd / 2.0 ? needed - vdd / 2.0 : vdd / 2.0 - needed;
      if (excursion > worst) worst = excursion;
      if (!ok || goal_hz < f_low || goal_hz > f_high) misses++;

      if (!ok)
        $display("search at %.3f GHz did not finish: done %b fail %b", goal_hz * 1e-9, done, fail);
      $display("target %.3f code %4b vtune_needed %.4f", goal_hz * 1e-9, code, needed);
      start = 1'b0;
      repeat (4) @(negedge clk_ref);
    end

    $display("search_misses = %0d", misses);
    $display("vtune_excursion_max_v = %.4f", worst);
    $finish;
  end

endmodule
