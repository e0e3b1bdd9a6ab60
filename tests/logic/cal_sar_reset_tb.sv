// Reset test of cal_sar: every output bit must be known from the assertion of rst_n onwards
`timescale 1ns / 1ps

module cal_sar_reset_tb;

  localparam real ClockPeriod  = 2000.0;
  localparam real DecisionTime = 40.0;
  localparam int  CycleLimit   = 4000;
  localparam int  Width        = 21;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic [4:0] code, pass1, pass2;
  logic       done, cal, pol, rst_int, samp, strobe;

  logic [Width-1:0] outputs;
  logic [Width-1:0] seen_unknown = '0;
  logic             checking = 1'b0;
  logic [4:0]       target;
  int               cycle = 0;
  int               errors = 0;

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

  assign outputs = {code, done, cal, pol, rst_int, samp, strobe, pass1, pass2};

  always #(ClockPeriod / 2) clk = ~clk;

  always @(posedge clk) cycle <= cycle + 1;

  // Comparator with its latch: it decides after each strobe and holds until the next one
  always @(posedge strobe) begin
    #(DecisionTime);
    cmp = pol ? (code <= target) : (code > target);
  end

  function automatic string bit_name(int index);
    if (index >= 16) return $sformatf("code[%0d]", index - 16);
    if (index == 15) return "done";
    if (index == 14) return "cal";
    if (index == 13) return "pol";
    if (index == 12) return "rst_int";
    if (index == 11) return "samp";
    if (index == 10) return "strobe";
    if (index >= 5) return $sformatf("pass1[%0d]", index - 5);
    return $sformatf("pass2[%0d]", index);
  endfunction

  task automatic check(string where);
    for (int index = 0; index < Width; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !seen_unknown[index]) begin
        seen_unknown[index] = 1'b1;
        $display("unknown output %s (%b) %s, cycle %0d, %0t", bit_name(index), outputs[index], where, cycle,
                 $realtime);
      end
    end
  endtask

  always @(outputs) if (checking) check("on a change");
  always @(negedge clk) if (checking) check("mid-cycle");

  // Reset asserted between clock edges for a few cycles
  task automatic pulse_reset(real phase, int cycles, logic unknown_latch);
    #(ClockPeriod * phase);
    rst_n = 1'b0;
    if (unknown_latch) cmp = 1'bx;
    #1;
    checking = 1'b1;
    check("in reset");
    repeat (cycles) @(posedge clk);
    #(ClockPeriod * 0.4);
    rst_n = 1'b1;
  endtask

  task automatic calibrate(string phase, logic [4:0] search_target);
    int start;
    target = search_target;
    start  = cycle;
    wait (done === 1'b1 || cycle - start > CycleLimit);
    if (done !== 1'b1) begin
      $display("error: %s, done not raised within %0d cycles", phase, CycleLimit);
      errors++;
    end else begin
      $display("%s: done after %0d cycles, pass1 %0d, pass2 %0d, code %0d", phase, cycle - start, pass1, pass2,
               code);
    end
    repeat (20) @(posedge clk);
  endtask

  initial begin
    $timeformat(-6, 3, " us", 0);
    rst_n = 1'b1;
    cmp   = 1'bx;

    // Power-up with every register unknown and the comparator latch unknown until its first strobe
    pulse_reset(0.3, 3, 1'b1);
    calibrate("power-up", 5'd19);

    // Reset after done with the latch holding its last decision, then again in the third ramp
    pulse_reset(0.7, 2, 1'b0);
    target = 5'd25;
    repeat (520) @(posedge clk);
    pulse_reset(0.6, 2, 1'b1);
    calibrate("reset during a ramp", 5'd6);

    $display("unknown output bits %0d, errors %0d", $countones(seen_unknown), errors);
    if (errors == 0) $display("reset test finished");
    $finish;
  end

endmodule
