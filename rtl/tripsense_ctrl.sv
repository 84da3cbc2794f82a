module tripsense_ctrl #(
  parameter int N_FAST = 208,
  parameter int N_FINE = 32 * N_FAST
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        mode,
  input  logic [15:0] setpoint,
  input  logic [4:0]  hyst,
  output logic        flag,
  output logic        busy,
  output logic        done,

  input  logic        sense_clk,
  input  logic        ref_clk,
  input  logic        q_lo,
  input  logic        q_hi,
  output logic        bias_en,
  output logic        sense_en,
  output logic        ref_en,
  output logic        t_d,
  output logic        t_a_lo,
  output logic        t_a_hi
);

  localparam int SENSE_WIDTH = $clog2(N_FINE + 1);
  localparam int START_CYCLES = 2;
  localparam int ARM_CYCLES = 12;
  localparam int STOP_CYCLES = 2;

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
  state_t      state;
  logic [3:0]  step;
  logic        start_last;
  logic        start_pending;
  logic        mode_q;
  logic [15:0] setpoint_q;
  logic [4:0]  hyst_q;
  logic        start_edge;
  logic [15:0] hyst_clamped;
  logic [15:0] release_code;

  assign start_edge = start & ~start_last;
  assign hyst_clamped = ({11'd0, hyst_q} > setpoint_q) ? setpoint_q : {11'd0, hyst_q};
  assign release_code = setpoint_q - hyst_clamped;

  // ring-side settings and controls
  logic [SENSE_WIDTH-1:0] sense_last;
  logic [15:0]            hi_last;
  logic [15:0]            lo_last;
  logic                   hi_zero;
  logic                   lo_zero;
  logic                   ring_hold;
  logic                   ring_live;
  logic                   clear_marks;
  logic                   preset_hi;
  logic                   preset_lo;
  logic [1:0]             t_d_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      step          <= '0;
      start_last    <= 1'b1;
      start_pending <= 1'b0;
      mode_q        <= 1'b0;
      setpoint_q    <= '0;
      hyst_q        <= '0;
      sense_last    <= '0;
      hi_last       <= '0;
      lo_last       <= '0;
      hi_zero       <= 1'b0;
      lo_zero       <= 1'b0;
      busy          <= 1'b0;
      done          <= 1'b0;
      flag          <= 1'b0;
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
          sense_last <= mode_q ? SENSE_WIDTH'(N_FINE - 1) : SENSE_WIDTH'(N_FAST - 1);
          hi_last    <= setpoint_q - 16'd1;
          lo_last    <= release_code - 16'd1;
          hi_zero    <= setpoint_q == 16'd0;
          lo_zero    <= release_code == 16'd0;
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

  // t_d crosses from sense_clk into clk
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) t_d_sync <= 2'b00;
    else          t_d_sync <= {t_d_sync[0], t_d};

  // sense_clk domain
  // sense_last, hi_last and lo_last cross from clk as static values: they are
  // written in START and ring_hold keeps both counters in reset until ARM ends
  logic [SENSE_WIDTH-1:0] sense_count;

  always_ff @(posedge sense_clk or posedge ring_hold)
    if (ring_hold) sense_count <= '0;
    else if (!t_d) sense_count <= sense_count + 1'b1;

  // ring_live is a copy of ~ring_hold for the set terms, so a stray edge while
  // the counters are held cannot set a mark; it changes only while the rings
  // are stopped or after t_d, so it needs no synchroniser
  always_ff @(posedge sense_clk or posedge clear_marks)
    if (clear_marks)                                 t_d <= 1'b0;
    else if (ring_live && sense_count == sense_last) t_d <= 1'b1;

  // EOC1 stops the sensing ring as t_d rises, without waiting for clk
  assign sense_en = ref_en & ~t_d;

  // ref_clk domain
  logic [15:0] ref_count;

  always_ff @(posedge ref_clk or posedge ring_hold)
    if (ring_hold)    ref_count <= '0;
    else if (!t_a_hi) ref_count <= ref_count + 16'd1;

  always_ff @(posedge ref_clk or posedge clear_marks or posedge preset_hi)
    if (clear_marks)                            t_a_hi <= 1'b0;
    else if (preset_hi)                         t_a_hi <= 1'b1;
    else if (ring_live && ref_count == hi_last) t_a_hi <= 1'b1;

  always_ff @(posedge ref_clk or posedge clear_marks or posedge preset_lo)
    if (clear_marks)                            t_a_lo <= 1'b0;
    else if (preset_lo)                         t_a_lo <= 1'b1;
    else if (ring_live && ref_count == lo_last) t_a_lo <= 1'b1;

endmodule
