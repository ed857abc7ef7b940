// ---------------------------------------------------------------------------
// vco_cal.sv  Band search of the VCO against the reference
// ---------------------------------------------------------------------------
module vco_cal (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic        keep,
  input  logic        clk_div,
  input  logic [11:0] target,
  output logic        pd,
  output logic [3:0]  code,
  output logic        hold_vtune,
  output logic        done,
  output logic        fail
);

  localparam logic [10:0] WINDOW_CYCLES = 11'd1024;
  localparam logic [10:0] SETTLE_CYCLES = 11'd8;
  localparam logic [10:0] WAKE_TIMEOUT  = 11'd1024;
  localparam logic [10:0] CLOSE_TIMEOUT = 11'd32;
  localparam logic [3:0]  RUN_CYCLES    = 4'd8;
  localparam logic [2:0]  SILENCE_LIMIT = 3'd6;
  localparam logic [12:0] FAST_MARGIN   = 13'd1;

  typedef enum logic [2:0] {
    IDLE, WAKE, SETTLE, COUNT, CLOSE, DECIDE, DONE, FAIL
  } state_t;

  // -------------------------------------------------------------------------
  // Reset synchronisers
  // -------------------------------------------------------------------------
  logic [1:0] ref_reset;
  logic [1:0] div_reset;
  logic       ref_rst_n;
  logic       div_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset <= 2'b00;
    else        ref_reset <= {ref_reset[0], 1'b1};

  // Held in reset until clk_div runs, which is harmless because nothing in
  // this domain is read before the wake-up check has seen clk_div toggle.
  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) div_reset <= 2'b00;
    else        div_reset <= {div_reset[0], 1'b1};

  assign ref_rst_n = ref_reset[1];
  assign div_rst_n = div_reset[1];

  // -------------------------------------------------------------------------
  // clk_div domain: window counter and heartbeat
  // -------------------------------------------------------------------------
  logic        window;
  logic        window_meta;
  logic        window_div;
  logic        window_div_last;
  logic [11:0] count_div;
  logic [2:0]  beat_div;

  always_ff @(posedge clk_div or negedge div_rst_n)
    if (!div_rst_n) begin
      window_meta     <= 1'b0;
      window_div      <= 1'b0;
      window_div_last <= 1'b0;
      count_div       <= '0;
      beat_div        <= '0;
    end else begin
      window_meta     <= window;
      window_div      <= window_meta;
      window_div_last <= window_div;
      beat_div        <= beat_div + 3'd1;
      if (window_div && !window_div_last)
        count_div <= 12'd1;
      else if (window_div && count_div != 12'hfff)
        count_div <= count_div + 12'd1;
    end

  // -------------------------------------------------------------------------
  // clk_ref domain: synchronisers and clk_div activity
  // -------------------------------------------------------------------------
  logic       beat_meta;
  logic       beat_sync;
  logic       beat_last;
  logic       open_meta;
  logic       open_sync;
  logic [2:0] silence;
  logic [3:0] run;
  logic       alive;
  state_t     state;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      beat_meta <= 1'b0;
      beat_sync <= 1'b0;
      beat_last <= 1'b0;
      open_meta <= 1'b0;
      open_sync <= 1'b0;
    end else begin
      beat_meta <= beat_div[2];
      beat_sync <= beat_meta;
      beat_last <= beat_sync;
      open_meta <= window_div;
      open_sync <= open_meta;
    end

  // Silence is forced to its limit while idle, so a heartbeat edge still in
  // the synchroniser from an earlier run cannot count as a running clk_div.
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      silence <= 3'd7;
    else if (state == IDLE)
      silence <= 3'd7;
    else if (beat_sync != beat_last)
      silence <= 3'd0;
    else if (silence != 3'd7)
      silence <= silence + 3'd1;

  assign alive = silence < SILENCE_LIMIT;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      run <= '0;
    else if (state != WAKE || !alive)
      run <= '0;
    else if (run != RUN_CYCLES)
      run <= run + 4'd1;

  // -------------------------------------------------------------------------
  // Search sequence
  // -------------------------------------------------------------------------
  logic [10:0] timer;
  logic [3:0]  trial;
  logic [3:0]  code_saved;
  logic [3:0]  last_code;
  logic [11:0] measured;
  logic [11:0] offset;
  logic [11:0] last_offset;
  logic [11:0] kept_target;
  logic        kept;
  logic        reuse;
  logic        keep_wake;
  logic        final_window;
  logic        opened;
  logic        fast;
  logic        expired;

  function automatic logic [11:0] distance(input logic [11:0] count, input logic [11:0] goal);
    return count > goal ? count - goal : goal - count;
  endfunction

  assign fast = measured > target;

  // Kept code reused only at the target it was found for
  assign reuse = keep && kept && target == kept_target;

  // Timeouts of the waits on clk_div
  assign expired = (state == WAKE  && run != RUN_CYCLES && timer == WAKE_TIMEOUT - 11'd1)
                || (state == CLOSE && !(opened && !open_sync) && timer == CLOSE_TIMEOUT - 11'd1);

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      trial        <= '0;
      code         <= 4'b0000;
      code_saved   <= 4'b0000;
      last_code    <= 4'b0000;
      measured     <= '0;
      offset       <= '0;
      last_offset  <= '0;
      kept_target  <= '0;
      kept         <= 1'b0;
      keep_wake    <= 1'b0;
      final_window <= 1'b0;
      opened       <= 1'b0;
      window       <= 1'b0;
      pd           <= 1'b1;
      hold_vtune   <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else if (state != IDLE && !start) begin
      // Start withdrawn, so power down and keep only a finished search's code
      state      <= IDLE;
      timer      <= '0;
      window     <= 1'b0;
      pd         <= 1'b1;
      hold_vtune <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      if (state != DONE)
        code <= code_saved;
    end else if (expired) begin
      // A wait timed out, so power down and restore the code from before
      // start. The kept code is dropped too, because a failed search may
      // have been meant to refresh it.
      state      <= FAIL;
      timer      <= '0;
      window     <= 1'b0;
      pd         <= 1'b1;
      hold_vtune <= 1'b0;
      fail       <= 1'b1;
      kept       <= 1'b0;
      code       <= code_saved;
    end else begin
      timer <= timer + 11'd1;

      case (state)
        IDLE: begin
          timer <= '0;
          if (start) begin
            state      <= WAKE;
            code_saved <= code;
            keep_wake  <= reuse;
            hold_vtune <= !reuse;
            pd         <= 1'b0;
          end
        end

        // Wake-up until clk_div has run for RUN_CYCLES
        WAKE:
          if (run == RUN_CYCLES) begin
            timer <= '0;
            if (keep_wake) begin
              state <= DONE;
              done  <= 1'b1;
            end else begin
              state        <= SETTLE;
              trial        <= 4'b1000;
              code         <= 4'b1000;
              final_window <= 1'b0;
            end
          end

        SETTLE:
          if (timer == SETTLE_CYCLES - 11'd1) begin
            state  <= COUNT;
            timer  <= '0;
            window <= 1'b1;
            opened <= 1'b0;
          end

        COUNT: begin
          opened <= opened | open_sync;
          if (timer == WINDOW_CYCLES - 11'd1) begin
            state  <= CLOSE;
            timer  <= '0;
            window <= 1'b0;
          end
        end

        // The count is read only once the returned window flag has been
        // seen high and then low, so it has stopped changing and its paths
        // into measured and offset can be left out of timing.
        CLOSE: begin
          opened <= opened | open_sync;
          if (opened && !open_sync) begin
            state    <= DECIDE;
            timer    <= '0;
            measured <= count_div;
            offset   <= distance(count_div, target);
          end
        end

        DECIDE: begin
          timer <= '0;
          if (final_window) begin
            // The faster code is kept unless the slower one is nearer by more
            // than FAST_MARGIN counts. Its VTUNE moves down from mid-rail,
            // where the search window leaves more room at 1.98 V and the
            // curve stays steep at 1.62 V, and a count can read one high or
            // low with the phase of clk_div.
            if (last_code < code ? {1'b0, offset} + FAST_MARGIN >= {1'b0, last_offset}
                                 : {1'b0, last_offset} + FAST_MARGIN < {1'b0, offset})
              code <= last_code;
            state       <= DONE;
            done        <= 1'b1;
            hold_vtune  <= 1'b0;
            kept        <= 1'b1;
            kept_target <= target;
          end else if (trial[0]) begin
            // Last trial, so the neighbouring code is counted next
            last_code   <= code;
            last_offset <= offset;
            if (fast && code == 4'b1111) begin
              state       <= DONE;
              done        <= 1'b1;
              hold_vtune  <= 1'b0;
              kept        <= 1'b1;
              kept_target <= target;
            end else begin
              state        <= SETTLE;
              final_window <= 1'b1;
              code         <= fast ? code + 4'd1 : code - 4'd1;
            end
          end else begin
            state <= SETTLE;
            trial <= trial >> 1;
            code  <= (fast ? code : code & ~trial) | (trial >> 1);
          end
        end

        DONE, FAIL:
          timer <= '0;

        default: begin
          state <= IDLE;
          timer <= '0;
        end
      endcase
    end

endmodule
