// Floating impedance scaler: Ceq with a zero and a pole, a leakage conductance and a differential DC error current
`timescale 1ns / 1ps

module scaler #(
  parameter string NAME = "sca",
  parameter string CELL = "scaler_c1",
  parameter real   STEP = 100e-9
) (
  input  logic advance,
  input  logic reset,
  input  real  v,
  output real  conductance,
  output real  history,
  output real  error
);

  import complex_math::*;

  real capacitance;
  real tau_zero;
  real tau_pole;
  real leakage;
  real ratio;
  real lagged = 0.0;
  real previous = 0.0;

  // Y = G_leak + s*C*(1 + s*tau_zero)/(1 + s*tau_pole) splits into s*C*ratio and s*C*(1 - ratio)/(1 + s*tau_pole),
  // with ratio = tau_zero/tau_pole, and backward Euler turns both into the companion i = conductance*v - history
  initial begin
    capacitance = parameters::own_value(NAME, CELL, "capacitance");
    tau_zero = parameters::own_value(NAME, CELL, "tau_zero");
    tau_pole = parameters::own_value(NAME, CELL, "tau_pole");
    leakage = parameters::own_value(NAME, CELL, "leakage");
    error = parameters::own_value(NAME, CELL, "dc_error");
    if (tau_pole <= 0.0) $fatal(1, "%s: tau_pole %g is not a stable pole", NAME, tau_pole);
    ratio = tau_zero / tau_pole;
    conductance = capacitance * ratio / STEP + capacitance * (1.0 - ratio) / (tau_pole + STEP) + leakage;
    history = 0.0;
  end

  always @(negedge advance) begin
    if (reset) begin
      lagged = 0.0;
      previous = 0.0;
    end else begin
      lagged = (lagged * tau_pole + v * STEP) / (tau_pole + STEP);
      previous = v;
    end
    history = capacitance * ratio * previous / STEP + capacitance * (1.0 - ratio) * lagged / (tau_pole + STEP);
  end

  task automatic response(input real frequency, output real re, im);
    real omega, zero_re, zero_im;
    omega = 2.0 * 3.14159265358979 * frequency;
    multiply(0.0, omega * capacitance, 1.0, omega * tau_zero, zero_re, zero_im);
    divide(zero_re, zero_im, 1.0, omega * tau_pole, re, im);
    re = re + leakage;
  endtask

endmodule
