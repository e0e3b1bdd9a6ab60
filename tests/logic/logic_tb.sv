// Self-checking bench of cal_sar on node a's ramp equation, with the expected codes worked out independently
`timescale 1ns / 1ps

module logic_tb;

  localparam real CLOCK_PERIOD_NS = 2000.0;
  localparam real INTEGRATE_S = 334e-6;
  localparam real NODE_A_F = 345.8e-12;
  localparam real REFERENCE_V = 0.1;
  localparam real THRESHOLD_V = 0.4;
  localparam real TIMEOUT_NS = 10e6;

  // comparator modes
  localparam int NORMAL = 0;
  localparam int NEVER_TRIPS = 1;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp = 1'b0;
  logic [4:0] code, pass1, pass2;
  logic done, cal, pol, rst_int, samp, strobe;

  always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

  cal_sar dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .code   (code),
    .done   (done),
    .cal    (cal),
    .pol    (pol),
    .rst_int(rst_int),
    .samp   (samp),
    .strobe (strobe),
    .pass1  (pass1),
    .pass2  (pass2)
  );

  // case under test
  real g16 = 4e-6;
  real offset_v = 0.0;
  real comparator_offset_v = 0.0;
  int  comparator_mode = NORMAL;
  int  failures = 0;

  function automatic real transconductance(input int at_code);
    return g16 * (16 + at_code) / 32.0;
  endfunction

  // node a ramps from the release of rst_int with Gaa's current on the (signed) reference plus the offset
  realtime released = 0;
  real va;

  always @(negedge rst_int) released = $realtime;

  always @(posedge strobe) begin
    va = transconductance(code) * ((pol ? -REFERENCE_V : REFERENCE_V) + offset_v) * ($realtime - released) * 1e-9
        / NODE_A_F;
    if (comparator_mode == NEVER_TRIPS) cmp <= 1'b0;
    else cmp <= va - (pol ? -THRESHOLD_V : THRESHOLD_V) > comparator_offset_v;
  end

  // Expected result of one pass: the same trial order on the ideal ramp of a whole integration
  function automatic bit crossed(input int at_code, input bit negative);
    real ramp;
    bit high;
    ramp = transconductance(at_code) * ((negative ? -REFERENCE_V : REFERENCE_V) + offset_v) * INTEGRATE_S / NODE_A_F;
    high = comparator_mode == NEVER_TRIPS ? 1'b0 : ramp - (negative ? -THRESHOLD_V : THRESHOLD_V) > comparator_offset_v;
    return high ^ negative;
  endfunction

  function automatic int expected_pass(input bit negative);
    int result, bit_value;
    result = 16;
    for (bit_value = 16; bit_value >= 1; bit_value = bit_value / 2) begin
      if (crossed(result, negative)) result = result - bit_value;
      if (bit_value > 1) result = result + bit_value / 2;
    end
    return result;
  endfunction

  task automatic check(input string name, input string what, input int got, input int want);
    if (got !== want) begin
      failures++;
      $display("FAIL %s: %s is %0d, expected %0d", name, what, got, want);
    end
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(CLOCK_PERIOD_NS / 4.0) rst_n = 1'b1;
  endtask

  task automatic wait_done(input string name, output bit finished);
    realtime start;
    start = $realtime;
    finished = 1'b0;
    while (!finished && $realtime - start < TIMEOUT_NS) begin
      @(posedge clk);
      finished = done;
    end
    if (!finished) begin
      failures++;
      $display("FAIL %s: done never rose", name);
    end
  endtask

  // one whole calibration from reset, its passes, final code and the outputs once done
  task automatic calibrate(input string name, input real g, input real offset, input real comparator,
                           input int mode);
    int want1, want2;
    bit finished;
    g16 = g;
    offset_v = offset;
    comparator_offset_v = comparator;
    comparator_mode = mode;
    want1 = expected_pass(1'b0);
    want2 = expected_pass(1'b1);
    reset_dut();
    wait_done(name, finished);
    if (finished) begin
      check(name, "pass1", pass1, want1);
      check(name, "pass2", pass2, want2);
      check(name, "code", code, (want1 + want2 + 1) / 2);
      check(name, "cal", cal, 0);
      check(name, "pol", pol, 0);
      check(name, "rst_int", rst_int, 0);
      repeat (50) @(posedge clk);
      check(name, "code 100 us after done", code, (want1 + want2 + 1) / 2);
      check(name, "done 100 us after done", done, 1);
    end
    $display("case %s: pass1 %0d, pass2 %0d, code %0d (expected %0d, %0d, %0d)", name, pass1, pass2, code,
             want1, want2, (want1 + want2 + 1) / 2);
  endtask

  // G16 that puts the first pass's crossing halfway between two codes
  function automatic real g_for(input real crossing_code, input real offset);
    return THRESHOLD_V * NODE_A_F / ((REFERENCE_V + offset) * INTEGRATE_S) * 32.0 / (16.0 + crossing_code);
  endfunction

  initial begin
    // nominal
    calibrate("nominal", g_for(18.5, 0.0), 0.0, 0.0, NORMAL);
    calibrate("nominal_g16", 4e-6, 0.0, 0.0, NORMAL);

    // an offset that parts the passes to an odd sum, so the mean rounds up
    calibrate("odd_sum", g_for(17.0, 0.0), 0.004, 0.0, NORMAL);

    // G at both ends of the range
    calibrate("g_low", g_for(33.0, 0.0), 0.0, 0.0, NORMAL);
    calibrate("g_high", g_for(-0.7, 0.0), 0.0, 0.0, NORMAL);
    calibrate("g_lowest_code", g_for(0.5, 0.0), 0.0, 0.0, NORMAL);
    calibrate("g_highest_code", g_for(30.5, 0.0), 0.0, 0.0, NORMAL);

    // offsets that clip one pass at each rail
    calibrate("offset_clips_pass2", g_for(18.5, 0.0), 0.04, 0.0, NORMAL);
    calibrate("offset_clips_pass1", g_for(18.5, 0.0), -0.04, 0.0, NORMAL);
    calibrate("comparator_offset", g_for(18.5, 0.0), 0.0, 0.03, NORMAL);

    // a comparator that never trips
    calibrate("comparator_stuck_low", 4e-6, 0.0, 0.0, NEVER_TRIPS);

    // reset in the middle of the first pass, then a whole calibration
    g16 = g_for(18.5, 0.0);
    offset_v = 0.0;
    comparator_offset_v = 0.0;
    comparator_mode = NORMAL;
    reset_dut();
    repeat (600) @(posedge clk);
    #(CLOCK_PERIOD_NS / 4.0) rst_n = 1'b0;
    #(CLOCK_PERIOD_NS / 4.0);
    check("mid_reset", "code in reset", code, 16);
    check("mid_reset", "done in reset", done, 0);
    check("mid_reset", "cal in reset", cal, 1);
    check("mid_reset", "pol in reset", pol, 0);
    check("mid_reset", "rst_int in reset", rst_int, 1);
    check("mid_reset", "samp in reset", samp, 1);
    check("mid_reset", "strobe in reset", strobe, 0);
    check("mid_reset", "pass1 in reset", pass1, 0);
    check("mid_reset", "pass2 in reset", pass2, 0);
    calibrate("after_mid_reset", g_for(18.5, 0.0), 0.0, 0.0, NORMAL);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
