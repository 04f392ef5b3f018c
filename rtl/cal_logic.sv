// Calibration logic for d_cosim

module cal_logic (
    input  logic [2:0] inputs,
    output logic [8:0] outputs
);

  // Map the d_cosim vectors, whose first node is the top bit
  geosyn_cal calibration (
      .rst_n   (inputs[2]),
      .ref_clk (inputs[1]),
      .clk     (inputs[0]),
      .trim    (outputs[8:6]),
      .park    (outputs[5]),
      .en      (outputs[4]),
      .div_run (outputs[3]),
      .fast    (outputs[2]),
      .cal_done(outputs[1]),
      .window  (outputs[0])
  );

endmodule
