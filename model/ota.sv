// OTA: G against code from a table, input offset, excess phase as a first-order pole, compression as tanh
`timescale 1ns / 1ps

module ota #(
  parameter string NAME = "ota",
  parameter real   STEP = 100e-9
) (
  input  logic       advance,
  input  logic [4:0] code,
  input  real        vin,
  output real        iout
);

  import complex_math::*;

  real gain [0:31];
  real saturation [0:31];
  real offset;
  real tau;
  real filtered = 0.0;
  real previous = 0.0;
  real drive;

  // tanh(x)/x falls from 1 as x grows, so the saturation voltage that meets the G at 100 mV is found by bisection
  function automatic real saturation_voltage(input real ratio, input real level);
    real low, high, middle;
    if (ratio >= 1.0) return 1e3;
    low = level / 20.0;
    high = level * 1e3;
    repeat (200) begin
      middle = $sqrt(low * high);
      if ($tanh(level / middle) * middle / level < ratio) low = middle;
      else high = middle;
    end
    return middle;
  endfunction

  initial begin
    for (int n = 0; n < 32; n++) begin
      gain[n] = parameters::own_value(NAME, "ota", $sformatf("g.%0d", n));
      saturation[n] = saturation_voltage(
          parameters::own_value(NAME, "ota", $sformatf("compression.%0d", n)),
          parameters::value("ota.compression_level"));
    end
    offset = parameters::own_value(NAME, "ota", "offset");
    tau = parameters::own_value(NAME, "ota", "tau");
    iout = 0.0;
  end

  // A negative tau is a lead, which backward Euler cannot hold as a pole, so it is applied as 1 + s*|tau|
  always @(negedge advance) begin
    drive = vin + offset;
    if (tau >= 0.0) filtered = (filtered * tau + drive * STEP) / (tau + STEP);
    else filtered = drive - tau * (drive - previous) / STEP;
    previous = drive;
    iout = gain[code] * saturation[code] * $tanh(filtered / saturation[code]);
  end

  task automatic response(input real frequency, input logic [4:0] at_code, output real re, im);
    divide(gain[at_code], 0.0, 1.0, 2.0 * 3.14159265358979 * frequency * tau, re, im);
  endtask

endmodule
