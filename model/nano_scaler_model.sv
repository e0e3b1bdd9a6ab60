// Real-number model of nano-scaler: the gm-C ladder of three nodes, its calibration switches and cal_sar.
// The analog part advances in fixed steps of STEP. At the rising edge of `advance` the node voltages are solved
// from the OTA currents and each scaler's companion, and at its falling edge every block updates its own state.
// cal_sar runs unchanged on the 500 kHz bench clock, and once done rises the model reads its own -0.5 dB band
// edge at the final code from the small-signal response of the same blocks.
`timescale 1ns / 1ps

module nano_scaler_model;

  import complex_math::*;

  localparam real STEP = 100e-9;
  localparam real CLOCK_PERIOD_NS = 2000.0;
  localparam int  RELEASE_CYCLES = 25;
  localparam real EDGE_DB = -0.5;
  localparam real PI = 3.14159265358979;

  // bench clock, reset and analog steps
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic advance = 1'b0;

  always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

  // The steps run a quarter step behind the clock, so no step lands on a clock edge and the order of the two
  // never depends on the simulator's scheduling
  initial begin
    #(STEP * 1e9 / 4.0);
    forever #(STEP * 1e9 / 2.0) advance = ~advance;
  end
  initial #(RELEASE_CYCLES * CLOCK_PERIOD_NS) rst_n = 1'b1;

  // calibration logic
  logic [4:0] code, pass1, pass2;
  logic done, cal, pol, rst_int, samp, strobe, cmp;

  cal_sar logic_core (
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

  // bench sources
  real reference, threshold_level, input_voltage;

  initial begin
    reference = parameters::value("bench.reference");
    threshold_level = parameters::value("bench.threshold");
    input_voltage = 0.0;
  end

  // ladder nodes, differential
  real va = 0.0, vb = 0.0, vc = 0.0;

  // calibration switches: Gin, Gba and Gab see vcm, and Gaa sees the reference swapped, so node a ramps
  // positive in the first pass and negative in the second
  real in_gin, in_gaa, in_gba, in_gab, threshold;

  always @* begin
    in_gin = cal ? 0.0 : input_voltage;
    in_gaa = cal ? (pol ? reference : -reference) : va;
    in_gba = cal ? 0.0 : vb;
    in_gab = cal ? 0.0 : va;
    threshold = pol ? -threshold_level : threshold_level;
  end

  // OTAs
  real i_gin1, i_gin2, i_gaa, i_gba, i_gab, i_gcb, i_gbc, i_gcc;

  ota #(.NAME("gin1"), .STEP(STEP)) xgin1 (.advance(advance), .code(code), .vin(in_gin), .iout(i_gin1));
  ota #(.NAME("gin2"), .STEP(STEP)) xgin2 (.advance(advance), .code(code), .vin(in_gin), .iout(i_gin2));
  ota #(.NAME("gaa"), .STEP(STEP)) xgaa (.advance(advance), .code(code), .vin(in_gaa), .iout(i_gaa));
  ota #(.NAME("gba"), .STEP(STEP)) xgba (.advance(advance), .code(code), .vin(in_gba), .iout(i_gba));
  ota #(.NAME("gab"), .STEP(STEP)) xgab (.advance(advance), .code(code), .vin(in_gab), .iout(i_gab));
  ota #(.NAME("gcb"), .STEP(STEP)) xgcb (.advance(advance), .code(code), .vin(vc), .iout(i_gcb));
  ota #(.NAME("gbc"), .STEP(STEP)) xgbc (.advance(advance), .code(code), .vin(vb), .iout(i_gbc));
  ota #(.NAME("gcc"), .STEP(STEP)) xgcc (.advance(advance), .code(code), .vin(vc), .iout(i_gcc));

  // scalers
  real g_sca, h_sca, e_sca, g_scb, h_scb, e_scb, g_scc, h_scc, e_scc;

  scaler #(.NAME("sca"), .CELL("scaler_c1"), .STEP(STEP)) xsca (
      .advance(advance), .reset(rst_int), .v(va), .conductance(g_sca), .history(h_sca), .error(e_sca));
  scaler #(.NAME("scb"), .CELL("scaler_c2"), .STEP(STEP)) xscb (
      .advance(advance), .reset(rst_int), .v(vb), .conductance(g_scb), .history(h_scb), .error(e_scb));
  scaler #(.NAME("scc"), .CELL("scaler_c1"), .STEP(STEP)) xscc (
      .advance(advance), .reset(rst_int), .v(vc), .conductance(g_scc), .history(h_scc), .error(e_scc));

  // comparator on node a
  comparator xcomp (.strobe(strobe), .vin(va), .threshold(threshold), .decision(cmp));

  // Loads that each node carries besides its scaler: the output admittance of every OTA that drives it, the
  // input capacitance of every OTA that it drives, and its CMFB's inputs
  real load_c_a, load_c_b, load_c_c, load_g_a, load_g_b, load_g_c;

  function automatic real node_capacitance(input int outputs, input int inputs);
    return outputs * parameters::value("ota.output_capacitance") + inputs * parameters::value("ota.input_capacitance")
        + parameters::value("cmfb.input_capacitance");
  endfunction

  function automatic real node_conductance(input int outputs);
    return outputs * parameters::value("ota.output_conductance") + parameters::value("cmfb.input_conductance");
  endfunction

  initial begin
    load_c_a = node_capacitance(4, 2);
    load_c_b = node_capacitance(2, 2);
    load_c_c = node_capacitance(2, 2);
    load_g_a = node_conductance(4);
    load_g_b = node_conductance(2);
    load_g_c = node_conductance(2);
  end

  // Gaa, Gba, Gcb and Gcc drive their nodes crossed
  function automatic real node_voltage(input real current, input real v_old, input real scaler_g, input real scaler_h,
                                       input real load_c, input real load_g);
    return (current + scaler_h + load_c * v_old / STEP) / (scaler_g + load_c / STEP + load_g);
  endfunction

  always @(posedge advance) begin
    if (rst_int) begin
      va = 0.0;
      vb = 0.0;
      vc = 0.0;
    end else begin
      va = node_voltage(i_gin1 + i_gin2 - i_gaa - i_gba + e_sca, va, g_sca, h_sca, load_c_a, load_g_a);
      vb = node_voltage(i_gab - i_gcb + e_scb, vb, g_scb, h_scb, load_c_b, load_g_b);
      vc = node_voltage(i_gbc - i_gcc + e_scc, vc, g_scc, h_scc, load_c_c, load_g_c);
    end
  end

  // node a at each strobe
  int trial = 0;

  always @(posedge strobe) begin
    trial++;
    $display("strobe%0d_va_mv = %.6g", trial, va * 1e3);
  end

  // small-signal gain V_c/V_in of the ladder at one code
  task automatic node_admittance(input real frequency, input real load_c, input real load_g, input real scaler_re,
                                 input real scaler_im, output real re, im);
    re = scaler_re + load_g;
    im = scaler_im + 2.0 * PI * frequency * load_c;
  endtask

  task automatic ladder_gain(input real frequency, input logic [4:0] at_code, output real re, im);
    real gin1_re, gin1_im, gin2_re, gin2_im, gaa_re, gaa_im, gba_re, gba_im;
    real gab_re, gab_im, gcb_re, gcb_im, gbc_re, gbc_im, gcc_re, gcc_im;
    real ya_re, ya_im, yb_re, yb_im, yc_re, yc_im, s_re, s_im;
    real a_re, a_im, c_re, c_im, t_re, t_im, u_re, u_im, num_re, num_im, den_re, den_im;
    xgin1.response(frequency, at_code, gin1_re, gin1_im);
    xgin2.response(frequency, at_code, gin2_re, gin2_im);
    xgaa.response(frequency, at_code, gaa_re, gaa_im);
    xgba.response(frequency, at_code, gba_re, gba_im);
    xgab.response(frequency, at_code, gab_re, gab_im);
    xgcb.response(frequency, at_code, gcb_re, gcb_im);
    xgbc.response(frequency, at_code, gbc_re, gbc_im);
    xgcc.response(frequency, at_code, gcc_re, gcc_im);
    xsca.response(frequency, s_re, s_im);
    node_admittance(frequency, load_c_a, load_g_a, s_re, s_im, ya_re, ya_im);
    xscb.response(frequency, s_re, s_im);
    node_admittance(frequency, load_c_b, load_g_b, s_re, s_im, yb_re, yb_im);
    xscc.response(frequency, s_re, s_im);
    node_admittance(frequency, load_c_c, load_g_c, s_re, s_im, yc_re, yc_im);

    // (Ya + Gaa) Va + Gba Vb = (Gin1 + Gin2) Vin, -Gab Va + Yb Vb + Gcb Vc = 0, -Gbc Vb + (Yc + Gcc) Vc = 0, so
    // Vc/Vin = (Gin1 + Gin2) Gab Gbc / ((Ya + Gaa)(Yb (Yc + Gcc) + Gcb Gbc) + Gba Gab (Yc + Gcc))
    a_re = ya_re + gaa_re;
    a_im = ya_im + gaa_im;
    c_re = yc_re + gcc_re;
    c_im = yc_im + gcc_im;
    multiply(yb_re, yb_im, c_re, c_im, t_re, t_im);
    multiply(gcb_re, gcb_im, gbc_re, gbc_im, u_re, u_im);
    multiply(a_re, a_im, t_re + u_re, t_im + u_im, den_re, den_im);
    multiply(gba_re, gba_im, gab_re, gab_im, t_re, t_im);
    multiply(t_re, t_im, c_re, c_im, u_re, u_im);
    den_re = den_re + u_re;
    den_im = den_im + u_im;
    multiply(gin1_re + gin2_re, gin1_im + gin2_im, gab_re, gab_im, t_re, t_im);
    multiply(t_re, t_im, gbc_re, gbc_im, num_re, num_im);
    divide(num_re, num_im, den_re, den_im, re, im);
  endtask

  task automatic gain_db(input real frequency, input logic [4:0] at_code, output real level);
    real re, im;
    ladder_gain(frequency, at_code, re, im);
    level = 10.0 * $log10(re * re + im * im);
  endtask

  // Band edge as the benches read it: the last frequency where the gain, against its value at 10 Hz, falls
  // through -0.5 dB. A sweep of 400 points a decade brackets it, and bisection on the exact response ends it.
  task automatic band_edge(input logic [4:0] at_code, output real result);
    real reference_db, level, frequency, low, high, middle;
    gain_db(10.0, at_code, reference_db);
    low = 0.0;
    for (int point = 0; point <= 1600; point++) begin
      frequency = 10.0 ** (1.0 + point / 400.0);
      gain_db(frequency, at_code, level);
      if (level - reference_db >= EDGE_DB) low = frequency;
    end
    if (low == 0.0 || low >= 1e5) $fatal(1, "the gain does not fall through %g dB between 10 Hz and 100 kHz", EDGE_DB);
    high = low * 10.0 ** (1.0 / 400.0);
    repeat (60) begin
      middle = $sqrt(low * high);
      gain_db(middle, at_code, level);
      if (level - reference_db >= EDGE_DB) low = middle;
      else high = middle;
    end
    result = $sqrt(low * high);
  endtask

  real dc_gain, edge_hz;

  initial begin
    @(posedge done);
    $display("pass1 = %0d", pass1);
    $display("pass2 = %0d", pass2);
    $display("code = %0d", code);
    $display("cal_time_us = %.6g", $realtime / 1e3);
    gain_db(10.0, code, dc_gain);
    band_edge(code, edge_hz);
    $display("dc_gain_db = %.6g", dc_gain);
    $display("band_edge_hz = %.9g", edge_hz);
    $finish;
  end

  initial begin
    #10ms;
    $fatal(1, "done never rose");
  end

endmodule
