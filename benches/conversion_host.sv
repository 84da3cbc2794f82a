// host of the whole-circuit decks
// It shares one d_cosim library with the control, because two Verilator libraries in one ngspice crash it.
// vlnggen hands over the ports by width class, up to 16 bits before up to 32, and in the order written
// inside a class, so the decks list gain, then inputs, then c0, each from its top bit.
module conversion_host (
  input  logic [15:0] gain,
  input  logic [23:0] inputs,
  input  logic [19:0] c0,
  output logic [11:0] outputs
);

  typedef enum logic [1:0] {
    TRIP   = 2'd0,
    SEARCH = 2'd1,
    FINE   = 2'd2
  } plan_t;

  logic        clk, rst_n;
  logic        sense_clk, ref_clk, q_lo, q_hi;
  logic [15:0] code;
  plan_t       plan;
  logic        flag, busy, done, bias_en, sense_en, ref_en, t_d, t_a_lo, t_a_hi;
  logic        start, finished;
  logic        mode;
  logic [15:0] setpoint;
  logic [4:0]  hyst;
  logic [1:0]  conversion;
  logic [15:0] offset;
  logic        waiting;
  logic [3:0]  warmup;
  logic        abort_n;
  logic [5:0]  recovery;
  logic        control_rst_n;

  assign {clk, rst_n, sense_clk, ref_clk, q_lo, q_hi, code} = inputs[23:2];
  assign plan = plan_t'(inputs[1:0]);
  assign outputs = {flag, busy, done, bias_en, sense_en, ref_en, t_d, t_a_lo, t_a_hi, start, finished, control_rst_n};

  // abort_n is a flop output, so the control's asynchronous reset carries no glitch
  assign control_rst_n = rst_n & abort_n;

  // one count and one gain serve both marks, since a deck runs at one temperature
  tripsense_ctrl control (
    .clk, .rst_n(control_rst_n), .start, .mode, .setpoint, .hyst, .flag, .busy, .done,
    .c0_set(c0), .c0_release(c0), .gain_set(gain), .gain_release(gain), .ref_count(),
    .sense_clk, .ref_clk, .q_lo, .q_hi, .bias_en, .sense_en, .ref_en, .t_d, .t_a_lo, .t_a_hi
  );

  // trip: measuring, set, held inside the window, cleared
  // search: the code, then a code on either side as the flags decide
  // fine: one fine conversion at the code
  always_comb begin
    mode = 1'b0;
    setpoint = code + offset;
    hyst = 5'd0;
    case (plan)
      TRIP:
        case (conversion)
          2'd0:    setpoint = 16'hffff;
          2'd1:    setpoint = code - 16'd10;
          2'd2:    begin setpoint = code + 16'd5; hyst = 5'd31; end
          default: setpoint = code + 16'd10;
        endcase
      FINE:    mode = 1'b1;
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start <= 1'b0;
      finished <= 1'b0;
      conversion <= 2'd0;
      offset <= 16'd0;
      waiting <= 1'b0;
      warmup <= 4'd0;
      abort_n <= 1'b1;
      recovery <= 6'd0;
    end else begin
      start <= 1'b0;
      if (warmup != 4'hf) begin
        warmup <= warmup + 4'd1;
        if (warmup == 4'he) begin
          start <= 1'b1;
          waiting <= 1'b1;
          if (plan != TRIP) conversion <= 2'd1;
        end
      // The trip deck writes the code while the measuring conversion is busy, and the host then resets
      // the control for four cycles. Conversion 1 starts 36 cycles after the release, which leaves the
      // deck's supply step time to settle before the bias comes on.
      end else if (conversion == 2'd0) begin
        if (recovery != 6'd0) recovery <= recovery + 6'd1;
        if (recovery == 6'd0 && busy && code != 16'd0) begin
          abort_n <= 1'b0;
          recovery <= 6'd1;
        end
        if (recovery == 6'd4) abort_n <= 1'b1;
        if (recovery == 6'd40) begin
          conversion <= 2'd1;
          start <= 1'b1;
        end
      end else if (waiting && done) begin
        case (plan)
          TRIP:
            if (conversion == 2'd3) begin
              finished <= 1'b1;
              waiting <= 1'b0;
            end else begin
              conversion <= conversion + 2'd1;
              start <= 1'b1;
            end

          // the flag of the conversion just done picks the next code, and m + 2 follows m + 1 set
          SEARCH:
            if (conversion == 2'd1 || (conversion == 2'd2 && offset == 16'd1 && flag)) begin
              conversion <= conversion + 2'd1;
              offset <= flag ? offset + 16'd1 : offset - 16'd1;
              start <= 1'b1;
            end else begin
              finished <= 1'b1;
              waiting <= 1'b0;
            end

          default: begin
            finished <= 1'b1;
            waiting <= 1'b0;
          end
        endcase
      end
    end

endmodule
