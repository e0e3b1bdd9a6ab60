// d_cosim wrapper: one input and one output vector, MSB first on the instance line
module cal_sar_cosim (
  input  logic [2:0]  inputs,
  output logic [20:0] outputs
);

  logic [4:0] code, pass1, pass2;
  logic       done, cal, pol, rst_int, samp, strobe;

  cal_sar core (
    .clk    (inputs[2]),
    .rst_n  (inputs[1]),
    .cmp    (inputs[0]),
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

endmodule
