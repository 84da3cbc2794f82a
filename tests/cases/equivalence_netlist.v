module tripsense_ctrl(clk, rst_n, start, sense_clk, busy);
  input clk;
  input rst_n;
  input start;
  input sense_clk;
  output busy;
  wire _0151_;
  wire _0418_;
  wire _0475_;
  wire _1246_;
  wire reset_n;
  wire clk_fall_high;
  sky130_fd_sc_hd__dlclkp_1 fall_high_gate (
    .CLK(_0475_),
    .GATE(_1246_),
    .GCLK(clk_fall_high)
  );
  sky130_fd_sc_hd__dfrtp_1 \reset_sync[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0151_),
    .Q(_0418_),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \reset_sync[1]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0418_),
    .Q(reset_n),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \busy$_DFFE_PN0P_  (
    .CLK(clk),
    .D(start),
    .Q(busy),
    .RESET_B(reset_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \state[4]$_DFF_PN0_  (
    .CLK(clk),
    .D(start),
    .Q(_0513_),
    .RESET_B(reset_n)
  );
  sky130_fd_sc_hd__clkinv_1 _1955_ (
    .A(sense_clk),
    .Y(_0475_)
  );
endmodule
