// Calibration logic reset test

`timescale 1ps / 1ps

module cal_reset;

  localparam int REF_HALF = 25720;
  localparam int REF_PERIOD = 2 * REF_HALF;
  localparam int CLK_HALF = 3215;
  localparam int SAMPLE_STEP = 500;
  localparam int UNITS = 6;
  localparam int STAGES = 3;

  // Sampling stages
  localparam int HELD = 0;
  localparam int RUNNING = 1;
  localparam int HELD_AGAIN = 2;

  // Share ref between the units
  logic ref_clk = 1'b0;
  always #REF_HALF ref_clk = !ref_clk;

  // Give each unit its own ring and its own gate on ref
  //   0: ring running from time zero
  //   1: ring stopped low throughout
  //   2: ring stopped high throughout
  //   3: ring stopped until 2 T after the first release
  //   4: ring running, ref lost from 40 T to 48 T after the first release
  //   5: ring running, stopped from 30 T to 45 T after the first release
  logic [UNITS-1:0] clk;
  logic [UNITS-1:0] ring_on;
  logic [UNITS-1:0] ref_on;
  logic             rst_n;

  logic [2:0] trim[UNITS];
  logic       park[UNITS];
  logic       en[UNITS];
  logic       div_run[UNITS];
  logic       fast[UNITS];
  logic       fast_out[UNITS];
  logic       cal_done[UNITS];
  logic       cal_fail[UNITS];
  logic       window[UNITS];

  for (genvar unit = 0; unit < UNITS; unit++) begin : units
    initial clk[unit] = unit == 2;
    always #CLK_HALF if (ring_on[unit]) clk[unit] = !clk[unit];

    geosyn_cal calibration (
        .rst_n   (rst_n),
        .ref_clk (ref_clk && ref_on[unit]),
        .clk     (clk[unit]),
        .trim    (trim[unit]),
        .park    (park[unit]),
        .en      (en[unit]),
        .div_run (div_run[unit]),
        .fast    (fast[unit]),
        .fast_out(fast_out[unit]),
        .cal_done(cal_done[unit]),
        .cal_fail(cal_fail[unit]),
        .window  (window[unit])
    );
  end

  // Count the falls of cal_done and the rises of cal_fail after the first release
  int stage = -1;
  int cal_done_falls[UNITS];
  int cal_fail_rises[UNITS];

  for (genvar unit = 0; unit < UNITS; unit++) begin : falls
    initial cal_done_falls[unit] = 0;
    initial cal_fail_rises[unit] = 0;
    always @(negedge cal_done[unit]) if (stage == RUNNING) cal_done_falls[unit]++;
    always @(posedge cal_fail[unit]) if (stage == RUNNING) cal_fail_rises[unit]++;
  end

  // Sample every output bit while sampling is on
  localparam int BITS = 11;
  logic [BITS-1:0] unknown[UNITS][STAGES];

  function automatic logic [BITS-1:0] unknown_bits(int unit);
    logic [BITS-1:0] bits;
    bits = {trim[unit], park[unit], en[unit], div_run[unit], fast[unit], fast_out[unit], cal_done[unit],
            cal_fail[unit], window[unit]};
    for (int bit_index = 0; bit_index < BITS; bit_index++) unknown_bits[bit_index] = $isunknown(bits[bit_index]);
  endfunction

  initial
    forever begin
      #SAMPLE_STEP;
      if (stage >= 0)
        for (int unit = 0; unit < UNITS; unit++) unknown[unit][stage] |= unknown_bits(unit);
    end

  // Sample right after each reset edge too, before any clock edge
  task automatic sample_now();
    #1;
    for (int unit = 0; unit < UNITS; unit++) unknown[unit][stage] |= unknown_bits(unit);
  endtask

  int unknown_outputs;
  int cal_end;

  initial begin
    for (int unit = 0; unit < UNITS; unit++)
      for (int index = 0; index < STAGES; index++) unknown[unit][index] = '0;
    ring_on = 6'b110001;
    ref_on = '1;
    rst_n = 1'bx;

    // Assert reset from an unknown level, every flop still unknown
    #(3 * REF_PERIOD + 1700);
    $display("unknown bits before reset %b", unknown_bits(0));
    $display("asserting rst_n at %0d ps with every flop unknown", $time);
    rst_n = 1'b0;
    stage = HELD;
    sample_now();
    #(8 * REF_PERIOD);

    // Release and run the calibration with its repeats and the fast gear
    $display("releasing rst_n at %0d ps", $time);
    rst_n = 1'b1;
    stage = RUNNING;
    sample_now();
    #(2 * REF_PERIOD) ring_on[3] = 1'b1;
    #(28 * REF_PERIOD) ring_on[5] = 1'b0;
    #(10 * REF_PERIOD) ref_on[4] = 1'b0;
    #(5 * REF_PERIOD) ring_on[5] = 1'b1;
    #(3 * REF_PERIOD) ref_on[4] = 1'b1;
    #(32 * REF_PERIOD);

    // Assert reset again in every state reached, then run once more
    $display("asserting rst_n again at %0d ps", $time);
    rst_n = 1'b0;
    stage = HELD_AGAIN;
    sample_now();
    #(5 * REF_PERIOD + 900);
    rst_n = 1'b1;
    sample_now();
    #(80 * REF_PERIOD);
    stage = -1;

    // Report each unit
    unknown_outputs = 0;
    for (int unit = 0; unit < UNITS; unit++) begin
      $display("unit %0d: unknown bits %b while held, %b while calibrating, %b through the second reset, final code %b, cal_done %b, cal_fail %b, div_run %b, fast_out %b, %0d falls of cal_done and %0d rises of cal_fail after the first release",
               unit, unknown[unit][HELD], unknown[unit][RUNNING], unknown[unit][HELD_AGAIN], trim[unit],
               cal_done[unit], cal_fail[unit], div_run[unit], fast_out[unit], cal_done_falls[unit],
               cal_fail_rises[unit]);
      for (int index = 0; index < STAGES; index++) unknown_outputs += $countones(unknown[unit][index]);
      if (unit == 1 || unit == 2) begin
        if (cal_done[unit] === 1'b0 && park[unit] === 1'b1) $display("unit %0d has no ring and stays parked", unit);
        else $display("unit %0d has no ring and did not stay parked", unit);
        if (cal_fail[unit] === 1'b1) $display("unit %0d has no ring and flags cal_fail", unit);
        else $display("unit %0d has no ring and does not flag cal_fail", unit);
      end else if (cal_done[unit] !== 1'b1) $display("unit %0d did not finish its calibration", unit);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
