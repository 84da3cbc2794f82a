// host of the trip bench
// It shares one d_cosim library with the control, because two Verilator libraries in one ngspice crash it.
module trip_logic (
  input  logic [21:0] inputs,
  output logic [11:0] outputs
);

  logic        clk, rst_n;
  logic        sense_clk, ref_clk, q_lo, q_hi;
  logic [15:0] mstar;
  logic        flag, busy, done, bias_en, sense_en, ref_en, t_d, t_a_lo, t_a_hi;
  logic        start, finished;
  logic [15:0] setpoint;
  logic [4:0]  hyst;
  logic [1:0]  conversion;
  logic        waiting;
  logic [3:0]  warmup;
  logic        abort_n;
  logic [3:0]  recovery;
  logic        control_rst_n;

  assign {clk, rst_n, sense_clk, ref_clk, q_lo, q_hi, mstar} = inputs;
  assign outputs = {flag, busy, done, bias_en, sense_en, ref_en, t_d, t_a_lo, t_a_hi, start, finished, control_rst_n};

  // abort_n is a flop output, so the control's asynchronous reset carries no glitch
  assign control_rst_n = rst_n & abort_n;

  tripsense_ctrl control (
    .clk, .rst_n(control_rst_n), .start, .mode(1'b0), .setpoint, .hyst, .flag, .busy, .done,
    .sense_clk, .ref_clk, .q_lo, .q_hi, .bias_en, .sense_en, .ref_en, .t_d, .t_a_lo, .t_a_hi
  );

  // measuring, set, held inside the window, cleared
  always_comb begin
    case (conversion)
      2'd0:    begin setpoint = 16'hffff;       hyst = 5'd0;  end
      2'd1:    begin setpoint = mstar - 16'd10; hyst = 5'd0;  end
      2'd2:    begin setpoint = mstar + 16'd5;  hyst = 5'd31; end
      default: begin setpoint = mstar + 16'd10; hyst = 5'd0;  end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start <= 1'b0;
      finished <= 1'b0;
      conversion <= 2'd0;
      waiting <= 1'b0;
      warmup <= 4'd0;
      abort_n <= 1'b1;
      recovery <= 4'd0;
    end else begin
      start <= 1'b0;
      if (warmup != 4'hf) begin
        warmup <= warmup + 4'd1;
        if (warmup == 4'he) begin
          start <= 1'b1;
          waiting <= 1'b1;
        end
      // The deck writes mstar while the measuring conversion is busy, and the host then resets the
      // control for four cycles. Conversion 1 starts eight cycles after the release, well past the
      // two cycles in which the control ignores start.
      end else if (conversion == 2'd0) begin
        if (recovery != 4'd0) recovery <= recovery + 4'd1;
        if (recovery == 4'd0 && busy && mstar != 16'd0) begin
          abort_n <= 1'b0;
          recovery <= 4'd1;
        end
        if (recovery == 4'd4) abort_n <= 1'b1;
        if (recovery == 4'd12) begin
          conversion <= 2'd1;
          start <= 1'b1;
        end
      end else if (waiting && done) begin
        if (conversion == 2'd3) begin
          finished <= 1'b1;
          waiting <= 1'b0;
        end else begin
          conversion <= conversion + 2'd1;
          start <= 1'b1;
        end
      end
    end

endmodule
