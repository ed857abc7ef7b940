// ---------------------------------------------------------------------------
// vco_cal_tb.sv  Self-checking testbench of the band search
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module vco_cal_tb;

  localparam real WINDOW_S       = 10.24e-6;
  localparam real TOLERANCE      = 2.0;
  localparam real SEARCH_LIMIT_S = 100e-6;
  localparam real FIXED_DIV_HZ   = 390e6;
  localparam real RUN_S          = 80e-9;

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
  real         vdd = 1.8;

  logic        probe_pd = 1'b0;
  logic [3:0]  probe_code = '0;
  logic        probe_clk;
  real         probe_hz;
  real         probe_current_a;

  vco_cal dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .keep(keep), .clk_div(clk_div),
    .target(target), .pd(pd), .code(code), .hold_vtune(hold_vtune), .done(done), .fail(fail)
  );

  vco_model #(.PARAMETERS("model/vco_model_tt.param")) vco (
    .pd(pd), .code(code), .vtune(vtune), .clk(vco_clk),
    .frequency_hz(frequency_hz), .supply_current_a(supply_current_a)
  );

  // Second instance only for the band table, powered down once it is read
  vco_model #(.PARAMETERS("model/vco_model_tt.param")) probe (
    .pd(probe_pd), .code(probe_code), .vtune(vtune), .clk(probe_clk),
    .frequency_hz(probe_hz), .supply_current_a(probe_current_a)
  );

  always #5000 clk_ref = ~clk_ref;

  // -------------------------------------------------------------------------
  // clk_div from the model, one edge every 8 VCO periods
  // -------------------------------------------------------------------------
  bit  div_enable = 1'b1;
  real div_late_s = 0.0;
  real div_fixed_hz = 0.0;

  function automatic real half_period_ps();
    if (div_fixed_hz > 0.0) return 0.5e12 / div_fixed_hz;
    if (frequency_hz > 1e8) return 8.0e12 / frequency_hz;
    return 1000.0;
  endfunction

  always begin
    clk_div = 1'b0;
    wait (pd === 1'b0 && div_enable);
    @(posedge vco_clk);
    if (div_late_s > 0.0) #(div_late_s * 1e12);
    while (pd === 1'b0 && div_enable) #(half_period_ps()) clk_div = ~clk_div;
  end

  // -------------------------------------------------------------------------
  // Activity seen during one attempt
  // -------------------------------------------------------------------------
  bit watching = 1'b0;
  bit code_moved;
  bit hold_raised;
  bit div_seen;
  logic [3:0] code_at_start;
  realtime first_div;
  realtime done_at;

  always @(code)
    if (watching && code !== code_at_start) code_moved = 1'b1;

  always @(posedge hold_vtune)
    if (watching) hold_raised = 1'b1;

  always @(posedge clk_div)
    if (watching && !div_seen) begin
      div_seen  = 1'b1;
      first_div = $realtime;
    end

  always @(posedge done)
    if (watching) done_at = $realtime;

  // -------------------------------------------------------------------------
  // Band table at mid-rail
  // -------------------------------------------------------------------------
  real band_count [16];

  // Each code is set after a different one, so the model sees a change
  task automatic read_bands();
    #100;
    for (int c = 0; c < 16; c++) begin
      probe_code = ~c[3:0];
      #1;
      probe_code = c[3:0];
      #1;
      band_count[c] = probe_hz / 16.0 * WINDOW_S;
    end
    probe_pd = 1'b1;
  endtask

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int nearest_code(real count);
    int best = 0;
    for (int c = 1; c < 16; c++)
      if (magnitude(band_count[c] - count) < magnitude(band_count[best] - count)) best = c;
    return best;
  endfunction

  // A code passes when its count is within TOLERANCE of the nearest band's,
  // which allows one count of quantisation on each of the two compared windows.
  function automatic bit code_fits(int chosen, real count);
    return magnitude(band_count[chosen] - count)
        <= magnitude(band_count[nearest_code(count)] - count) + TOLERANCE;
  endfunction

  function automatic logic [11:0] count_of(real hz);
    return 12'($rtoi(hz / 16.0 * WINDOW_S + 0.5));
  endfunction

  // -------------------------------------------------------------------------
  // Bookkeeping
  // -------------------------------------------------------------------------
  int  cases    = 0;
  int  failures = 0;

  task automatic report(string name, bit pass, string detail);
    cases++;
    if (!pass) failures++;
    $display("case %-34s %s  %s", name, pass ? "pass" : "FAIL", detail);
  endtask

  // -------------------------------------------------------------------------
  // One attempt: raise start, wait for done or fail, sample the outputs
  // -------------------------------------------------------------------------
  bit         got_done;
  bit         got_fail;
  logic [3:0] got_code;
  logic       got_pd;
  real        elapsed_s;
  real        div_to_done_s;

  task automatic attempt(logic [11:0] goal, logic with_keep);
    realtime began;
    target        = goal;
    keep          = with_keep;
    code_at_start = code;
    code_moved    = 1'b0;
    hold_raised   = 1'b0;
    div_seen      = 1'b0;
    @(negedge clk_ref);
    watching = 1'b1;
    start    = 1'b1;
    began    = $realtime;
    fork
      wait (done === 1'b1 || fail === 1'b1);
      #(SEARCH_LIMIT_S * 1e12);
    join_any
    disable fork;
    @(negedge clk_ref);
    got_done  = done === 1'b1;
    got_fail  = fail === 1'b1;
    got_code  = code;
    got_pd    = pd;
    elapsed_s = ($realtime - began) * 1e-12;
    watching  = 1'b0;
    div_to_done_s = div_seen && got_done ? (done_at - first_div) * 1e-12 : 0.0;
  endtask

  task automatic release_start();
    @(negedge clk_ref);
    start = 1'b0;
    keep  = 1'b0;
    repeat (4) @(negedge clk_ref);
  endtask

  task automatic pulse_reset();
    @(negedge clk_ref);
    rst_n = 1'b0;
    #20000;
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);
  endtask

  function automatic string outcome();
    return $sformatf("done %0d fail %0d code %4b pd %0d in %.2f us",
                     got_done, got_fail, got_code, got_pd, elapsed_s * 1e6);
  endfunction

  // A search at one target whose code must be the nearest band's
  task automatic search_case(string name, logic [11:0] goal);
    bit pass;
    attempt(goal, 1'b0);
    pass = got_done && !got_fail && !got_pd && code_fits(got_code, real'(goal));
    report(name, pass, $sformatf("target %0d nearest %4b, %s", goal,
                                 4'(nearest_code(real'(goal))), outcome()));
    release_start();
  endtask

  // Keep that must run the whole search for hz
  function automatic bit searched_for(real hz);
    return got_done && !got_fail && !got_pd && hold_raised && elapsed_s > 40e-6
        && code_fits(got_code, real'(count_of(hz)));
  endfunction

  task automatic keep_report(string name, bit pass, logic [3:0] previous);
    report(name, pass, $sformatf("code previous %4b, hold_vtune raised %0d, %s",
                                 previous, hold_raised, outcome()));
    release_start();
  endtask

  // A search that times out keeps the old code, and keep must then search
  task automatic keep_after_fail_case(string name, real hz);
    logic [3:0] previous;
    bit         pass;
    previous   = got_code;
    div_enable = 1'b0;
    attempt(count_of(hz), 1'b0);
    release_start();
    div_enable = 1'b1;
    pass = got_fail && got_code === previous;
    attempt(count_of(hz), 1'b1);
    keep_report(name, pass && searched_for(hz), previous);
  endtask

  // Keep with a target other than the kept code's must search again
  task automatic retarget_case(string name, real hz);
    logic [3:0] previous;
    previous = got_code;
    attempt(count_of(hz), 1'b1);
    keep_report(name, searched_for(hz) && got_code !== previous, previous);
  endtask

  // -------------------------------------------------------------------------
  // Cases
  // -------------------------------------------------------------------------
  initial begin
    string      name;
    real        ghz, middle;
    logic [3:0] previous;
    bit         pass;

    void'($value$plusargs("vdd=%f", vdd));
    vtune = vdd / 2.0;
    read_bands();
    for (int c = 0; c < 16; c++)
      $display("band %4b count %8.2f", 4'(c), band_count[c]);
    pulse_reset();

    // Targets across the range
    for (int step = 0; step <= 40; step++) begin
      ghz = 2.30 + 0.01 * step;
      search_case($sformatf("sweep %.2f GHz", ghz), count_of(ghz * 1e9));
    end

    // Both sides of each bank boundary, near the midpoint and near each band
    for (int low = 3; low < 15; low += 4) begin
      middle = (band_count[low] + band_count[low + 1]) / 2.0;
      search_case($sformatf("boundary %4b fast side", 4'(low)),     12'($rtoi(middle + 3.5)));
      search_case($sformatf("boundary %4b slow side", 4'(low + 1)), 12'($rtoi(middle - 2.5)));
      search_case($sformatf("boundary %4b own band",  4'(low)),     12'($rtoi(band_count[low] - 2.0)));
      search_case($sformatf("boundary %4b own band",  4'(low + 1)), 12'($rtoi(band_count[low + 1] + 2.0)));
    end

    // Beyond either end of the range
    search_case("above range, 4000 counts", 12'd4000);
    search_case("above band 0000 by 30 counts", 12'($rtoi(band_count[0] + 30.0)));
    search_case("below range, 100 counts", 12'd100);
    search_case("below band 1111 by 30 counts", 12'($rtoi(band_count[15] - 30.0)));

    // clk_div held still after a good search
    attempt(count_of(2.55e9), 1'b0);
    release_start();
    previous   = got_code;
    div_enable = 1'b0;
    attempt(count_of(2.62e9), 1'b0);
    pass = got_fail && !got_done && got_pd && got_code === previous && !code_moved;
    report("clk_div held still", pass, $sformatf("code previous %4b, %s", previous, outcome()));
    release_start();

    // clk_div held still, kept code
    attempt(count_of(2.62e9), 1'b1);
    pass = got_fail && !got_done && got_pd && got_code === previous && !code_moved;
    report("clk_div held still, keep", pass, $sformatf("code previous %4b, %s", previous, outcome()));
    release_start();
    div_enable = 1'b1;

    // clk_div stops in the middle of the search
    attempt(count_of(2.35e9), 1'b0);
    release_start();
    previous = got_code;
    fork
      attempt(count_of(2.65e9), 1'b0);
      begin
        #25us;
        div_enable = 1'b0;
      end
    join
    pass = got_fail && !got_done && got_pd && got_code === previous;
    report("clk_div stops mid-search", pass, $sformatf("code previous %4b, %s", previous, outcome()));
    release_start();
    div_enable = 1'b1;

    // clk_div starting 1 us after the VCO
    div_late_s = 1e-6;
    search_case("clk_div 1 us late, 2.30 GHz", count_of(2.30e9));
    search_case("clk_div 1 us late, 2.40 GHz", count_of(2.40e9));
    search_case("clk_div 1 us late, 2.60 GHz", count_of(2.60e9));
    div_late_s = 0.0;

    // Reset in the middle of the second count window
    target = count_of(2.52e9);
    @(negedge clk_ref);
    start = 1'b1;
    #20us;
    pass = hold_vtune === 1'b1 && done === 1'b0;
    @(negedge clk_ref);
    rst_n = 1'b0;
    #100;
    pass &= pd === 1'b1 && code === 4'b0000 && hold_vtune === 1'b0 && done === 1'b0 && fail === 1'b0;
    report("reset during a count window", pass,
           $sformatf("in reset pd %b code %4b hold_vtune %b done %b fail %b",
                     pd, code, hold_vtune, done, fail));
    start = 1'b0;
    #20000;
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);

    // Keep after reset must run the whole search
    attempt(count_of(2.52e9), 1'b1);
    pass = got_done && !got_fail && hold_raised && elapsed_s > 40e-6
        && code_fits(got_code, real'(count_of(2.52e9)));
    report("keep after reset searches", pass, $sformatf("hold_vtune raised %0d, %s", hold_raised, outcome()));
    release_start();

    // Kept code, target moved from 2.30 to 2.70 GHz
    attempt(count_of(2.30e9), 1'b0);
    release_start();
    retarget_case("keep, target 2.30 to 2.70 GHz", 2.70e9);

    // Kept code at an unchanged target, no search
    previous = got_code;
    attempt(count_of(2.70e9), 1'b1);
    pass = got_done && !got_fail && !got_pd && got_code === previous && !code_moved
        && !hold_raised && hold_vtune === 1'b0 && div_seen && div_to_done_s >= RUN_S
        && elapsed_s < 2e-6 && code_fits(got_code, real'(count_of(2.70e9)));
    report("kept-code wake, same target", pass,
           $sformatf("code previous %4b, hold_vtune raised %0d, clk_div to done %.0f ns, %s",
                     previous, hold_raised, div_to_done_s * 1e9, outcome()));
    release_start();

    // Kept code, target moved from 2.70 to 2.30 GHz
    retarget_case("keep, target 2.70 to 2.30 GHz", 2.30e9);

    // Keep after a search that timed out, at another target and at the
    // kept code's own
    keep_after_fail_case("keep after a failed search", 2.70e9);
    attempt(count_of(2.30e9), 1'b0);
    release_start();
    keep_after_fail_case("keep after a failed refresh", 2.30e9);

    // Window length against a fixed clk_div, 3993.6 counts a window
    div_fixed_hz = FIXED_DIV_HZ;
    attempt(12'd3991, 1'b0);
    pass = got_done && got_code === 4'b1111;
    report("window length, target 3991", pass, $sformatf("expected 1111, %s", outcome()));
    release_start();
    attempt(12'd3996, 1'b0);
    pass = got_done && got_code <= 4'b0001;
    report("window length, target 3996", pass, $sformatf("expected 0000 or 0001, %s", outcome()));
    release_start();
    div_fixed_hz = 0.0;

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
