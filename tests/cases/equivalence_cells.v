module reference_a21oi(input A1, A2, B1, output Y);
  assign Y = ~((A1 & A2) | B1);
endmodule

module reference_mux2i(input A0, A1, S, output Y);
  assign Y = ~(S ? A1 : A0);
endmodule

module reference_dfrtn(input CLK_N, D, RESET_B, output reg Q);
  always @(negedge CLK_N or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;
endmodule

// The Liberty's clear_preset_var1 of H makes the preset win when both act.
module reference_dfbbp(input CLK, D, RESET_B, SET_B, output reg Q, output Q_N);
  always @(posedge CLK or negedge RESET_B or negedge SET_B)
    if (!SET_B)        Q <= 1'b1;
    else if (!RESET_B) Q <= 1'b0;
    else               Q <= D;

  assign Q_N = ~Q;
endmodule

module wrong_dfrtn(input CLK_N, D, RESET_B, output reg Q);
  always @(posedge CLK_N or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;
endmodule

module wrong_dfbbp(input CLK, D, RESET_B, SET_B, output reg Q, output Q_N);
  always @(posedge CLK or negedge RESET_B or negedge SET_B)
    if (!RESET_B)    Q <= 1'b0;
    else if (!SET_B) Q <= 1'b1;
    else             Q <= D;

  assign Q_N = ~Q;
endmodule
