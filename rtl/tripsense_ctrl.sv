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
  localparam int STOP_CYCLES = 2;

  // fixed-point widths of the correction
  localparam int HALF_WIDTH = $clog2(2 * N_FINE + 1) + 1;
  localparam int GAUGE_WIDTH = $clog2(K_FINE + 1);
  localparam int FACTOR_WIDTH = 15;
  localparam int FINE_SHIFT = $clog2(N_FINE / N_FAST);
  localparam int SCALED_WIDTH = $clog2(N_FAST + 1) + FACTOR_WIDTH;
  localparam int MULTIPLICAND_WIDTH = $clog2(4 * N_FINE) + FACTOR_WIDTH + 1;
  localparam int DENOMINATOR_WIDTH = 20 + FACTOR_WIDTH + 1;
  localparam int DIVISOR_WIDTH = DENOMINATOR_WIDTH + 1;
  localparam int DIVIDEND_WIDTH = DIVISOR_WIDTH + HALF_WIDTH;
  localparam int HORNER_STEPS = 11;
  localparam int DIVIDE_LAST = 7;

  localparam logic signed [15:0] GAIN_ONE = 16'sd16384;
  localparam logic [FACTOR_WIDTH:0] FACTOR_ONE = 16'd16384;
  localparam logic [HALF_WIDTH-1:0] HALF_ALL = '1;

  typedef enum logic [2:0] {
    IDLE,
    START,
    ARM,
    RUN,
    DONE,
    STOP
  } state_t;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // host side
  state_t             state;
  logic [3:0]         step;
  logic               start_last;
  logic               start_pending;
  logic               mode_q;
  logic [15:0]        setpoint_q;
  logic [4:0]         hyst_q;
  logic               start_edge;
  logic [4:0]         hyst_clamped;

  assign start_edge = start & ~start_last;
  // a code below the window is below 32, so the clamped window keeps five bits
  assign hyst_clamped = ({11'd0, hyst_q} > setpoint_q) ? setpoint_q[4:0] : hyst_q;

  // ring-side settings and controls
  logic [15:0]            hi_last;
  logic [15:0]            lo_last;
  logic [GAUGE_WIDTH-1:0] gauge_last;
  logic                   hi_zero;
  logic                   lo_zero;
  logic                   ring_hold;
  logic                   ring_live;
  logic                   clear_marks;
  logic                   preset_hi;
  logic                   preset_lo;
  logic [1:0]             t_d_sync;
  logic                   gauge_full;
  logic [1:0]             gauge_sync;

  // correction, clk side
  logic [20:0]                   c0_q;
  logic                          correction_on;
  logic [FACTOR_WIDTH-1:0]       factor_a;
  logic [FACTOR_WIDTH-1:0]       factor_b;
  logic [SCALED_WIDTH-1:0]       scaled;
  logic [MULTIPLICAND_WIDTH-1:0] multiplicand;
  logic [DIVIDEND_WIDTH-1:0]     dividend;
  logic [DENOMINATOR_WIDTH-1:0]  denominator;
  logic [15:0]                   clock_count;
  logic [3:0]                    divide_step;
  logic                          divide_over;
  logic [HALF_WIDTH-1:0]         target_half;
  logic                          target_request;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      step          <= '0;
      start_last    <= 1'b1;
      start_pending <= 1'b0;
      mode_q        <= 1'b0;
      setpoint_q    <= '0;
      hyst_q        <= '0;
      hi_last       <= '0;
      lo_last       <= '0;
      gauge_last    <= '0;
      hi_zero       <= 1'b0;
      lo_zero       <= 1'b0;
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
      start_last <= start;
      done       <= 1'b0;
      step       <= step + 4'd1;

      // take the request whenever a start edge is accepted
      if (start_edge && (state == IDLE || state == STOP)) begin
        mode_q     <= mode;
        setpoint_q <= setpoint;
        hyst_q     <= hyst;
      end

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
          hi_last    <= setpoint_q - 16'd1;
          // M - H' - 1 in one add, as a subtract and a decrement in series
          // miss the clk period at the slow corner
          lo_last    <= setpoint_q + {11'h7ff, ~hyst_clamped};
          gauge_last <= mode_q ? GAUGE_WIDTH'(K_FINE - 1) : GAUGE_WIDTH'(K_FAST - 1);
          hi_zero    <= setpoint_q == 16'd0;
          lo_zero    <= {11'd0, hyst_q} >= setpoint_q;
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

  // t_d and the K-th reference edge cross from the rings into clk
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      t_d_sync   <= 2'b00;
      gauge_sync <= 2'b00;
    end else begin
      t_d_sync   <= {t_d_sync[0], t_d};
      gauge_sync <= {gauge_sync[0], gauge_full};
    end

  // supply correction, clk side
  logic                          accept;
  logic signed [15:0]            gain_chosen;
  logic                          horner;
  logic                          counting;
  logic                          dividing;
  logic [19:0]                   c0_chosen;
  logic [2:0]                    digit_next;
  logic                          digit_one;
  logic                          digit_two;
  logic                          digit_negative;
  logic [MULTIPLICAND_WIDTH:0]   multiplicand_times;
  logic [FACTOR_WIDTH:0]         factor_times;
  logic [DIVIDEND_WIDTH-1:0]     dividend_addend;
  logic [DENOMINATOR_WIDTH-1:0]  denominator_addend;
  logic [FACTOR_WIDTH-1:0]       factor_chosen;
  logic [SCALED_WIDTH-1:0]       scaled_next;
  logic [MULTIPLICAND_WIDTH-1:0] multiplicand_next;
  logic [DIVIDEND_WIDTH-1:0]     dividend_sum;
  logic [DENOMINATOR_WIDTH-1:0]  denominator_sum;
  logic [DIVIDEND_WIDTH-1:0]     divided_one_bit;
  logic [DIVIDEND_WIDTH-1:0]     divided_two_bits;
  logic [DIVISOR_WIDTH-1:0]      divisor;
  logic [DIVISOR_WIDTH+1:0]      divisor_triple;
  logic [HALF_WIDTH-1:0]         quotient;

  if (N_FINE != N_FAST << FINE_SHIFT) begin : fine_count_check
    $error("N_FINE must be N_FAST times a power of two");
  end

  // The functions assign their own names, because Yosys's Verilog reader has no
  // return statement and its SystemVerilog reader takes no flop with both an
  // asynchronous clear and preset, such as t_a_hi and t_a_lo.

  // one quotient bit: 2·P plus the next dividend bit against V
  function automatic logic [DIVIDEND_WIDTH-1:0] divide_bit(logic [DIVIDEND_WIDTH-1:0] partial,
                                                           logic [DIVISOR_WIDTH-1:0] by);
    logic [DIVISOR_WIDTH:0]   shifted;
    logic [DIVISOR_WIDTH+1:0] difference;
    shifted = partial[DIVIDEND_WIDTH-1:HALF_WIDTH-1];
    difference = {1'b0, shifted} - {2'b00, by};
    if (difference[DIVISOR_WIDTH+1])
      divide_bit = {shifted[DIVISOR_WIDTH-1:0], partial[HALF_WIDTH-2:0], 1'b0};
    else
      divide_bit = {difference[DIVISOR_WIDTH-1:0], partial[HALF_WIDTH-2:0], 1'b1};
  endfunction

  // two quotient bits: 4·P plus the next two dividend bits against V, 2·V and 3·V
  // side by side, so a cycle holds one subtract and a selection
  function automatic logic [DIVIDEND_WIDTH-1:0] divide_two_bits(logic [DIVIDEND_WIDTH-1:0] partial,
                                                                logic [DIVISOR_WIDTH-1:0] by,
                                                                logic [DIVISOR_WIDTH+1:0] by_triple);
    logic [DIVISOR_WIDTH+1:0] shifted;
    logic [DIVISOR_WIDTH+2:0] once;
    logic [DIVISOR_WIDTH+2:0] twice;
    logic [DIVISOR_WIDTH+2:0] thrice;
    shifted = partial[DIVIDEND_WIDTH-1:HALF_WIDTH-2];
    once = {1'b0, shifted} - {3'b000, by};
    twice = {1'b0, shifted} - {2'b00, by, 1'b0};
    thrice = {1'b0, shifted} - {1'b0, by_triple};
    if (!thrice[DIVISOR_WIDTH+2])     divide_two_bits = {thrice[DIVISOR_WIDTH-1:0], partial[HALF_WIDTH-3:0], 2'd3};
    else if (!twice[DIVISOR_WIDTH+2]) divide_two_bits = {twice[DIVISOR_WIDTH-1:0], partial[HALF_WIDTH-3:0], 2'd2};
    else if (!once[DIVISOR_WIDTH+2])  divide_two_bits = {once[DIVISOR_WIDTH-1:0], partial[HALF_WIDTH-3:0], 2'd1};
    else                              divide_two_bits = {shifted[DIVISOR_WIDTH-1:0], partial[HALF_WIDTH-3:0], 2'd0};
  endfunction

  assign accept = start_edge && (state == IDLE || state == STOP);
  assign gain_chosen = flag ? gain_release : gain_set;
  assign counting = state == RUN && !gauge_sync[1] && clock_count != 16'hffff;
  assign dividing = state == RUN && gauge_sync[1] && correction_on && divide_step <= 4'(DIVIDE_LAST);

  // N_FAST·b in START and N_FAST·a in ARM, each then shifted to 4·N and added to the other factor
  assign factor_chosen = state == START ? factor_b : factor_a;
  assign scaled_next = SCALED_WIDTH'(N_FAST * factor_chosen);
  assign multiplicand_next = MULTIPLICAND_WIDTH'({scaled, 2'd0} << (mode_q ? FINE_SHIFT : 0))
                           + MULTIPLICAND_WIDTH'(step == 4'd0 ? factor_a : factor_b);

  // Radix-4 Booth digits of C0 with two zeros above and one below, most
  // significant first, from -2 to 2, so that no step needs three times a
  // multiplicand; a negative digit adds the complement and a carry, and each
  // digit is decoded into flops the step before it is used
  assign c0_chosen = flag ? c0_release : c0_set;
  assign digit_next = accept ? {2'b00, c0_chosen[19]} : c0_q[20:18];
  assign multiplicand_times = digit_one ? {1'b0, multiplicand} : digit_two ? {multiplicand, 1'b0} : '0;
  assign factor_times = digit_one ? {1'b0, factor_a} : digit_two ? {factor_a, 1'b0} : '0;

  // one adder each for the Horner steps and the count
  always_comb begin
    if (horner) begin
      dividend_addend = DIVIDEND_WIDTH'(multiplicand_times);
      denominator_addend = DENOMINATOR_WIDTH'(factor_times);
      if (digit_negative) begin
        dividend_addend = ~dividend_addend;
        denominator_addend = ~denominator_addend;
      end
    end else begin
      dividend_addend = DIVIDEND_WIDTH'({multiplicand, 4'd0});
      denominator_addend = DENOMINATOR_WIDTH'({factor_b, 4'd0});
    end
  end
  assign dividend_sum = (horner ? {dividend[DIVIDEND_WIDTH-3:0], 2'b00} : dividend)
                      + dividend_addend + DIVIDEND_WIDTH'(horner & digit_negative);
  assign denominator_sum = (horner ? {denominator[DENOMINATOR_WIDTH-3:0], 2'b00} : denominator)
                         + denominator_addend + DENOMINATOR_WIDTH'(horner & digit_negative);

  assign divisor = {denominator, 1'b0};
  assign divided_one_bit = divide_bit(dividend, divisor);
  assign divided_two_bits = divide_two_bits(dividend, divisor, divisor_triple);
  assign quotient = divided_two_bits[HALF_WIDTH-1:0];

  // The dividend takes c0·(4·N·(1 + g) + (1 - g)) and the denominator c0·(1 - g)
  // in ARM, then each counted cycle adds 16·(4·N·(1 - g) + (1 + g)) and 16·(1 + g).
  // The dividend, 4·N·numerator + denominator, is then divided in place by twice
  // the denominator, one quotient bit in the first cycle while 3·V is formed and
  // two in each of the seven after, and the quotient is N' in half counts,
  // rounded half up.
  // These registers are written before use in every conversion and have no reset.
  // horner is a flop of its own, as it selects the operands of both adders.
  always_ff @(posedge clk) begin
    horner <= state == ARM && step < 4'(HORNER_STEPS);
    if (accept || horner) begin
      digit_one      <= digit_next[1] ^ digit_next[0];
      digit_two      <= (digit_next[2] & ~digit_next[1] & ~digit_next[0]) | (~digit_next[2] & digit_next[1] & digit_next[0]);
      digit_negative <= digit_next[2] & ~(digit_next[1] & digit_next[0]);
    end
    if (accept) begin
      c0_q     <= {c0_chosen, 1'b0};
      factor_a <= FACTOR_WIDTH'(FACTOR_ONE - 16'(gain_chosen));
      factor_b <= FACTOR_WIDTH'(FACTOR_ONE + 16'(gain_chosen));
    end
    if ((state == START && step == 4'(START_CYCLES - 1)) || (state == ARM && step == 4'd1))
      scaled <= scaled_next;
    if (state == ARM && (step == 4'd0 || step == 4'(ARM_CYCLES - 1)))
      multiplicand <= multiplicand_next;
    if (state == ARM && step == 4'd0) begin
      dividend    <= '0;
      denominator <= '0;
    end
    if (horner || counting) begin
      dividend    <= dividend_sum;
      denominator <= denominator_sum;
    end
    if (horner)
      c0_q <= {c0_q[18:0], 2'b00};
    if (dividing) begin
      dividend <= divide_step == 4'd0 ? divided_one_bit : divided_two_bits;
      if (divide_step == 4'd0) divisor_triple <= {divisor, 1'b0} + {1'b0, divisor};
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      correction_on  <= 1'b0;
      clock_count    <= '0;
      divide_step    <= '0;
      divide_over    <= 1'b0;
      target_half    <= '1;
      target_request <= 1'b0;
    end else begin
      if (accept)
        correction_on <= c0_chosen != '0 && gain_chosen > -GAIN_ONE && gain_chosen < GAIN_ONE;

      if (state == START && step == 4'd0) begin
        clock_count    <= '0;
        divide_step    <= '0;
        divide_over    <= 1'b0;
        target_request <= 1'b0;
      end
      if (state == START && step == 4'(START_CYCLES - 1))
        target_half <= correction_on ? HALF_ALL : mode_q ? HALF_WIDTH'(2 * N_FINE) : HALF_WIDTH'(2 * N_FAST);

      // count to the K-th reference edge, then divide
      if (counting) clock_count <= clock_count + 16'd1;
      if (dividing) begin
        divide_step <= divide_step + 4'd1;
        if (divide_step == 4'd0) divide_over <= dividend[DIVIDEND_WIDTH-1:HALF_WIDTH] >= divisor;
        if (divide_step == 4'(DIVIDE_LAST))
          target_half <= divide_over ? HALF_ALL : {quotient[HALF_WIDTH-1:1], quotient[0] | (quotient[HALF_WIDTH-1:1] == '0)};
      end
      if (state == RUN && divide_step == 4'(DIVIDE_LAST + 1)) target_request <= 1'b1;
    end

  // sense_clk domain, both edges
  // The ring rests high and its first edge after sense_en is a fall, so after the
  // r-th rise the half count is 2r and after the f-th fall it is 2f - 1. Each edge
  // compares its own counter, and t_d is the OR of two set-only flops.
  // target_half and correction_on cross from clk as static values: target_half is
  // written in START or before target_request, and the sense side reads it only
  // when the correction is off or the request has passed target_sync
  logic [HALF_WIDTH-1:0] rise_count;
  logic [HALF_WIDTH-1:0] fall_count;
  logic [HALF_WIDTH-1:0] rise_last;
  logic [HALF_WIDTH-1:0] fall_last;
  logic                  rise_reached;
  logic                  fall_reached;
  logic                  t_d_rise;
  logic                  t_d_fall;
  logic [1:0]            target_sync;
  logic                  target_ready;
  logic                  target_valid;

  // the synchronised request selects between two finished compares, so its path
  // into the falling-edge flop, half a sense period long, is one gate
  assign target_ready = target_sync[1];
  assign target_valid = ~correction_on | target_ready;
  assign rise_last = (target_half - 1'b1) >> 1;
  assign fall_last = target_half >> 1;
  assign rise_reached = target_valid ? rise_count >= rise_last : rise_count >= HALF_ALL >> 1;
  assign fall_reached = target_valid ? fall_count >= fall_last : fall_count >= HALF_ALL >> 1;

  always_ff @(posedge sense_clk or posedge ring_hold)
    if (ring_hold) target_sync <= 2'b00;
    else           target_sync <= {target_sync[0], target_request};

  // each counter holds on its own edge's flop, so no path crosses into it from the other edge
  always_ff @(posedge sense_clk or posedge ring_hold)
    if (ring_hold)      rise_count <= '0;
    else if (!t_d_rise) rise_count <= rise_count + 1'b1;

  always_ff @(negedge sense_clk or posedge ring_hold)
    if (ring_hold)      fall_count <= '0;
    else if (!t_d_fall) fall_count <= fall_count + 1'b1;

  // ring_live is a copy of ~ring_hold for the set terms, so a stray edge while
  // the counters are held cannot set a mark; it changes only while the rings
  // are stopped or after t_d, so it needs no synchroniser
  always_ff @(posedge sense_clk or posedge clear_marks)
    if (clear_marks)                   t_d_rise <= 1'b0;
    else if (ring_live && rise_reached) t_d_rise <= 1'b1;

  always_ff @(negedge sense_clk or posedge clear_marks)
    if (clear_marks)                   t_d_fall <= 1'b0;
    else if (ring_live && fall_reached) t_d_fall <= 1'b1;

  assign t_d = t_d_rise | t_d_fall;

  // EOC1 stops the sensing ring as t_d rises, without waiting for clk
  assign sense_en = ref_en & ~t_d;

  // ref_clk domain
  // hi_last, lo_last and gauge_last cross from clk as static values: they are
  // written in START and ring_hold keeps the counters in reset until ARM ends
  logic [15:0]            mark_count;
  logic [GAUGE_WIDTH-1:0] gauge_count;

  always_ff @(posedge ref_clk or posedge ring_hold)
    if (ring_hold)    mark_count <= '0;
    else if (!t_a_hi) mark_count <= mark_count + 16'd1;

  always_ff @(posedge ref_clk or posedge clear_marks or posedge preset_hi)
    if (clear_marks)                             t_a_hi <= 1'b0;
    else if (preset_hi)                          t_a_hi <= 1'b1;
    else if (ring_live && mark_count == hi_last) t_a_hi <= 1'b1;

  always_ff @(posedge ref_clk or posedge clear_marks or posedge preset_lo)
    if (clear_marks)                             t_a_lo <= 1'b0;
    else if (preset_lo)                          t_a_lo <= 1'b1;
    else if (ring_live && mark_count == lo_last) t_a_lo <= 1'b1;

  // the gauge counts K edges whatever the set point, as the mark counter stops at M
  always_ff @(posedge ref_clk or posedge ring_hold)
    if (ring_hold)        gauge_count <= '0;
    else if (!gauge_full) gauge_count <= gauge_count + 1'b1;

  always_ff @(posedge ref_clk or posedge clear_marks)
    if (clear_marks)                                 gauge_full <= 1'b0;
    else if (ring_live && gauge_count == gauge_last) gauge_full <= 1'b1;

endmodule
