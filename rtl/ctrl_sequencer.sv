// ----------------------------------------------------------------------------
// ctrl_sequencer.sv      Start-up, band search, closure and mode sequencer
// ----------------------------------------------------------------------------

module ctrl_sequencer #(
  parameter int SETTLE_SHIFT = 6
) (
  input  logic       clk,
  input  logic       rst_n,

  // registers
  input  logic       enable,
  input  logic       inphase_req,
  input  logic       step_en,
  input  logic       manual,
  input  logic [2:0] band_manual,
  input  logic [7:0] settle,
  input  logic [7:0] startup,

  // band search
  input  logic [2:0] best_code,
  input  logic       reachable,
  output logic       search_start,
  output logic       counting,
  output logic       count_last,
  output logic       search_done,

  // lock detection
  input  logic       qualified,
  input  logic       slip,
  output logic       loop_run,
  output logic       lock_hold,

  // drift monitor
  input  logic       drift_hi,
  input  logic       drift_lo,
  input  logic       persist_hi,
  input  logic       persist_lo,
  output logic       drift_active,
  output logic       drift_clear,

  // outputs
  output logic [2:0] band,
  output logic       inphase,
  output logic       cp_en,
  output logic       preset,
  output logic       div_rst_n,
  output logic       pfd_rst,
  output logic       lock,
  output logic       lol,
  output logic       cal_done,
  output logic       cal_fail,
  output logic [3:0] state
);

  // --------------------------------------------------------------------------
  // State codes, as read from the STATE register
  // --------------------------------------------------------------------------
  localparam logic [3:0] IDLE         = 4'd0;
  localparam logic [3:0] SETTLE       = 4'd1;
  localparam logic [3:0] SEARCH_WAIT  = 4'd2;
  localparam logic [3:0] SEARCH_COUNT = 4'd3;
  localparam logic [3:0] DECIDE       = 4'd4;
  localparam logic [3:0] FINAL_WAIT   = 4'd5;
  localparam logic [3:0] ACQUIRE      = 4'd6;
  localparam logic [3:0] SWITCH       = 4'd7;
  localparam logic [3:0] LOCKED       = 4'd8;
  localparam logic [3:0] RECLOSE      = 4'd9;
  localparam logic [3:0] FAIL         = 4'd10;
  localparam logic [3:0] ALIGN        = 4'd11;

  localparam logic [13:0] UNIT       = 14'd1 << SETTLE_SHIFT;
  localparam logic [13:0] WINDOW_END = 14'd1023;

  logic [3:0]  state_next;
  logic [13:0] timer;
  logic [13:0] timer_next;
  logic [13:0] elapsed;
  logic [13:0] units;
  logic [7:0]  wait_units;
  logic        settle_done;
  logic        init_done;
  logic [2:0]  band_next;
  logic        target;
  logic        target_next;
  logic        lol_next;
  logic        done_next;
  logic        fail_next;
  logic        closed_next;

  // --------------------------------------------------------------------------
  // Waits
  // --------------------------------------------------------------------------
  // The first wait after enable takes STARTUP in place of SETTLE, because
  // the varactor bias filter settles only about 42 us after the bias enable
  // at ss, 1.14 V and -40 C, and code 0 would otherwise be counted early.
  assign elapsed     = timer + 14'd1;
  assign units       = elapsed >> SETTLE_SHIFT;
  assign wait_units  = (state == SETTLE) ? startup : settle;
  assign settle_done = (units >= {6'd0, wait_units});
  assign init_done   = settle_done && (units != 14'd0);

  // --------------------------------------------------------------------------
  // Controls of the other blocks
  // --------------------------------------------------------------------------
  assign search_start = (state == SETTLE) && init_done && !manual && enable;
  assign counting     = (state == SEARCH_COUNT);
  assign count_last   = (timer == WINDOW_END);
  assign search_done  = (state == DECIDE);
  assign loop_run     = (state == ACQUIRE) || (state == SWITCH) || (state == LOCKED);
  assign lock_hold    = (state == SWITCH) || (state == LOCKED);
  assign drift_active = loop_run;

  // --------------------------------------------------------------------------
  // Next state
  // --------------------------------------------------------------------------
  always_comb begin
    state_next  = state;
    band_next   = band;
    target_next = target;
    lol_next    = lol;
    done_next   = cal_done;
    fail_next   = cal_fail;
    drift_clear = 1'b0;

    if (!enable) begin
      state_next = IDLE;
      band_next  = band_manual;
      lol_next   = 1'b0;
      done_next  = 1'b0;
      fail_next  = 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state_next = SETTLE;
          band_next  = band_manual;
        end

        SETTLE: begin
          band_next = band_manual;
          if (init_done) begin
            if (manual) begin
              state_next = ALIGN;
              done_next  = 1'b1;
            end else begin
              state_next = SEARCH_WAIT;
              band_next  = 3'd0;
            end
          end
        end

        SEARCH_WAIT:
          if (settle_done)
            state_next = SEARCH_COUNT;

        SEARCH_COUNT:
          if (count_last) begin
            if (band == 3'd7) begin
              state_next = DECIDE;
            end else begin
              state_next = SEARCH_WAIT;
              band_next  = band + 3'd1;
            end
          end

        DECIDE: begin
          band_next = best_code;
          if (reachable) begin
            state_next = FINAL_WAIT;
          end else begin
            state_next = FAIL;
            fail_next  = 1'b1;
          end
        end

        FINAL_WAIT:
          if (settle_done) begin
            state_next = ALIGN;
            done_next  = 1'b1;
          end

        ALIGN:
          state_next = ACQUIRE;

        ACQUIRE, SWITCH, LOCKED: begin
          if (slip) begin
            state_next = RECLOSE;
            lol_next   = 1'b1;

          // drift_hi asks for more frequency, which is a lower code
          end else if (drift_hi && step_en) begin
            if (band == 3'd0) begin
              fail_next = 1'b1;
            end else begin
              state_next  = RECLOSE;
              band_next   = band - 3'd1;
              drift_clear = 1'b1;
            end
          end else if (drift_lo && step_en) begin
            if (band == 3'd7) begin
              fail_next = 1'b1;
            end else begin
              state_next  = RECLOSE;
              band_next   = band + 3'd1;
              drift_clear = 1'b1;
            end

          end else if (state == ACQUIRE) begin
            if (qualified) begin
              lol_next    = 1'b0;
              state_next  = inphase_req ? LOCKED : SWITCH;
              target_next = inphase_req;
            end
          end else if (state == SWITCH) begin
            state_next = LOCKED;
          end else if (inphase_req != target) begin
            state_next  = SWITCH;
            target_next = inphase_req;
          end

          if ((persist_hi || persist_lo) && !step_en)
            fail_next = 1'b1;
        end

        RECLOSE:
          state_next = ACQUIRE;

        FAIL:
          state_next = FAIL;

        default:
          state_next = IDLE;
      endcase
    end

    // Every state but the locked ones closes in in-phase mode.
    if (state_next != SWITCH && state_next != LOCKED)
      target_next = 1'b1;
  end

  assign timer_next  = (state_next != state) ? 14'd0
                     : (timer == 14'h3fff)   ? timer
                     : timer + 14'd1;
  assign closed_next = (state_next == ACQUIRE) || (state_next == SWITCH)
                       || (state_next == LOCKED);

  // --------------------------------------------------------------------------
  // Registers and outputs
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      timer     <= 14'd0;
      band      <= 3'd3;
      target    <= 1'b1;
      cp_en     <= 1'b0;
      preset    <= 1'b1;
      div_rst_n <= 1'b0;
      pfd_rst   <= 1'b1;
      lock      <= 1'b0;
      lol       <= 1'b0;
      cal_done  <= 1'b0;
      cal_fail  <= 1'b0;
    end else begin
      state     <= state_next;
      timer     <= timer_next;
      band      <= band_next;
      target    <= target_next;
      cp_en     <= (state_next == ACQUIRE) || (state_next == LOCKED);
      preset    <= !closed_next && (state_next != RECLOSE);
      div_rst_n <= !((state_next == IDLE)
                     || ((state_next == SETTLE) && (timer_next < UNIT))
                     || (state_next == ALIGN) || (state_next == RECLOSE));
      pfd_rst   <= !closed_next;
      lock      <= (state_next == SWITCH) || (state_next == LOCKED);
      lol       <= lol_next;
      cal_done  <= done_next;
      cal_fail  <= fail_next;
    end
  end

  // The divider is held in reset for the clk period before every closure
  // and released on the closing edge, which follows a reference edge. Its
  // first feedback edge then comes one reference period later, within one
  // 800 MHz period, so the loop closes near its lock point (DR-28).

  // The mux select moves on the falling edge, in the middle of the clk
  // period in which the pumps are held off, so neither pump sees the
  // switching edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      inphase <= 1'b1;
    else
      inphase <= target;
  end

endmodule
