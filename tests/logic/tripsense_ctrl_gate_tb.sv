`timescale 1ps / 10fs

module tripsense_ctrl_gate_tb;

  localparam longint CLK_PERIOD = 8000;
  localparam longint HOST_DELAY = 1000;
  localparam realtime RING_DELAY = 1;
  localparam int     K_FAST = 48;
  localparam int     WAIT_CYCLES = 2000;
  localparam int     IDLE_SETTLE_CYCLES = 4;
  localparam int     IDLE_CYCLES = 125;

  // The drawn core's ring periods at tt. Td is the trip deck's (design note
  // "Trip figures moved by the host's plan sources"), and Tc is (274.5 -
  // 1.5)·8/48 ns from the C0 of 274.5 counts at tt in the datasheet, section
  // "Agreement with the transistors". The half period of Td, 10390.46 ps,
  // needs the 10 fs precision.
  localparam realtime SENSE_PERIOD = 20780.92;
  localparam realtime REF_PERIOD = 45500;

  // M·Tc of code 95 lies 0.07 ns after 208·Td, so the uncorrected conversion
  // clears the flag. The K-th reference edge comes 1 ps after a clk edge in
  // the RTL and 1 ns after it in the netlist, so C is 275 in both. A C0 half
  // a count below the mean count, with g of -0.35, then gives N' = 417 half
  // periods, which moves t_d 10.4 ns later and sets the flag.
  localparam int          CODE = 95;
  localparam logic [19:0] C0_CORRECTED = 20'd4384;
  localparam logic [15:0] GAIN_CORRECTED = 16'he99a;

  // The routed netlist's flops switch 1 ns after their clock, so its ring
  // edges, t_d and the K-th reference edge come 1 to 2 ns after the RTL's.
  // t_d and the K-th edge must come at least 1 ns before the clk edge that
  // takes them in both, or the two could differ by a cycle by chance.
  localparam realtime EDGE_LATEST = 7000;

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
  logic        sense_clk = 1'b0;
  logic        ref_clk = 1'b0;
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
      $display("miss: %s at %0.0f ps", what, $realtime);
    end
  endfunction

  // placement of a ring-domain event in its clk cycle
  realtime last_clk_edge = 0;
  int      reference_edges = 0;

  always @(posedge clk) last_clk_edge = $realtime;

  function automatic void check_placement(string what);
    realtime offset = $realtime - last_clk_edge;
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
  string idle_vcd_path;
  bit    dump = 1'b0;
  bit    idle_dump = 1'b0;

  task automatic convert(string name, logic [19:0] c0, logic [15:0] gain, logic expected, bit record);
    realtime start_edge;
    int      cycles = 0;
    @(posedge clk);
    #(HOST_DELAY);
    start = 1'b1;
    setpoint = 16'(CODE);
    c0_set = c0;
    c0_release = c0;
    gain_set = gain;
    gain_release = gain;
    @(posedge clk);
    start_edge = $realtime;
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
    if (record) $display("%s: conversion_ns = %0.3f", name, ($realtime - start_edge) / 1000.0);
  endtask

  // clk running with no conversion, from a clk edge a few cycles after busy falls
  task automatic rest();
    realtime rest_edge;
    int      cycles = 0;
    while (busy !== 1'b0 && cycles < WAIT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    check(busy === 1'b0, "idle: busy stays high");
    repeat (IDLE_SETTLE_CYCLES) @(posedge clk);
    rest_edge = $realtime;
    $dumpfile(idle_vcd_path);
    $dumpvars(0, dut);
    repeat (IDLE_CYCLES) @(posedge clk);
    check(busy === 1'b0 && done === 1'b0, "a conversion while idle");
    $display("idle: idle_ns = %0.3f", ($realtime - rest_edge) / 1000.0);
  endtask

  initial begin
    dump = $value$plusargs("vcd=%s", vcd_path);
    idle_dump = $value$plusargs("idle_vcd=%s", idle_vcd_path);
    check(!(dump && idle_dump), "both dumps asked for in one run");

    // Both rings sit at 0 V at power-up and settle high during reset. A ring
    // counter's clock gate opens its latch only while its clock is low, so a
    // ring held high from the start would leave the latch and the gated clock
    // unknown in the cell models, and the counter's flops would go unknown as
    // ring_hold releases them.
    repeat (2) @(posedge clk);
    #2000;
    sense_clk = 1'b1;
    ref_clk = 1'b1;
    repeat (2) @(posedge clk);
    #3000 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    convert("uncorrected", 20'd0, 16'd0, 1'b0, 1'b0);
    repeat (4) @(posedge clk);
    convert("corrected", C0_CORRECTED, GAIN_CORRECTED, 1'b1, 1'b1);

    // the conversion's dump ends here, so its span is the corrected conversion's
    if (idle_dump) rest();
    $display("failures = %0d", failures);
    running = 1'b0;
    $finish(0);
  end

endmodule
