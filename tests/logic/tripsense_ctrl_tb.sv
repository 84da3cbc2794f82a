`timescale 1ps / 1ps

module tripsense_ctrl_tb #(
  parameter int N_FAST = 208
);

  localparam int N_FINE = 32 * N_FAST;
  localparam longint CLK_PERIOD = 8000;
  localparam longint START_CYCLES = 2;
  localparam longint ARM_CYCLES = 12;
  localparam int RANDOM_FAST = 300;
  localparam int RANDOM_FINE = 4;
  localparam int unsigned SEED = 32'h2f6e_1d35;
  localparam int MISSES_SHOWN = 20;

  // done rises between 18 and 19 clk cycles plus N periods after START entry
  localparam longint LATENCY_MIN = (START_CYCLES + ARM_CYCLES + 4) * CLK_PERIOD;
  localparam longint LATENCY_MAX = LATENCY_MIN + CLK_PERIOD;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        mode = 1'b0;
  logic [15:0] setpoint = '0;
  logic [4:0]  hyst = '0;
  logic        sense_ring = 1'b0;
  logic        ref_ring = 1'b0;
  logic        sense_extra = 1'b0;
  logic        ref_extra = 1'b0;
  logic        q_lo = 1'b0;
  logic        q_hi = 1'b0;
  logic        flag, busy, done, bias_en, sense_en, ref_en, t_d, t_a_lo, t_a_hi;
  wire         sense_clk = sense_ring | sense_extra;
  wire         ref_clk = ref_ring | ref_extra;

  tripsense_ctrl #(.N_FAST(N_FAST)) dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .mode      (mode),
    .setpoint  (setpoint),
    .hyst      (hyst),
    .flag      (flag),
    .busy      (busy),
    .done      (done),
    .sense_clk (sense_clk),
    .ref_clk   (ref_clk),
    .q_lo      (q_lo),
    .q_hi      (q_hi),
    .bias_en   (bias_en),
    .sense_en  (sense_en),
    .ref_en    (ref_en),
    .t_d       (t_d),
    .t_a_lo    (t_a_lo),
    .t_a_hi    (t_a_hi)
  );

  // the run ends when the clock stops and no event is left, which avoids
  // the simulator's own $finish message
  bit running = 1'b1;

  initial while (running) #(CLK_PERIOD / 2) clk = ~clk;

  // bookkeeping
  int failures = 0;
  int shown = 0;

  function automatic void check(bit condition, string what);
    if (!condition) begin
      failures++;
      if (shown < MISSES_SHOWN) $display("miss: %s at %0d ps", what, $time);
      shown++;
    end
  endfunction

  int unsigned random_state = SEED;

  function automatic int unsigned next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic int unsigned uniform(int unsigned low, int unsigned high);
    return low + next_random() % (high - low + 1);
  endfunction

  // odd periods prime to 5 never put a ring edge on a clk edge, so no check
  // depends on the order of events within one time step
  function automatic longint ring_period(longint wanted);
    longint period = wanted;
    while (period % 2 == 0 || period % 5 == 0) period++;
    return period;
  endfunction

  // rings: gated oscillators that start from rest, first rising edge one
  // period after the enable rises, no rising edge once the enable is low;
  // each conversion takes the periods set before its START
  longint next_sense_period = 16001;
  longint next_ref_period = 14001;
  longint sense_period = 16001;
  longint ref_period = 14001;
  int     sense_generation = 0;
  int     ref_generation = 0;

  task automatic run_sense(int generation, longint period);
    #(period);
    while (sense_en && generation == sense_generation) begin
      sense_ring = 1'b1;
      #(period / 2);
      sense_ring = 1'b0;
      #(period - period / 2);
    end
  endtask

  task automatic run_ref(int generation, longint period);
    #(period);
    while (ref_en && generation == ref_generation) begin
      ref_ring = 1'b1;
      #(period / 2);
      ref_ring = 1'b0;
      #(period - period / 2);
    end
  endtask

  always @(posedge sense_en) begin
    sense_generation++;
    fork
      run_sense(sense_generation, sense_period);
    join_none
  end

  always @(posedge ref_en) begin
    ref_generation++;
    fork
      run_ref(ref_generation, ref_period);
    join_none
  end

  // time comparator: two flip-flops clocked by t_d
  always @(posedge t_d) begin
    q_lo <= t_a_lo;
    q_hi <= t_a_hi;
  end

  // request placed by the driver, conversion seen by the monitors
  bit          request_valid = 1'b0;
  logic        request_mode;
  int unsigned request_code;
  int unsigned request_hyst;
  longint      request_entry;

  bit          conversion_active = 1'b0;
  int unsigned conversion_n;
  int unsigned conversion_code;
  int unsigned conversion_release;
  longint      conversion_entry;
  logic        flag_before;
  bit          may_set;
  bit          may_clear;
  int          outcome;
  bit          window = 1'b0;
  int unsigned sense_edges;
  int unsigned ref_edges;
  int unsigned t_d_rises;
  longint      last_sense_edge;
  longint      last_ref_edge;
  longint      t_d_rise_time;
  longint      sense_en_rise_time;
  longint      sense_en_fall_time;
  longint      ref_en_rise_time;
  longint      ref_en_fall_time;
  longint      done_rise_time;
  longint      conversion_d_time;
  int          conversions = 0;
  int          requests = 0;
  int          aborted = 0;
  int          outcomes [3] = '{0, 0, 0};
  bit          count_outcomes = 1'b0;

  localparam int OUTCOME_SET = 0;
  localparam int OUTCOME_CLEAR = 1;
  localparam int OUTCOME_HOLD = 2;
  localparam int OUTCOME_TIE = 3;

  // 1 when the mark comes before t_d, 0 after, 2 on an exact tie
  function automatic int mark_order(int unsigned code, longint d_time);
    longint mark_time = longint'(code) * ref_period;
    if (code == 0 || mark_time < d_time) return 1;
    if (mark_time > d_time) return 0;
    return 2;
  endfunction

  function automatic void begin_conversion(longint edge_time);
    int hi_order;
    int lo_order;
    check(!conversion_active, "START entered before the last conversion ended");
    check(request_valid, "START entered without an accepted start");
    if (request_valid) check(edge_time == request_entry, "START entered on the wrong clock");
    conversion_active = request_valid;
    request_valid = 1'b0;
    conversion_n = request_mode ? N_FINE : N_FAST;
    conversion_code = request_code;
    conversion_release = request_code - (request_hyst > request_code ? request_code : request_hyst);
    conversion_entry = edge_time;
    sense_period = next_sense_period;
    ref_period = next_ref_period;
    conversion_d_time = longint'(conversion_n) * sense_period;
    flag_before = flag;
    sense_edges = 0;
    ref_edges = 0;
    t_d_rises = 0;
    hi_order = mark_order(conversion_code, conversion_d_time);
    lo_order = mark_order(conversion_release, conversion_d_time);
    may_set = hi_order != 0 || (lo_order != 0 && flag_before);
    may_clear = hi_order != 1 && (lo_order != 1 || !flag_before);
    if (hi_order == 1) outcome = OUTCOME_SET;
    else if (hi_order == 0 && lo_order == 0) outcome = OUTCOME_CLEAR;
    else if (hi_order == 0 && lo_order == 1) outcome = OUTCOME_HOLD;
    else outcome = OUTCOME_TIE;
  endfunction

  function automatic void end_conversion(longint edge_time);
    longint latency;
    if (!conversion_active) return;
    latency = edge_time - conversion_entry - conversion_d_time;
    check((flag && may_set) || (!flag && may_clear), "flag differs from the model");
    check(t_d_rises == 1, "t_d rose other than once");
    check(t_a_hi == (conversion_code == 0 || ref_edges >= conversion_code), "t_a_hi differs from the reference count");
    check(t_a_lo == (conversion_release == 0 || ref_edges >= conversion_release), "t_a_lo differs from the reference count");
    check(sense_en_rise_time == ref_en_rise_time, "sense_en and ref_en rose apart");
    check(sense_en_fall_time == t_d_rise_time, "sense_en did not fall with t_d");
    check(latency >= LATENCY_MIN && latency <= LATENCY_MAX, "latency outside N periods plus 18 to 19 cycles");
    conversions++;
    if (count_outcomes && outcome != OUTCOME_TIE) outcomes[outcome]++;
    conversion_active = 1'b0;
  endfunction

  // clk-domain outputs, sampled just after each rising edge
  logic   busy_last = 1'b0;
  logic   done_last = 1'b0;
  logic   bias_last = 1'b0;
  logic   ref_last = 1'b0;
  logic   flag_last = 1'b0;
  longint edge_time;

  always @(posedge clk) begin
    #1;
    edge_time = $time - 1;
    if (rst_n) begin
      if (busy && (!busy_last || done_last)) begin_conversion(edge_time);
      if (request_valid && edge_time > request_entry) begin
        check(1'b0, "accepted start lost");
        request_valid = 1'b0;
      end

      if (bias_en && !bias_last)
        check(conversion_active && edge_time == conversion_entry + START_CYCLES * CLK_PERIOD,
              "bias_en did not rise at the start of ARM");
      if (ref_en && !ref_last) begin
        ref_en_rise_time = edge_time;
        check(conversion_active && edge_time == conversion_entry + (START_CYCLES + ARM_CYCLES) * CLK_PERIOD,
              "RUN did not follow 12 ARM cycles");
        check(sense_en, "sense_en low at the start of RUN");
        check(!t_d, "t_d high at the start of RUN");
        check(t_a_hi == (conversion_code == 0), "t_a_hi wrong at the start of RUN");
        check(t_a_lo == (conversion_release == 0), "t_a_lo wrong at the start of RUN");
      end
      if (!ref_en && ref_last) begin
        ref_en_fall_time = edge_time;
        check(t_d && edge_time - t_d_rise_time > 2 * CLK_PERIOD && edge_time - t_d_rise_time < 3 * CLK_PERIOD,
              "ref_en did not fall two to three cycles after t_d");
      end
      if (!bias_en && bias_last)
        check(edge_time == ref_en_fall_time + 2 * CLK_PERIOD, "bias_en did not fall two cycles after ref_en");
      if (flag != flag_last)
        check(edge_time == ref_en_fall_time, "flag changed outside DONE");

      if (done && !done_last) begin
        done_rise_time = edge_time;
        check(edge_time == ref_en_fall_time + 2 * CLK_PERIOD, "done not on the last STOP cycle");
        check(busy, "busy low with done");
        end_conversion(edge_time);
      end
      if (!done && done_last) check(edge_time == done_rise_time + CLK_PERIOD, "done wider than one cycle");
      if (!busy && busy_last) check(done_last, "busy fell without done");
    end
    busy_last = busy;
    done_last = done;
    bias_last = bias_en;
    ref_last = ref_en;
    flag_last = flag;
  end

  // ring-domain outputs, checked at their own edges
  always @(posedge ref_en) window = 1'b1;
  always @(negedge ref_en) window = 1'b0;

  always @(posedge sense_clk) begin
    if (window) begin
      sense_edges++;
      last_sense_edge = $time;
    end
  end

  always @(posedge ref_clk) begin
    if (window) begin
      ref_edges++;
      last_ref_edge = $time;
    end
  end

  always @(posedge sense_en) sense_en_rise_time = $time;
  always @(negedge sense_en) sense_en_fall_time = $time;

  always @(posedge t_d) begin
    t_d_rises++;
    t_d_rise_time = $time;
    check(window && sense_edges == conversion_n && $time == last_sense_edge,
          "t_d not set by the N-th sense_clk edge of RUN");
  end

  always @(negedge t_d)
    check(!rst_n || (busy && !bias_en && !done), "t_d cleared outside START");

  function automatic bit preset_time(int unsigned code);
    return conversion_active && code == 0
      && $time == conversion_entry + (START_CYCLES + ARM_CYCLES - 1) * CLK_PERIOD;
  endfunction

  always @(posedge t_a_hi)
    check((window && ref_edges == conversion_code && $time == last_ref_edge) || preset_time(conversion_code),
          "t_a_hi not set by the M-th ref_clk edge of RUN");

  always @(posedge t_a_lo)
    check((window && ref_edges == conversion_release && $time == last_ref_edge) || preset_time(conversion_release),
          "t_a_lo not set by the (M-H)-th ref_clk edge of RUN");

  always @(negedge t_a_hi) check(!rst_n || (busy && !bias_en && !done), "t_a_hi cleared outside START");
  always @(negedge t_a_lo) check(!rst_n || (busy && !bias_en && !done), "t_a_lo cleared outside START");

  always @(negedge rst_n) begin
    if (conversion_active || request_valid) aborted++;
    conversion_active = 1'b0;
    request_valid = 1'b0;
    window = 1'b0;
    #1;
    check({flag, busy, done, bias_en, sense_en, ref_en, t_d, t_a_lo, t_a_hi} == '0,
          "an output is high during reset");
  end

  // edges injected after t_d: a runt as sense_en cuts the ring, then a full one
  bit inject_after_t_d = 1'b0;

  always @(posedge t_d) begin
    if (inject_after_t_d) begin
      fork
        begin
          #(sense_period / 2 + 300);
          sense_extra = 1'b1;
          #150;
          sense_extra = 1'b0;
          #2000;
          sense_extra = 1'b1;
          #3000;
          sense_extra = 1'b0;
        end
      join_none
    end
  end

  // edges injected in every clk cycle outside RUN, except the last ARM cycle
  // where the counters are already out of reset by design
  bit inject_outside_run = 1'b0;

  always @(posedge clk) begin
    if (inject_outside_run) begin
      #2500;
      if (!ref_en && !(conversion_active
                       && $time - 2500 == conversion_entry + (START_CYCLES + ARM_CYCLES - 1) * CLK_PERIOD)) begin
        sense_extra = 1'b1;
        ref_extra = 1'b1;
        #1000;
        sense_extra = 1'b0;
        ref_extra = 1'b0;
      end
    end
  end

  // driver: it acts 1 ps after a rising clk edge, where it sees the cycle
  // that edge began, and changes inputs 1 ns after the edge like a host flop
  localparam longint HOST_DELAY = 1000;

  bit previous_running = 1'b0;

  task automatic tick();
    @(posedge clk);
    #1;
  endtask

  function automatic void set_periods(longint sense, longint reference);
    next_sense_period = ring_period(sense);
    next_ref_period = ring_period(reference < 8700 ? 8700 : reference);
  endfunction

  function automatic int unsigned trip_code(logic fine);
    return int'((fine ? longint'(N_FINE) : longint'(N_FAST)) * next_sense_period / next_ref_period);
  endfunction

  // start is high for the current cycle only, so the next edge samples it;
  // the request fields are scrambled afterwards to show they were registered
  task automatic drive_start(logic fine, int unsigned code, int unsigned window_codes, int entry_delay);
    #(HOST_DELAY - 1);
    start = 1'b1;
    mode = fine;
    setpoint = 16'(code);
    hyst = 5'(window_codes);
    if (entry_delay >= 0) begin
      requests++;
      request_valid = 1'b1;
      request_mode = fine;
      request_code = code;
      request_hyst = window_codes;
      request_entry = $time - HOST_DELAY + CLK_PERIOD * (longint'(entry_delay) + 1);
    end
    tick();
    #(HOST_DELAY - 1);
    start = 1'b0;
    mode = 1'(next_random());
    setpoint = 16'(next_random());
    hyst = 5'(next_random());
  endtask

  function automatic int wait_limit();
    return int'((longint'(N_FINE) * 44000) / CLK_PERIOD) + 100;
  endfunction

  task automatic recover();
    rst_n = 1'b0;
    repeat (3) tick();
    #3000 rst_n = 1'b1;
    repeat (3) tick();
    previous_running = 1'b0;
  endtask

  // returns in the DONE cycle
  task automatic wait_ref_fall(output bit ok);
    int count = 0;
    ok = 1'b0;
    while (count < wait_limit() && !ref_en) begin
      tick();
      count++;
    end
    while (count < wait_limit()) begin
      tick();
      count++;
      if (!ref_en) begin
        ok = 1'b1;
        break;
      end
    end
    check(ok, "conversion never reached DONE");
  endtask

  // returns in the done cycle
  task automatic wait_done();
    int count = 0;
    bit ok = 1'b0;
    while (count < wait_limit()) begin
      tick();
      count++;
      if (done) begin
        ok = 1'b1;
        break;
      end
    end
    check(ok, "no done");
    if (!ok) recover();
    previous_running = 1'b0;
  endtask

  // gap places the start cycle against the done cycle: -1 is the first STOP
  // cycle, 0 the done cycle, 1 to 3 the first three clocks after done
  task automatic convert(int gap, logic fine, int unsigned code, int unsigned window_codes);
    bit ok;
    if (previous_running) begin
      wait_ref_fall(ok);
      if (!ok) recover();
    end
    if (previous_running) begin
      repeat (gap + 2) tick();
      drive_start(fine, code, window_codes, gap < 0 ? 1 : 0);
    end else begin
      tick();
      drive_start(fine, code, window_codes, 0);
    end
    previous_running = 1'b1;
  endtask

  task automatic settle(int cycles);
    if (previous_running) wait_done();
    repeat (cycles) tick();
  endtask

  task automatic wait_cycles_in_run(int cycles);
    int count = 0;
    while (!ref_en && count < wait_limit()) begin
      tick();
      count++;
    end
    repeat (cycles) tick();
  endtask

  int unsigned code;
  int unsigned window_codes;
  int          gap;
  logic        fine;
  longint      sense;
  longint      ratio;
  int          probes;

  initial begin
    // reset
    repeat (4) tick();
    #3000 rst_n = 1'b1;
    repeat (3) tick();
    check({flag, busy, done, bias_en, sense_en, ref_en, t_d, t_a_lo, t_a_hi} == '0, "output high after reset");

    // both modes, set, clear and hold both ways
    set_periods(16001, 14001);
    convert(1, 1'b0, trip_code(1'b0) - 10, 0);
    convert(1, 1'b0, trip_code(1'b0) + 5, 31);
    convert(1, 1'b0, trip_code(1'b0) + 10, 0);
    convert(1, 1'b0, trip_code(1'b0) + 5, 31);
    convert(2, 1'b1, trip_code(1'b1) - 20, 0);
    convert(3, 1'b1, trip_code(1'b1) + 10, 31);
    convert(1, 1'b1, trip_code(1'b1) + 20, 0);
    convert(1, 1'b1, trip_code(1'b1) + 10, 31);
    settle(5);

    // set-point 0 with a reference ring too slow to give an edge before t_d
    set_periods(16001, 10_000_001);
    convert(1, 1'b0, 0, 0);
    settle(3);
    check(ref_edges == 0 && flag, "set-point 0 needs no ref_clk edge");
    convert(1, 1'b0, 0, 31);
    settle(3);

    // set-point 65535 and the smallest codes
    set_periods(16001, 14001);
    convert(1, 1'b0, 65535, 0);
    convert(1, 1'b0, 65535, 31);
    convert(1, 1'b0, 1, 0);
    convert(1, 1'b0, 2, 1);
    convert(1, 1'b0, 1, 1);

    // hysteresis above the code is clamped to it
    convert(1, 1'b0, 20, 31);
    convert(1, 1'b0, 31, 31);
    convert(1, 1'b0, 30, 31);
    settle(5);

    // start while busy is ignored in START, ARM, RUN and DONE
    convert(1, 1'b0, trip_code(1'b0) - 10, 0);
    tick();
    drive_start(1'b1, 100, 7, -1);
    repeat (3) tick();
    drive_start(1'b1, 100, 7, -1);
    wait_cycles_in_run(40);
    drive_start(1'b1, 100, 7, -1);
    probes = 0;
    while (!t_d && probes < wait_limit()) begin
      tick();
      probes++;
    end
    repeat (2) tick();
    drive_start(1'b1, 100, 7, -1);
    settle(30);

    // a start raised in RUN and held until after done is no new rising edge
    convert(1, 1'b0, trip_code(1'b0) - 10, 0);
    wait_cycles_in_run(20);
    #(HOST_DELAY - 1) start = 1'b1;
    wait_done();
    repeat (4) tick();
    #(HOST_DELAY - 1) start = 1'b0;
    repeat (30) tick();

    // a one-cycle start on each of the first three clocks after done, in the
    // done cycle itself and in the first STOP cycle
    convert(1, 1'b0, trip_code(1'b0) + 10, 0);
    for (gap = -1; gap <= 3; gap++)
      convert(gap, 1'b0, trip_code(1'b0) + (gap % 2 == 0 ? 10 : -10), 0);
    settle(5);

    // a runt and an extra sense_clk edge after the N-th
    inject_after_t_d = 1'b1;
    convert(1, 1'b0, trip_code(1'b0) - 3, 0);
    convert(1, 1'b0, trip_code(1'b0) + 3, 0);
    convert(1, 1'b0, trip_code(1'b0) + 2, 8);
    settle(5);
    inject_after_t_d = 1'b0;

    // edges outside RUN count for nothing
    inject_outside_run = 1'b1;
    repeat (10) tick();
    convert(1, 1'b0, trip_code(1'b0) - 1, 0);
    convert(2, 1'b0, trip_code(1'b0) + 1, 0);
    convert(3, 1'b0, trip_code(1'b0) + 1, 2);
    convert(0, 1'b0, 1, 0);
    settle(10);
    inject_outside_run = 1'b0;

    // reset in RUN and in ARM, then clean conversions
    convert(1, 1'b0, trip_code(1'b0) - 10, 0);
    wait_cycles_in_run(100);
    #3000 rst_n = 1'b0;
    repeat (3) tick();
    #3000 rst_n = 1'b1;
    repeat (3) tick();
    previous_running = 1'b0;
    check(!flag && !busy, "flag or busy high after reset");
    convert(1, 1'b0, trip_code(1'b0) + 5, 31);
    convert(1, 1'b0, trip_code(1'b0) - 10, 0);
    settle(2);
    convert(1, 1'b0, trip_code(1'b0) - 10, 0);
    repeat (8) tick();
    #1000 rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    repeat (3) tick();
    previous_running = 1'b0;
    convert(1, 1'b0, trip_code(1'b0) + 5, 31);
    settle(5);

    // random conversions
    count_outcomes = 1'b1;
    for (int i = 0; i < RANDOM_FAST + RANDOM_FINE; i++) begin
      fine = i >= RANDOM_FAST;
      sense = longint'(uniform(8700, 30000));
      ratio = longint'(uniform(700, 1400));
      set_periods(sense, (sense * 1000 + ratio / 2) / ratio);
      case (uniform(0, 19))
        0:       code = uniform(0, 65535);
        1:       code = uniform(0, 2);
        2:       code = 65535 - uniform(0, 2);
        default: code = trip_code(fine) + uniform(0, 80) - 40;
      endcase
      window_codes = uniform(0, 31);
      case (uniform(0, 9))
        0:       gap = -1;
        1:       gap = 0;
        default: gap = int'(uniform(1, 5));
      endcase
      convert(gap, fine, code, window_codes);
    end
    settle(5);
    count_outcomes = 1'b0;

    check(outcomes[OUTCOME_SET] >= 30 && outcomes[OUTCOME_CLEAR] >= 30 && outcomes[OUTCOME_HOLD] >= 30,
          "random conversions gave fewer than 30 of set, clear or hold");
    check(conversions == requests - aborted, "a conversion went missing");

    $display("failures = %0d", failures);
    running = 1'b0;
  end

endmodule
