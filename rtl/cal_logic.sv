// Calibration logic for d_cosim

module cal_logic (
    input  logic [ 2:0] inputs,
    output logic [10:0] outputs
);

  // Map the d_cosim vectors, whose first node is the top bit
  geosyn_cal calibration (
      .rst_n   (inputs[2]),
      .ref_clk (inputs[1]),
      .clk     (inputs[0]),
      .trim    (outputs[10:8]),
      .park    (outputs[7]),
      .en      (outputs[6]),
      .div_run (outputs[5]),
      .fast    (outputs[4]),
      .fast_out(outputs[3]),
      .cal_done(outputs[2]),
      .cal_fail(outputs[1]),
      .window  (outputs[0])
  );

endmodule
