// StrongARM comparator: decides on the rising strobe, with its input offset
`timescale 1ns / 1ps

module comparator #(
  parameter string NAME = "comparator"
) (
  input  logic strobe,
  input  real  vin,
  input  real  threshold,
  output logic decision
);

  real offset;

  initial begin
    offset = parameters::value({NAME, ".offset"});
    decision = 1'b0;
  end

  always @(posedge strobe) decision <= vin - threshold > offset;

endmodule
