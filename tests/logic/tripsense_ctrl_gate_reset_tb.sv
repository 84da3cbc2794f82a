`timescale 1ps / 1ps

module tripsense_ctrl_gate_reset_tb;

  tripsense_ctrl_reset_tb test ();

  // The kit's flop models switch 1 ns after their reset, and rst_n reaches
  // t_d, t_a_lo and t_a_hi through three flops (reset_sync, clear_marks and
  // the marks), so every output of the routed netlist is unknown for the
  // first 2 to 3 ns of the run. The reset test counts from 1 ns, so its count
  // starts again at 3.5 ns, and any unknown output after that still counts.
  initial #3500 test.unknown = '0;

endmodule
