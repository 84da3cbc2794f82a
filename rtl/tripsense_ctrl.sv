module tripsense_ctrl #(
  parameter int N_FAST = 208,
  parameter int N_FINE = 32 * N_FAST,
  parameter int K_FAST = 48,
  parameter int K_FINE = 32 * K_FAST
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               mode,
  input  logic [15:0]        setpoint,
  input  logic [4:0]         hyst,
  input  logic [19:0]        c0_set,
  input  logic [19:0]        c0_release,
  // two's complement, taken signed through gain_chosen, since the netlist
  // reader of OpenROAD takes no signed port
  input  logic [15:0]        gain_set,
  input  logic [15:0]        gain_release,
  output logic               flag,
  output logic               busy,
  output logic               done,
  output logic [15:0]        ref_count,

  input  logic               sense_clk,
  input  logic               ref_clk,
  input  logic               q_lo,
  input  logic               q_hi,
  output logic               bias_en,
  output logic               sense_en,
  output logic               ref_en,
  output logic               t_d,
  output logic               t_a_lo,
  output logic               t_a_hi
);

  localparam int START_CYCLES = 2;
  localparam int ARM_CYCLES = 12;
  // The bias stays on for six cycles after ref_en falls, because the starved
  // reference ring gives its draining edge up to half a period later, 31 ns at
  // ss_cold, and without bias that edge can land in the next conversion's ARM.
  localparam int STOP_CYCLES = 6;

  // The functions assign their own names, because Yosys's Verilog reader has no
  // return statement and its SystemVerilog reader takes no flop with both an
  // asynchronous clear and preset, such as t_a_hi and t_a_lo.

  function automatic int set_bits(int value);
    set_bits = 0;
    for (int b = 0; b < 32; b++)
      if (value[b]) set_bits = set_bits + 1;
  endfunction

  // position of the index-th set bit of value, counted from the top
  function automatic int set_bit(int value, int index);
    int seen;
    seen = 0;
    set_bit = 0;
    for (int b = 31; b >= 0; b--)
      if (value[b]) begin
        if (seen == index) set_bit = b;
        seen = seen + 1;
      end
  endfunction

  // fixed-point widths of the correction
  localparam int HALF_WIDTH = $clog2(2 * N_FINE + 1) + 1;
  localparam int GAUGE_WIDTH = $clog2(K_FINE + 1);
  localparam int FINE_SHIFT = $clog2(N_FINE / N_FAST);
  localparam int SUM_WIDTH = 21;
  localparam int PRODUCT_WIDTH = 37;
  localparam int DENOMINATOR_WIDTH = 36;
  localparam int DIVISOR_WIDTH = DENOMINATOR_WIDTH + 1;
  localparam int REMAINDER_WIDTH = DIVISOR_WIDTH + 1;
  localparam int DIVIDEND_WIDTH = REMAINDER_WIDTH + HALF_WIDTH;
  localparam int LOW_WIDTH = 4;

  // burst schedule, in clk cycles after the synchronised K-th reference edge
  localparam int SCALE_TERMS = set_bits(N_FAST);
  localparam int STEP_DIFFERENCE = 0;
  localparam int STEP_SUM = 1;
  localparam int STEP_PRODUCT = 2;
  localparam int PRODUCT_STEPS = 8;
  localparam int STEP_DENOMINATOR = STEP_PRODUCT + PRODUCT_STEPS;
  localparam int STEP_NUMERATOR = STEP_DENOMINATOR + 1;
  localparam int STEP_SCALE = STEP_NUMERATOR + 1;
  localparam int STEP_OVER = STEP_SCALE + SCALE_TERMS;
  localparam int STEP_DIVIDE = STEP_OVER + 1;
  localparam int STEP_RESULT = STEP_DIVIDE + HALF_WIDTH;
  localparam int STEP_REQUEST = STEP_RESULT + 1;
  localparam int BURST_WIDTH = $clog2(STEP_REQUEST + 2);

  localparam logic [HALF_WIDTH-1:0] HALF_ALL = '1;

  typedef enum logic [2:0] {
    IDLE,
    START,
    ARM,
    RUN,
    DONE,
    STOP
  } state_t;

  if (N_FINE != N_FAST << FINE_SHIFT) begin : fine_count_check
    $error("N_FINE must be N_FAST times a power of two");
  end

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // start detector and synchronisers, on clk itself
  // t_d and the K-th reference edge cross from the rings into clk
  logic       start_last;
  logic [1:0] t_d_sync;
  logic [1:0] gauge_sync;
  logic       gauge_full;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_last <= 1'b1;
      t_d_sync   <= 2'b00;
      gauge_sync <= 2'b00;
    end else begin
      start_last <= start;
      t_d_sync   <= {t_d_sync[0], t_d};
      gauge_sync <= {gauge_sync[0], gauge_full};
    end

  // clock gates of the register groups
  state_t state;
  logic [3:0] step;
  logic   start_edge;
  logic   accept;
  logic   counting;
  logic   burst;
  logic   correction_on;
  logic [BURST_WIDTH-1:0] burst_step;
  logic   open_settings;
  logic   open_state;
  logic   open_count;
  logic   open_burst;
  logic   clk_settings;
  logic   clk_state;
  logic   clk_count;
  logic   clk_burst;
  logic [15:0] clock_count;
  logic [LOW_WIDTH-1:0] count_low;
  logic [15-LOW_WIDTH:0] count_high;
  logic   open_count_high;
  logic   clk_count_high;

  assign start_edge = start & ~start_last;
  assign accept = start_edge && (state == IDLE || state == STOP);
  assign counting = state == RUN && !gauge_sync[1] && clock_count != 16'hffff;
  assign burst = state == RUN && gauge_sync[1] && correction_on && burst_step <= BURST_WIDTH'(STEP_REQUEST);

  // The state group rests in IDLE and in RUN until t_d is synchronised. Every
  // gate stays open while reset_n is low, so that a simulator whose reset_n
  // starts at 0, with no falling edge, still clocks the reset values in.
  assign open_settings = accept || !reset_n;
  assign open_state = accept || (state != IDLE && state != RUN) || (state == RUN && t_d_sync[1]) || !reset_n;
  assign open_count = (state == START && step == '0) || counting || !reset_n;
  assign open_count_high = (state == START && step == '0) || (counting && &count_low) || !reset_n;
  assign open_burst = state == START || burst || !reset_n;

  sky130_fd_sc_hd__dlclkp_1 settings_gate (.CLK(clk), .GATE(open_settings), .GCLK(clk_settings));
  sky130_fd_sc_hd__dlclkp_1 state_gate (.CLK(clk), .GATE(open_state), .GCLK(clk_state));
  sky130_fd_sc_hd__dlclkp_1 count_gate (.CLK(clk), .GATE(open_count), .GCLK(clk_count));
  // gates inside a group's own gate, so their latches rest with it
  sky130_fd_sc_hd__dlclkp_1 count_high_gate (.CLK(clk_count), .GATE(open_count_high), .GCLK(clk_count_high));
  sky130_fd_sc_hd__dlclkp_1 burst_gate (.CLK(clk), .GATE(open_burst), .GCLK(clk_burst));

  // settings, taken at an accepted start
  // The flag is final by then, so the pair is that of the mark that decides.
  logic        mode_q;
  logic [15:0] setpoint_q;
  logic [4:0]  hyst_q;
  logic [19:0] c0_q;
  logic signed [15:0] gain_q;
  logic [19:0] c0_chosen;
  logic signed [15:0] gain_chosen;
  logic        gain_inside;

  assign c0_chosen = flag ? c0_release : c0_set;
  assign gain_chosen = flag ? gain_release : gain_set;

  // g inside (-1, 1) is a top pair of 00, or of 11 with the rest not all zero
  assign gain_inside = gain_chosen[15:14] == 2'b00 || (gain_chosen[15:14] == 2'b11 && gain_chosen[13:0] != '0);

  always_ff @(posedge clk_settings or negedge reset_n)
    if (!reset_n) correction_on <= 1'b0;
    else          correction_on <= c0_chosen != '0 && gain_inside;

  // written at every accepted start before use, so no reset
  always_ff @(posedge clk_settings) begin
    mode_q     <= mode;
    setpoint_q <= setpoint;
    hyst_q     <= hyst;
    c0_q       <= c0_chosen;
    gain_q     <= gain_chosen;
  end

  // marks of the ring counters, static while the rings run
  // a code below the window is below 32, so the clamped window keeps five bits
  logic                   setpoint_small;
  logic [4:0]             hyst_clamped;
  logic [15:0]            release_code;
  logic [GAUGE_WIDTH-1:0] gauge_last;
  logic                   hi_zero;
  logic                   lo_zero;

  assign setpoint_small = setpoint_q[15:5] == '0;
  assign hyst_clamped = (setpoint_small && hyst_q > setpoint_q[4:0]) ? setpoint_q[4:0] : hyst_q;
  assign release_code = setpoint_q - {11'd0, hyst_clamped};
  assign gauge_last = mode_q ? GAUGE_WIDTH'(K_FINE - 1) : GAUGE_WIDTH'(K_FAST - 1);
  assign hi_zero = setpoint_q == 16'd0;
  assign lo_zero = setpoint_small && hyst_q >= setpoint_q[4:0];

  // conversion sequence
  logic       start_pending;
  logic       ring_hold;
  logic       ring_live;
  logic       clear_marks;
  logic       preset_hi;
  logic       preset_lo;

  always_ff @(posedge clk_state or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      step          <= '0;
      start_pending <= 1'b0;
      busy          <= 1'b0;
      done          <= 1'b0;
      flag          <= 1'b0;
      ref_count     <= '0;
      bias_en       <= 1'b0;
      ref_en        <= 1'b0;
      ring_hold     <= 1'b1;
      ring_live     <= 1'b0;
      clear_marks   <= 1'b1;
      preset_hi     <= 1'b0;
      preset_lo     <= 1'b0;
    end else begin
      done <= 1'b0;
      step <= step + 4'd1;

      case (state)
        IDLE: begin
          if (start_edge) begin
            state       <= START;
            step        <= '0;
            busy        <= 1'b1;
            clear_marks <= 1'b1;
            preset_hi   <= 1'b0;
            preset_lo   <= 1'b0;
          end
        end

        START: begin
          if (step == 4'(START_CYCLES - 1)) begin
            state       <= ARM;
            step        <= '0;
            clear_marks <= 1'b0;
            bias_en     <= 1'b1;
          end
        end

        // counters leave reset with the rings still stopped, one cycle before RUN
        ARM: begin
          if (step == 4'(ARM_CYCLES - 2)) begin
            ring_hold <= 1'b0;
            ring_live <= 1'b1;
            preset_hi <= hi_zero;
            preset_lo <= lo_zero;
          end
          if (step == 4'(ARM_CYCLES - 1)) begin
            state  <= RUN;
            ref_en <= 1'b1;
          end
        end

        // q_lo and q_hi settled at the t_d edge, at least two clk cycles before
        // this read, so they are taken without a synchroniser
        RUN: begin
          if (t_d_sync[1]) begin
            state     <= DONE;
            ref_en    <= 1'b0;
            ring_hold <= 1'b1;
            ring_live <= 1'b0;
            flag      <= q_hi | (flag & q_lo);
            ref_count <= gauge_sync[1] ? clock_count : 16'hffff;
          end
        end

        DONE: begin
          state <= STOP;
          step  <= '0;
        end

        // a start edge in STOP is kept and begins the next conversion at once
        STOP: begin
          if (start_edge) start_pending <= 1'b1;
          if (step == 4'(STOP_CYCLES - 2)) begin
            bias_en <= 1'b0;
            done    <= 1'b1;
          end
          if (step == 4'(STOP_CYCLES - 1)) begin
            start_pending <= 1'b0;
            if (start_edge || start_pending) begin
              state       <= START;
              step        <= '0;
              clear_marks <= 1'b1;
              preset_hi   <= 1'b0;
              preset_lo   <= 1'b0;
            end else begin
              state <= IDLE;
              busy  <= 1'b0;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end

  // the count C, from the clk edge that enters RUN until the K-th reference
  // edge has passed gauge_sync, its upper bits clocked on a carry
  assign clock_count = {count_high, count_low};

  always_ff @(posedge clk_count or negedge reset_n)
    if (!reset_n)            count_low <= '0;
    else if (state == START) count_low <= '0;
    else                     count_low <= count_low + 1'b1;

  always_ff @(posedge clk_count_high or negedge reset_n)
    if (!reset_n)            count_high <= '0;
    else if (state == START) count_high <= '0;
    else                     count_high <= count_high + 1'b1;

  // correction burst
  // With G = 16384·g, the control's numerator and denominator are
  // 16384·(16·C + C0) -/+ G·(16·C - C0). G·(16·C - C0) is formed by radix-4
  // Booth steps over G, most significant digit first, the numerator as the
  // denominator less twice that product, then the dividend
  // 4·N·numerator + denominator by shifted adds over the set bits of N, and a
  // divide by twice the denominator gives N' in half counts, rounded
  // half up. 16·C - C0 waits in the dividend register and 16·C + C0 in the
  // denominator register until they are used.
  // The datapath registers are written before use in every conversion and have
  // no reset, and each is clocked only in the steps that write it.
  logic [PRODUCT_WIDTH-1:0]     product;
  logic [DENOMINATOR_WIDTH-1:0] denominator;
  logic [DIVIDEND_WIDTH-1:0]    dividend;
  logic                         divide_over;
  logic [HALF_WIDTH-1:0]        target_half;
  logic                         target_request;

  logic                         open_product;
  logic                         open_denominator;
  logic                         open_dividend;
  logic                         clk_product;
  logic                         clk_denominator;
  logic                         clk_dividend;
  logic                         loading_difference;
  logic                         loading_sum;
  logic                         multiplying;
  logic                         denominator_step;
  logic                         numerator_step;
  logic                         scaling;
  logic                         over_step;
  logic                         dividing;
  logic [19:0]                  count_scaled;
  logic signed [SUM_WIDTH-1:0]  count_difference;
  logic                         digit_one;
  logic                         digit_two;
  logic                         digit_negative;
  logic [PRODUCT_WIDTH-1:0]     digit_term;
  logic [PRODUCT_WIDTH-1:0]     product_left;
  logic [PRODUCT_WIDTH-1:0]     product_right;
  logic                         product_invert;
  logic [PRODUCT_WIDTH-1:0]     product_sum;
  logic [DIVIDEND_WIDTH-1:0]    scale_term;
  logic [DIVISOR_WIDTH-1:0]     divisor;
  logic [REMAINDER_WIDTH:0]     divide_window;
  logic                         remainder_negative;
  logic [DIVIDEND_WIDTH-1:0]    dividend_left;
  logic [DIVIDEND_WIDTH-1:0]    dividend_right;
  logic [DIVIDEND_WIDTH-1:0]    dividend_sum;
  logic                         divide_borrow;
  logic                         early_write;
  logic [DIVIDEND_WIDTH-1:0]    early_value;
  logic [DIVIDEND_WIDTH-1:0]    dividend_next;
  logic [HALF_WIDTH-1:0]        quotient;

  // The step's operations, the Booth digit and the shift of a scale term are
  // decoded into flops one step ahead, so each adder's operands are selected
  // straight from flops.
  function automatic logic [7:0] phase_of(logic [BURST_WIDTH-1:0] at);
    phase_of = {at == BURST_WIDTH'(STEP_DIFFERENCE),
                at == BURST_WIDTH'(STEP_SUM),
                at >= BURST_WIDTH'(STEP_PRODUCT) && at < BURST_WIDTH'(STEP_DENOMINATOR),
                at == BURST_WIDTH'(STEP_DENOMINATOR),
                at == BURST_WIDTH'(STEP_NUMERATOR),
                at >= BURST_WIDTH'(STEP_SCALE) && at < BURST_WIDTH'(STEP_OVER),
                at == BURST_WIDTH'(STEP_OVER),
                at >= BURST_WIDTH'(STEP_DIVIDE) && at < BURST_WIDTH'(STEP_RESULT)};
  endfunction

  // Booth digit from -2 to 2, g's bits 2i+1 down to 2i-1, as two, one and negative
  function automatic logic [2:0] digit_of(logic [BURST_WIDTH-1:0] at, logic [15:0] gain);
    logic [2:0] index;
    logic [2:0] bits;
    index = 3'(BURST_WIDTH'(STEP_DENOMINATOR - 1) - at);
    bits = 3'({gain, 1'b0} >> {index, 1'b0});
    digit_of = {(bits[2] & ~bits[1] & ~bits[0]) | (~bits[2] & bits[1] & bits[0]),
                bits[1] ^ bits[0],
                bits[2] & ~(bits[1] & bits[0])};
  endfunction

  // one flag for each set bit of N in each mode, so the mode selects no shift
  function automatic logic [2*SCALE_TERMS-1:0] term_of(logic [BURST_WIDTH-1:0] at, logic fine);
    for (int j = 0; j < SCALE_TERMS; j++) begin
      term_of[j] = !fine && at == BURST_WIDTH'(STEP_SCALE + j);
      term_of[SCALE_TERMS + j] = fine && at == BURST_WIDTH'(STEP_SCALE + j);
    end
  endfunction

  logic [BURST_WIDTH-1:0] burst_next;
  logic [7:0]             phase;
  logic [2*SCALE_TERMS-1:0] scale_select;

  assign burst_next = state == START ? '0 : burst_step + 1'b1;
  assign {loading_difference, loading_sum, multiplying, denominator_step, numerator_step, scaling, over_step, dividing} = phase;

  assign open_product = burst && (loading_difference || multiplying || numerator_step);
  assign open_denominator = burst && (loading_sum || denominator_step);
  assign open_dividend = burst && (loading_difference || numerator_step || scaling || dividing);

  sky130_fd_sc_hd__dlclkp_1 product_gate (.CLK(clk_burst), .GATE(open_product), .GCLK(clk_product));
  sky130_fd_sc_hd__dlclkp_1 denominator_gate (.CLK(clk_burst), .GATE(open_denominator), .GCLK(clk_denominator));
  sky130_fd_sc_hd__dlclkp_1 dividend_gate (.CLK(clk_burst), .GATE(open_dividend), .GCLK(clk_dividend));

  assign count_scaled = {clock_count, 4'd0};
  assign count_difference = dividend[SUM_WIDTH-1:0];

  assign digit_term = digit_two ? PRODUCT_WIDTH'({{(PRODUCT_WIDTH - SUM_WIDTH - 1){count_difference[SUM_WIDTH-1]}}, count_difference, 1'b0})
                    : digit_one ? PRODUCT_WIDTH'({{(PRODUCT_WIDTH - SUM_WIDTH){count_difference[SUM_WIDTH-1]}}, count_difference})
                    : '0;

  // one adder for the count's sum and difference, the product, the denominator and the numerator
  always_comb begin
    product_left = PRODUCT_WIDTH'(count_scaled);
    product_right = PRODUCT_WIDTH'(c0_q);
    product_invert = loading_difference;
    if (multiplying) begin
      product_left = {product[PRODUCT_WIDTH-3:0], 2'b00};
      product_right = digit_term;
      product_invert = digit_negative;
    end else if (denominator_step) begin
      product_left = PRODUCT_WIDTH'({denominator[SUM_WIDTH-1:0], 14'd0});
      product_right = product;
      product_invert = 1'b0;
    end else if (numerator_step) begin
      product_left = PRODUCT_WIDTH'(denominator);
      product_right = {product[PRODUCT_WIDTH-2:0], 1'b0};
      product_invert = 1'b1;
    end
  end
  assign product_sum = product_left + (product_invert ? ~product_right : product_right) + PRODUCT_WIDTH'(product_invert);

  always_comb begin
    scale_term = '0;
    for (int j = 0; j < SCALE_TERMS; j++) begin
      if (scale_select[j])
        scale_term = scale_term | DIVIDEND_WIDTH'(product[DENOMINATOR_WIDTH-1:0]) << (set_bit(N_FAST, j) + 2);
      if (scale_select[SCALE_TERMS + j])
        scale_term = scale_term | DIVIDEND_WIDTH'(product[DENOMINATOR_WIDTH-1:0]) << (set_bit(N_FAST, j) + 2 + FINE_SHIFT);
    end
  end

  // one adder for the shifted adds, the overflow test and the divide
  // The divide is non-restoring: each step takes 2·R plus the next dividend
  // bit and subtracts V while R is not negative or adds V while it is, and
  // shifts in 1 for a result that is not negative. Those bits are the
  // quotient of the restoring divide, so the borrow selects only the next
  // step's operation and never the register's input. R lies in [-V, V) and
  // takes one bit more than V.
  assign divisor = {denominator, 1'b0};
  assign divide_window = dividend[DIVIDEND_WIDTH-1:HALF_WIDTH-1];
  // The overflow test compares the divide's window with 2·V, which is the
  // dividend's upper part against V, so the left operand has two sources.
  assign dividend_left = scaling ? dividend : {{(DIVIDEND_WIDTH - REMAINDER_WIDTH - 1){divide_window[REMAINDER_WIDTH]}}, divide_window};
  assign dividend_right = scaling ? scale_term
                        : over_step ? ~{{(DIVIDEND_WIDTH - DIVISOR_WIDTH - 1){1'b0}}, divisor, 1'b0}
                        : remainder_negative ? {{(DIVIDEND_WIDTH - DIVISOR_WIDTH){1'b0}}, divisor}
                        : ~{{(DIVIDEND_WIDTH - DIVISOR_WIDTH){1'b0}}, divisor};
  assign dividend_sum = dividend_left + dividend_right + {{(DIVIDEND_WIDTH - 1){1'b0}}, !scaling && !(dividing && remainder_negative)};
  assign divide_borrow = dividend_sum[DIVIDEND_WIDTH-1];

  assign early_write = loading_difference || numerator_step;
  assign early_value = loading_difference ? DIVIDEND_WIDTH'(product_sum[SUM_WIDTH-1:0]) : DIVIDEND_WIDTH'(denominator);
  assign dividend_next = early_write ? early_value
                       : scaling ? dividend_sum
                       : {dividend_sum[REMAINDER_WIDTH-1:0], dividend[HALF_WIDTH-2:0], !divide_borrow};
  assign quotient = dividend[HALF_WIDTH-1:0];

  always_ff @(posedge clk_burst) begin
    phase <= phase_of(burst_next);
    {digit_two, digit_one, digit_negative} <= digit_of(burst_next, gain_q);
    scale_select <= term_of(burst_next, mode_q);
  end

  always_ff @(posedge clk_product)
    product <= loading_difference ? '0 : product_sum;

  always_ff @(posedge clk_denominator)
    denominator <= product_sum[DENOMINATOR_WIDTH-1:0];

  always_ff @(posedge clk_dividend)
    dividend <= dividend_next;

  always_ff @(posedge clk_burst or negedge reset_n)
    if (!reset_n) begin
      burst_step     <= '0;
      divide_over    <= 1'b0;
      remainder_negative <= 1'b0;
      target_half    <= '1;
      target_request <= 1'b0;
    end else if (state == START) begin
      burst_step     <= burst_next;
      target_request <= 1'b0;
      if (step == 4'(START_CYCLES - 1))
        target_half <= correction_on ? HALF_ALL : mode_q ? HALF_WIDTH'(2 * N_FINE) : HALF_WIDTH'(2 * N_FAST);
    end else begin
      burst_step <= burst_next;
      if (over_step) divide_over <= !divide_borrow;
      remainder_negative <= dividing && divide_borrow;
      if (burst_step == BURST_WIDTH'(STEP_RESULT))
        target_half <= divide_over ? HALF_ALL : {quotient[HALF_WIDTH-1:1], quotient[0] | (quotient[HALF_WIDTH-1:1] == '0)};
      if (burst_step == BURST_WIDTH'(STEP_REQUEST))
        target_request <= 1'b1;
    end

  // sense_clk domain, both edges
  // The ring rests high and its first edge after sense_en is a fall, so the r-th
  // rise is half count 2r and the f-th fall half count 2f - 1. The rise counter
  // starts at 1 and the fall counter at 0, so each edge compares twice its own
  // count, or that plus one, with N' in half counts, and t_d is the OR of two
  // set-only flops.
  // target_half and correction_on cross from clk as static values: target_half is
  // written in START or before target_request, and the sense side reads it only
  // when the correction is off or the request has passed target_sync.
  // Each counter's upper bits are clocked only on a carry of its lower bits.
  logic [LOW_WIDTH-1:0]            rise_low;
  logic [LOW_WIDTH-1:0]            fall_low;
  logic [HALF_WIDTH-LOW_WIDTH-1:0] rise_high;
  logic [HALF_WIDTH-LOW_WIDTH-1:0] fall_high;
  logic [HALF_WIDTH-1:0]           rise_count;
  logic [HALF_WIDTH-1:0]           fall_count;
  logic                            rise_reached;
  logic                            fall_reached;
  logic                            t_d_rise;
  logic                            t_d_fall;
  logic [1:0]                      target_sync;
  logic                            target_ready;
  logic                            target_valid;
  logic                            rise_carry;
  logic                            fall_carry;
  logic                            sense_clk_n;
  logic                            clk_rise_high;
  logic                            clk_fall_high;

  assign sense_clk_n = ~sense_clk;
  assign rise_count = {rise_high, rise_low};
  assign fall_count = {fall_high, fall_low};
  assign rise_carry = ~t_d_rise & (&rise_low);
  assign fall_carry = ~t_d_fall & (&fall_low);

  sky130_fd_sc_hd__dlclkp_1 rise_high_gate (.CLK(sense_clk), .GATE(rise_carry), .GCLK(clk_rise_high));
  // The falling-edge counter's gate runs on the inverted sense_clk, whose
  // latch is open while the ring rests high, so it never holds a carry of
  // the last conversion into the first fall of the next.
  sky130_fd_sc_hd__dlclkp_1 fall_high_gate (.CLK(sense_clk_n), .GATE(fall_carry), .GCLK(clk_fall_high));

  // the synchronised request selects between two finished compares, so its path
  // into the falling-edge flop, half a sense period long, is one gate
  assign target_ready = target_sync[1];
  assign target_valid = ~correction_on | target_ready;
  assign rise_reached = target_valid ? {rise_count, 1'b0} >= {1'b0, target_half} : rise_count[HALF_WIDTH-1];
  assign fall_reached = target_valid ? {fall_count, 1'b1} >= {1'b0, target_half}
                                     : fall_count[HALF_WIDTH-1] | (&fall_count[HALF_WIDTH-2:0]);

  always_ff @(posedge sense_clk or posedge ring_hold)
    if (ring_hold) target_sync <= 2'b00;
    else           target_sync <= {target_sync[0], target_request};

  // each counter holds on its own edge's flop, so no path crosses into it from the other edge
  always_ff @(posedge sense_clk or posedge ring_hold)
    if (ring_hold)      rise_low <= LOW_WIDTH'(1);
    else if (!t_d_rise) rise_low <= rise_low + 1'b1;

  always_ff @(posedge clk_rise_high or posedge ring_hold)
    if (ring_hold) rise_high <= '0;
    else           rise_high <= rise_high + 1'b1;

  always_ff @(negedge sense_clk or posedge ring_hold)
    if (ring_hold)      fall_low <= '0;
    else if (!t_d_fall) fall_low <= fall_low + 1'b1;

  always_ff @(posedge clk_fall_high or posedge ring_hold)
    if (ring_hold) fall_high <= '0;
    else           fall_high <= fall_high + 1'b1;

  // ring_live is a copy of ~ring_hold for the set terms, so a stray edge while
  // the counters are held cannot set a mark; it changes only while the rings
  // are stopped or after t_d, so it needs no synchroniser
  always_ff @(posedge sense_clk or posedge clear_marks)
    if (clear_marks)                    t_d_rise <= 1'b0;
    else if (ring_live && rise_reached) t_d_rise <= 1'b1;

  always_ff @(negedge sense_clk or posedge clear_marks)
    if (clear_marks)                    t_d_fall <= 1'b0;
    else if (ring_live && fall_reached) t_d_fall <= 1'b1;

  assign t_d = t_d_rise | t_d_fall;

  // EOC1 stops the sensing ring as t_d rises, without waiting for clk
  assign sense_en = ref_en & ~t_d;

  // ref_clk domain
  // The marks come from the settings, which are written only at an accepted
  // start, and ring_hold keeps the counters in reset until ARM ends. The mark
  // counter starts at 1, so its count at the k-th edge is k, and it stops at
  // t_a_hi, as the gauge stops at K, each by its clock gate.
  logic [LOW_WIDTH-1:0]             mark_low;
  logic [15-LOW_WIDTH:0]            mark_high;
  logic [LOW_WIDTH-1:0]             gauge_low;
  logic [GAUGE_WIDTH-LOW_WIDTH-1:0] gauge_high;
  logic [15:0]                      mark_count;
  logic [GAUGE_WIDTH-1:0]           gauge_count;
  logic                             mark_open;
  logic                             mark_carry;
  logic                             gauge_open;
  logic                             gauge_carry;
  logic                             clk_mark_low;
  logic                             clk_mark_high;
  logic                             clk_gauge_low;
  logic                             clk_gauge_high;

  assign mark_count = {mark_high, mark_low};
  assign gauge_count = {gauge_high, gauge_low};
  assign mark_open = ~t_a_hi;
  assign mark_carry = ~t_a_hi & (&mark_low);
  assign gauge_open = ~gauge_full;
  assign gauge_carry = ~gauge_full & (&gauge_low);

  sky130_fd_sc_hd__dlclkp_1 mark_low_gate (.CLK(ref_clk), .GATE(mark_open), .GCLK(clk_mark_low));
  sky130_fd_sc_hd__dlclkp_1 mark_high_gate (.CLK(ref_clk), .GATE(mark_carry), .GCLK(clk_mark_high));
  sky130_fd_sc_hd__dlclkp_1 gauge_low_gate (.CLK(ref_clk), .GATE(gauge_open), .GCLK(clk_gauge_low));
  sky130_fd_sc_hd__dlclkp_1 gauge_high_gate (.CLK(ref_clk), .GATE(gauge_carry), .GCLK(clk_gauge_high));

  always_ff @(posedge clk_mark_low or posedge ring_hold)
    if (ring_hold) mark_low <= LOW_WIDTH'(1);
    else           mark_low <= mark_low + 1'b1;

  always_ff @(posedge clk_mark_high or posedge ring_hold)
    if (ring_hold) mark_high <= '0;
    else           mark_high <= mark_high + 1'b1;

  always_ff @(posedge ref_clk or posedge clear_marks or posedge preset_hi)
    if (clear_marks)                             t_a_hi <= 1'b0;
    else if (preset_hi)                          t_a_hi <= 1'b1;
    else if (ring_live && mark_count == setpoint_q) t_a_hi <= 1'b1;

  always_ff @(posedge ref_clk or posedge clear_marks or posedge preset_lo)
    if (clear_marks)                             t_a_lo <= 1'b0;
    else if (preset_lo)                          t_a_lo <= 1'b1;
    else if (ring_live && mark_count == release_code) t_a_lo <= 1'b1;

  // the gauge counts K edges whatever the set point, as the mark counter stops at M
  always_ff @(posedge clk_gauge_low or posedge ring_hold)
    if (ring_hold) gauge_low <= '0;
    else           gauge_low <= gauge_low + 1'b1;

  always_ff @(posedge clk_gauge_high or posedge ring_hold)
    if (ring_hold) gauge_high <= '0;
    else           gauge_high <= gauge_high + 1'b1;

  always_ff @(posedge ref_clk or posedge clear_marks)
    if (clear_marks)                                 gauge_full <= 1'b0;
    else if (ring_live && gauge_count == gauge_last) gauge_full <= 1'b1;

endmodule
