`timescale 1ps / 1ps

module tripsense_ctrl_reset_tb;

  localparam int CLK_HALF = 4000;
  localparam int SENSE_HALF = 8003;
  localparam int REF_HALF = 7001;

  logic        clk;
  logic        rst_n;
  logic        start;
  logic        mode;
  logic [15:0] setpoint;
  logic [4:0]  hyst;
  logic [19:0] c0_set;
  logic [19:0] c0_release;
  logic [15:0] gain_set;
  logic [15:0] gain_release;
  logic        sense_clk;
  logic        ref_clk;
  logic        q_lo;
  logic        q_hi;
  wire         flag, busy, done, bias_en, sense_en, ref_en, t_d, t_a_lo, t_a_hi;
  wire  [15:0] ref_count;
  wire  [24:0] outputs = {flag, busy, done, ref_count, bias_en, sense_en, ref_en, t_d, t_a_lo, t_a_hi};

  tripsense_ctrl dut (.*);

  integer      seed = 20251;
  logic [24:0] unknown = '0;
  bit         checking = 1'b0;
  bit         clocks_on = 1'b0;
  bit         rings_on = 1'b0;
  bit         scramble = 1'b0;

  // output sampling every nanosecond once reset has been applied
  always #1000 begin
    if (checking)
      for (int i = 0; i < 25; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  end

  always #CLK_HALF if (clocks_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  always #SENSE_HALF if (rings_on) sense_clk = (sense_clk === 1'b1) ? 1'b0 : 1'b1;
  always #REF_HALF if (rings_on) ref_clk = (ref_clk === 1'b1) ? 1'b0 : 1'b1;

  function automatic logic random_level();
    case ($unsigned($random(seed)) % 3)
      0:       return 1'b0;
      1:       return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  // every input but rst_n takes 0, 1 or x, changing every 1.3 ns
  always #1300 begin
    if (scramble) begin
      clk = random_level();
      start = random_level();
      mode = random_level();
      for (int i = 0; i < 16; i++) setpoint[i] = random_level();
      for (int i = 0; i < 5; i++) hyst[i] = random_level();
      for (int i = 0; i < 20; i++) c0_set[i] = random_level();
      for (int i = 0; i < 20; i++) c0_release[i] = random_level();
      for (int i = 0; i < 16; i++) gain_set[i] = random_level();
      for (int i = 0; i < 16; i++) gain_release[i] = random_level();
      sense_clk = random_level();
      ref_clk = random_level();
      q_lo = random_level();
      q_hi = random_level();
    end
  end

  task automatic define_inputs();
    scramble = 1'b0;
    clk = 1'b0;
    start = 1'b0;
    mode = 1'b0;
    setpoint = 16'($random(seed));
    hyst = 5'($random(seed));
    c0_set = 20'($random(seed));
    c0_release = 20'($random(seed));
    gain_set = 16'($random(seed));
    gain_release = 16'($random(seed));
    sense_clk = 1'b0;
    ref_clk = 1'b0;
    q_lo = 1'($random(seed));
    q_hi = 1'($random(seed));
  endtask

  task automatic one_conversion();
    @(posedge clk);
    #1000 start = 1'b1;
    @(posedge clk);
    #1000 start = 1'b0;
    rings_on = 1'b1;
    repeat (600) @(posedge clk);
    rings_on = 1'b0;
    sense_clk = 1'b0;
    ref_clk = 1'b0;
    repeat (20) @(posedge clk);
  endtask

  initial begin
    // every input at x during reset, clk first stopped, then running at x
    rst_n = 1'b0;
    {clk, start, mode, setpoint, hyst, c0_set, c0_release, gain_set, gain_release, sense_clk, ref_clk, q_lo, q_hi} = 'x;
    #1000 checking = 1'b1;
    #100000;
    clocks_on = 1'b1;
    #100000;

    // inputs defined, then release between clk edges
    clocks_on = 1'b0;
    define_inputs();
    clocks_on = 1'b1;
    #40000 rst_n = 1'b1;
    repeat (100) @(posedge clk);
    one_conversion();

    // reset again with every input random, in the middle of a conversion
    @(posedge clk);
    #1000 start = 1'b1;
    @(posedge clk);
    #1000 start = 1'b0;
    rings_on = 1'b1;
    repeat (40) @(posedge clk);
    #2500 rst_n = 1'b0;
    clocks_on = 1'b0;
    rings_on = 1'b0;
    scramble = 1'b1;
    #200000;
    define_inputs();
    clocks_on = 1'b1;
    #30000 rst_n = 1'b1;
    repeat (100) @(posedge clk);
    one_conversion();

    checking = 1'b0;
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
