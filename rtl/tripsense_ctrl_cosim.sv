module tripsense_ctrl_cosim (
  input  logic [28:0] inputs,
  output logic [8:0]  outputs
);

  // d_cosim hands over bit 28 of inputs and bit 8 of outputs first
  tripsense_ctrl control (
    .clk       (inputs[28]),
    .rst_n     (inputs[27]),
    .start     (inputs[26]),
    .mode      (inputs[25]),
    .setpoint  (inputs[24:9]),
    .hyst      (inputs[8:4]),
    .sense_clk (inputs[3]),
    .ref_clk   (inputs[2]),
    .q_lo      (inputs[1]),
    .q_hi      (inputs[0]),
    .flag      (outputs[8]),
    .busy      (outputs[7]),
    .done      (outputs[6]),
    .bias_en   (outputs[5]),
    .sense_en  (outputs[4]),
    .ref_en    (outputs[3]),
    .t_d       (outputs[2]),
    .t_a_lo    (outputs[1]),
    .t_a_hi    (outputs[0])
  );

endmodule
