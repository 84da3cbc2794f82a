module tripsense_ctrl_cosim (
  input  logic [28:0] inputs,
  input  logic [19:0] c0_set,
  input  logic [19:0] c0_release,
  input  logic [31:0] gains,
  output logic [8:0]  outputs,
  output logic [15:0] ref_count
);

  // d_cosim hands over the ports in the order of vlnggen, which sorts them by
  // width class and keeps the declaration order inside one; every input here
  // is 17 to 32 bits wide and every output 9 to 16, so the order is as written,
  // and the most significant bit of each port comes first
  tripsense_ctrl control (
    .clk          (inputs[28]),
    .rst_n        (inputs[27]),
    .start        (inputs[26]),
    .mode         (inputs[25]),
    .setpoint     (inputs[24:9]),
    .hyst         (inputs[8:4]),
    .c0_set       (c0_set),
    .c0_release   (c0_release),
    .gain_set     (gains[31:16]),
    .gain_release (gains[15:0]),
    .sense_clk    (inputs[3]),
    .ref_clk      (inputs[2]),
    .q_lo         (inputs[1]),
    .q_hi         (inputs[0]),
    .flag         (outputs[8]),
    .busy         (outputs[7]),
    .done         (outputs[6]),
    .ref_count    (ref_count),
    .bias_en      (outputs[5]),
    .sense_en     (outputs[4]),
    .ref_en       (outputs[3]),
    .t_d          (outputs[2]),
    .t_a_lo       (outputs[1]),
    .t_a_hi       (outputs[0])
  );

endmodule
