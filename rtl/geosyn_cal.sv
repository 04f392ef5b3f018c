// Geosyn start-up calibration

module geosyn_cal (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       clk,
    output logic [2:0] trim,
    output logic       park,
    output logic       en,
    output logic       div_run,
    output logic       fast,
    output logic       fast_out,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       window
);

  localparam logic [2:0] FIRST_CODE = 3'b100;
  localparam logic [6:0] TARGET_SUM = 7'd48;
  localparam logic [6:0] RUNNING_SUM = 7'd24;
  localparam logic [1:0] LAST_WAIT = 2'd2;
  localparam logic [2:0] READ_STEP = 3'd4;
  localparam logic [3:0] LAST_GEAR_CYCLE = 4'd15;
  localparam logic [3:0] LAST_SINGLE_CYCLE = 4'd7;
  localparam logic [4:0] LONGEST_REF_GAP = 5'd31;
  localparam logic [2:0] LAST_STOPPED_COUNT = 3'd7;
  localparam logic [6:0] LOWEST_BAND_SUM = 7'd44;
  localparam logic [6:0] HIGHEST_BAND_SUM = 7'd52;

  typedef enum logic [1:0] {
    WAITING,
    COUNTING,
    CLOSED
  } phase_t;

  phase_t     phase;
  logic [1:0] wait_count;
  logic [2:0] step;
  logic [1:0] trial;
  logic [2:0] code;
  logic [2:0] third_code;
  logic [6:0] third_sum;
  logic       closed;

  logic       clear;
  logic [6:0] sum_read;
  logic [3:0] gear_count;
  logic       gear_done;

  logic [1:0] rise_sync;
  logic [1:0] fall_sync;
  logic [5:0] rise_count;
  logic [5:0] fall_count;

  // Watch ref from the clk domain
  // A ref-domain toggle crosses into clk through two flops. Once 32 clk rises
  // pass with no toggle seen, ref is taken as lost, which holds the ref domain
  // in reset until a toggle is seen again. This reset comes from rst_n alone.
  logic       ref_toggle;
  logic [2:0] ref_sync;
  logic [4:0] ref_gap;
  logic       ref_lost;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_toggle <= 1'b0;
    else ref_toggle <= !ref_toggle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ref_sync <= 3'b000;
      ref_gap  <= 5'd0;
      ref_lost <= 1'b0;
    end else begin
      ref_sync <= {ref_sync[1:0], ref_toggle};
      if (ref_sync[2] != ref_sync[1]) begin
        ref_gap  <= 5'd0;
        ref_lost <= 1'b0;
      end else if (ref_gap != LONGEST_REF_GAP) ref_gap <= ref_gap + 5'd1;
      else ref_lost <= 1'b1;
    end

  // Synchronise the reset release
  // The pipe is also cleared while ref is lost, and for one ref period when
  // the ring has stopped after closure, so both restart the calibration.
  logic       restart;
  logic       pipe_rst_n;
  logic [1:0] reset_pipe;
  logic       core_rst_n;

  assign pipe_rst_n = rst_n && !ref_lost && !restart;

  always_ff @(posedge ref_clk or negedge pipe_rst_n)
    if (!pipe_rst_n) reset_pipe <= 2'b00;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign core_rst_n = reset_pipe[1];

  // Judge the sum read
  logic       stopped;
  logic       slow;
  logic       fourth_higher;
  logic [2:0] high_code;
  logic [2:0] low_code;
  logic [6:0] high_sum;
  logic [6:0] low_sum;
  logic [2:0] chosen_code;

  assign stopped = sum_read < RUNNING_SUM;
  assign slow = sum_read < TARGET_SUM;

  // Take a count only if the one before it ran
  // A ring that starts inside a window leaves a partial count above 24, which
  // would be read as a slow code, so the first running count after a stopped
  // one is repeated.
  logic after_stop;
  logic taken;

  assign taken = !stopped && !after_stop;

  always_ff @(posedge ref_clk or negedge core_rst_n)
    if (!core_rst_n) after_stop <= 1'b0;
    else if (phase == COUNTING && step == READ_STEP) after_stop <= stopped;

  assign fourth_higher = code > third_code;
  assign high_code = fourth_higher ? code : third_code;
  assign low_code = fourth_higher ? third_code : code;
  assign high_sum = fourth_higher ? sum_read : third_sum;
  assign low_sum = fourth_higher ? third_sum : sum_read;

  // Keep the code nearer 48, a tie going to the higher code. When both sums lie
  // on one side of 48, the code on the side of 48 is kept, so a clock that
  // ignores trim settles at code 0 or 7.
  always_comb
    if (high_sum >= TARGET_SUM) chosen_code = high_code;
    else if (low_sum < TARGET_SUM) chosen_code = low_code;
    else if (low_sum - TARGET_SUM < TARGET_SUM - high_sum) chosen_code = low_code;
    else chosen_code = high_code;

  // Step the sequence on ref rising edges
  always_ff @(posedge ref_clk or negedge core_rst_n)
    if (!core_rst_n) begin
      phase      <= WAITING;
      wait_count <= 2'd0;
      step       <= 3'd0;
      trial      <= 2'd0;
      third_code <= 3'd0;
      third_sum  <= 7'd0;
      closed     <= 1'b0;
    end else begin
      case (phase)
        WAITING:
          if (wait_count == LAST_WAIT) phase <= COUNTING;
          else wait_count <= wait_count + 2'd1;

        COUNTING:
          if (step != READ_STEP) step <= step + 3'd1;
          else begin
            step <= 3'd0;
            if (taken) begin
              trial <= trial + 2'd1;
              case (trial)
                2'd2: begin
                  third_code <= code;
                  third_sum  <= sum_read;
                end
                2'd3: begin
                  closed <= 1'b1;
                  phase  <= CLOSED;
                end
                default: ;
              endcase
            end
          end

        default: step <= step == READ_STEP ? 3'd0 : step + 3'd1;
      endcase
    end

  // Set the trial and final codes
  // code is cleared by rst_n alone, so that the ring keeps its last code while
  // ref is lost or the sequence restarts. The first trial code is loaded as
  // the counts begin.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) code <= FIRST_CODE;
    else if (phase == WAITING && wait_count == LAST_WAIT) code <= FIRST_CODE;
    else if (phase == COUNTING && step == READ_STEP && taken)
      case (trial)
        2'd0: code <= {!slow, 2'b10};
        2'd1: code <= {code[2], !slow, 1'b1};
        2'd2:
          if (slow) code <= code - 3'd1;
          else if (code != 3'd7) code <= code + 3'd1;
        default: code <= chosen_code;
      endcase

  // Restart once a count after closure finds the ring stopped
  // The flop is cleared by rst_n alone, so that the restart it causes lasts
  // until the next ref rise.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) restart <= 1'b0;
    else restart <= phase == CLOSED && step == READ_STEP && stopped;

  // Flag a ring that stays stopped
  // Every count is judged, checks after closure and repeats included. The
  // flops are cleared by rst_n alone, so that a run of stopped counts carries
  // through a restart and a loss of ref.
  logic [2:0] stopped_counts;
  logic       ring_fail;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      stopped_counts <= 3'd0;
      ring_fail      <= 1'b0;
    end else if (phase != WAITING && step == READ_STEP) begin
      if (!stopped) begin
        stopped_counts <= 3'd0;
        ring_fail      <= 1'b0;
      end else if (stopped_counts == LAST_STOPPED_COUNT) ring_fail <= 1'b1;
      else stopped_counts <= stopped_counts + 3'd1;
    end

  // Flag a kept code out of the band
  // The loop still closes on it, but its vctrl window cannot pull more than
  // about one code step. The third count's verdict is kept instead of its
  // sum, and only rst_n or the next closure clears the flag.
  logic in_band;
  logic third_in_band;
  logic fourth_kept;
  logic band_fail;

  assign in_band = sum_read >= LOWEST_BAND_SUM && sum_read <= HIGHEST_BAND_SUM;
  assign fourth_kept = (chosen_code == high_code) == fourth_higher;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      third_in_band <= 1'b0;
      band_fail     <= 1'b0;
    end else if (phase == COUNTING && step == READ_STEP && taken)
      case (trial)
        2'd2: third_in_band <= in_band;
        2'd3: band_fail <= !(fourth_kept ? in_band : third_in_band);
        default: ;
      endcase

  // Report either failure
  // The two flags never change in opposite directions at one edge, because a
  // closure follows a running count, so the OR cannot glitch.
  assign cal_fail = ring_fail || band_fail;

  // Open, close, read and clear on ref falling edges
  // The counts go on after closure with the final code, to see a ring that
  // stops.
  logic counting;

  assign counting = phase != WAITING;

  always_ff @(negedge ref_clk or negedge core_rst_n)
    if (!core_rst_n) begin
      window   <= 1'b0;
      clear    <= 1'b1;
      sum_read <= 7'd0;
    end else begin
      window <= counting && step < 3'd3;
      clear  <= !(counting && step < READ_STEP);
      if (counting && step == READ_STEP) sum_read <= {1'b0, rise_count} + {1'b0, fall_count};
    end

  // Count clk edges of both polarities
  // The clear is an asynchronous reset from the ref domain, because the ring
  // may be stopped when a count starts. It falls as the window opens, which is
  // safe since the counters see the window only two clk edges later.
  always_ff @(posedge clk or posedge clear)
    if (clear) begin
      rise_sync  <= 2'b00;
      rise_count <= 6'd0;
    end else begin
      rise_sync <= {rise_sync[0], window};
      if (rise_sync[1] && rise_count != 6'h3f) rise_count <= rise_count + 6'd1;
    end

  always_ff @(negedge clk or posedge clear)
    if (clear) begin
      fall_sync  <= 2'b00;
      fall_count <= 6'd0;
    end else begin
      fall_sync <= {fall_sync[0], window};
      if (fall_sync[1] && fall_count != 6'h3f) fall_count <= fall_count + 6'd1;
    end

  // Hold the fast gear for 16 cycles
  // The pump's unit onto vctrl joins only after the first eight compares.
  // Their error is set by the ring's phase at closure and the residual, and
  // it grows for a few periods before Ip alone turns it, so twice Ip on the
  // small capacitor any earlier throws vctrl out of its window.
  always_ff @(negedge ref_clk or negedge core_rst_n)
    if (!core_rst_n) begin
      en         <= 1'b0;
      gear_count <= 4'd0;
      gear_done  <= 1'b0;
      fast_out   <= 1'b0;
    end else begin
      en <= closed;
      if (en && !gear_done) begin
        if (gear_count == LAST_GEAR_CYCLE) gear_done <= 1'b1;
        gear_count <= gear_count + 4'd1;
      end
      fast_out <= en && !gear_done && gear_count >= LAST_SINGLE_CYCLE
                  && gear_count != LAST_GEAR_CYCLE;
    end

  // Start the divider
  // A single flop on the falling clk edge, so that the divider starts on the
  // first one after closure. If it resolves late, the divider starts one VCO
  // period later, which the loop absorbs.
  always_ff @(negedge clk or negedge core_rst_n)
    if (!core_rst_n) div_run <= 1'b0;
    else div_run <= closed;

  // Drive the outputs
  assign trim = code;
  assign park = !closed;
  assign cal_done = closed;
  assign fast = closed && !gear_done;

endmodule
