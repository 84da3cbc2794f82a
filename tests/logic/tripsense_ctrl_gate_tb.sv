`timescale 1ps / 1ps

module tripsense_ctrl_gate_tb;

  localparam longint CLK_PERIOD = 8000;
  localparam longint HOST_DELAY = 1000;
  localparam longint RING_DELAY = 1;
  localparam longint SENSE_PERIOD = 16004;
  localparam longint REF_PERIOD = 14004;
  localparam int     CODE = 238;
  localparam int     K_FAST = 48;
  localparam int     WAIT_CYCLES = 2000;

  // The routed netlist's flops switch 1 ns after their clock, so its ring
  // edges, t_d and the K-th reference edge come 1 to 2 ns after the RTL's.
  // t_d and the K-th edge must come at least 1 ns before the clk edge that
  // takes them in both, or the two could differ by a cycle by chance.
  localparam longint EDGE_LATEST = 7000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        mode = 1'b0;
  logic [15:0] setpoint = '0;
  logic [4:0]  hyst = '0;
  logic [19:0] c0_set = '0;
  logic [19:0] c0_release = '0;
  logic [15:0] gain_set = '0;
  logic [15:0] gain_release = '0;
  logic        sense_clk = 1'b1;
  logic        ref_clk = 1'b1;
  logic        q_lo = 1'b0;
  logic        q_hi = 1'b0;
  wire         flag, busy, done, bias_en, sense_en, ref_en, t_d, t_a_lo, t_a_hi;
  wire  [15:0] ref_count;

  tripsense_ctrl dut (.*);

  bit running = 1'b1;

  initial while (running) #(CLK_PERIOD / 2) clk = ~clk;

  // rings rest high, start one picosecond after their enable, fall half a
  // period later and finish a low half period when the enable falls
  always @(posedge sense_en) begin
    #(RING_DELAY);
    while (sense_en) begin
      #(SENSE_PERIOD / 2);
      if (!sense_en) break;
      sense_clk = 1'b0;
      #(SENSE_PERIOD / 2);
      sense_clk = 1'b1;
    end
  end

  always @(posedge ref_en) begin
    #(RING_DELAY);
    while (ref_en) begin
      #(REF_PERIOD / 2);
      if (!ref_en) break;
      ref_clk = 1'b0;
      #(REF_PERIOD / 2);
      ref_clk = 1'b1;
    end
  end

  // time comparator
  always @(posedge t_d) begin
    q_lo <= t_a_lo;
    q_hi <= t_a_hi;
  end

  int failures = 0;

  function automatic void check(bit condition, string what);
    if (!condition) begin
      failures++;
      $display("miss: %s at %0d ps", what, $time);
    end
  endfunction

  // placement of a ring-domain event in its clk cycle
  longint last_clk_edge = 0;
  int     reference_edges = 0;

  always @(posedge clk) last_clk_edge = $time;

  function automatic void check_placement(string what);
    longint offset = $time - last_clk_edge;
    check(offset <= EDGE_LATEST, {what, " too close to the next clk edge"});
  endfunction

  always @(posedge ref_en) reference_edges = 0;

  always @(posedge ref_clk) begin
    if (ref_en) begin
      reference_edges++;
      if (reference_edges == K_FAST) check_placement("the K-th reference edge");
    end
  end

  always @(posedge t_d) check_placement("t_d");

  // one fast conversion, started on the next clk edge and reported when done
  // is seen in the middle of a clk cycle
  string vcd_path;
  bit    dump = 1'b0;

  task automatic convert(string name, logic [19:0] c0, logic [15:0] gain, logic expected, bit record);
    longint start_edge;
    int     cycles = 0;
    @(posedge clk);
    #(HOST_DELAY);
    start = 1'b1;
    setpoint = 16'(CODE);
    c0_set = c0;
    c0_release = c0;
    gain_set = gain;
    gain_release = gain;
    @(posedge clk);
    start_edge = $time;
    if (record && dump) begin
      $dumpfile(vcd_path);
      $dumpvars(0, dut);
    end
    #(HOST_DELAY);
    start = 1'b0;
    while (cycles < WAIT_CYCLES) begin
      #(CLK_PERIOD / 2);
      if (done) break;
      #(CLK_PERIOD / 2);
      cycles++;
    end
    check(done === 1'b1, {name, ": no done"});
    check(flag === expected, {name, ": flag other than the rings give"});
    $display("%s: flag = %0d", name, flag);
    $display("%s: done_cycles = %0d", name, cycles);
    $display("%s: ref_count = %0d", name, ref_count);
    if (record) $display("%s: conversion_ns = %0.3f", name, real'($time - start_edge) / 1000.0);
  endtask

  initial begin
    dump = $value$plusargs("vcd=%s", vcd_path);
    repeat (4) @(posedge clk);
    #3000 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // M·Tc lies just after N·Td, and C0 of 80 counts with g of -0.3 against a
    // count near 86 moves t_d past it
    convert("uncorrected", 20'd0, 16'd0, 1'b0, 1'b0);
    repeat (4) @(posedge clk);
    convert("corrected", 20'd1280, 16'heccd, 1'b1, 1'b1);

    // the dump ends here, so its span is the corrected conversion's
    $display("failures = %0d", failures);
    running = 1'b0;
    $finish(0);
  end

endmodule
