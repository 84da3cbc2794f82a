`timescale 1ps / 1ps

module tripsense_ctrl_tb #(
  parameter int N_FAST = 208,
  parameter int K_FAST = 48
);

  localparam int N_FINE = 32 * N_FAST;
  localparam int K_FINE = 32 * K_FAST;
  localparam longint CLK_PERIOD = 8000;
  localparam longint START_CYCLES = 2;
  localparam longint ARM_CYCLES = 12;
  localparam int STOP_CYCLES = 6;
  localparam int RANDOM_FAST = 300;
  localparam int RANDOM_FINE = 4;
  localparam int unsigned SEED = 32'h2f6e_1d35;
  localparam int MISSES_SHOWN = 20;
  localparam longint RING_DELAY = 1;
  localparam longint COUNT_OFFSET = 2;
  localparam int COUNT_NONE = 65535;
  localparam int TABLE_FIELDS = 15;

  // N' pipeline: its budget from the synchronised K-th reference edge to the
  // request, and the design's worst case from the K-th edge itself, up to two
  // clk cycles of synchroniser and 33 of burst, then up to two sense periods
  localparam longint BUDGET_CLK = 40;
  localparam longint PIPELINE_CLK = 35;

  // done rises between 22 and 23 clk cycles plus N periods after START entry
  localparam longint LATENCY_MIN = (START_CYCLES + ARM_CYCLES + longint'(STOP_CYCLES) + 2) * CLK_PERIOD;
  localparam longint LATENCY_MAX = LATENCY_MIN + CLK_PERIOD;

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
  logic        sense_ring = 1'b1;
  logic        ref_ring = 1'b1;
  logic        sense_extra = 1'b0;
  logic        ref_extra = 1'b0;
  logic        q_lo = 1'b0;
  logic        q_hi = 1'b0;
  logic        flag, busy, done, bias_en, sense_en, ref_en, t_d, t_a_lo, t_a_hi;
  logic [15:0] ref_count;
  wire         sense_clk = sense_ring ^ sense_extra;
  wire         ref_clk = ref_ring ^ ref_extra;

  tripsense_ctrl #(.N_FAST(N_FAST), .K_FAST(K_FAST)) dut (.*);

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

  // Periods are multiples of 4 ps and the rings start 1 ps after their enable,
  // so every ring edge lies on an odd picosecond and none on a clk edge, and no
  // check depends on the order of events within one time step.
  function automatic longint ring_period(longint wanted);
    return (wanted + 3) / 4 * 4;
  endfunction

  // rings: gated oscillators that rest high like the drawn ones, fall half a
  // period and rise one period after the start, and finish a low half period
  // when the enable falls; each conversion takes the periods set before its START
  longint next_sense_period = 16004;
  longint next_ref_period = 14004;
  longint sense_period = 16004;
  longint ref_period = 14004;
  int     sense_generation = 0;
  int     ref_generation = 0;

  task automatic run_sense(int generation, longint period);
    #(RING_DELAY);
    while (sense_en && generation == sense_generation) begin
      #(period / 2);
      if (!sense_en || generation != sense_generation) break;
      sense_ring = 1'b0;
      #(period / 2);
      sense_ring = 1'b1;
    end
  endtask

  task automatic run_ref(int generation, longint period);
    #(RING_DELAY);
    while (ref_en && generation == ref_generation) begin
      #(period / 2);
      if (!ref_en || generation != ref_generation) break;
      ref_ring = 1'b0;
      #(period / 2);
      ref_ring = 1'b1;
    end
  endtask

  // time of the half-th sensing edge after the start delay
  function automatic longint sense_edge_time(int unsigned half, longint period);
    int unsigned whole = half / 2;
    int unsigned odd = half % 2;
    return longint'(whole) * period + longint'(odd) * (period / 2);
  endfunction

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

  // request placed by the driver, conversion seen by the monitors; a half
  // count, ref_count or flag below zero is taken from the rings alone
  bit          request_valid = 1'b0;
  logic        request_mode;
  int unsigned request_code;
  int unsigned request_hyst;
  longint      request_entry;
  int          request_half;
  int          request_count;
  int          request_flag;
  bit          request_corrected;
  bit          request_late;
  string       request_name;

  bit          conversion_active = 1'b0;
  int unsigned conversion_n;
  int unsigned conversion_k;
  int unsigned conversion_code;
  int unsigned conversion_release;
  int unsigned conversion_half;
  int unsigned conversion_target;
  int          conversion_count;
  int          conversion_flag;
  bit          conversion_corrected;
  bit          conversion_late;
  string       conversion_name;
  bit          target_seen;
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
  longint      gauge_time;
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
  int          pipeline_count = 0;
  longint      pipeline_worst = 0;
  longint      request_worst = 0;
  longint      gauge_sync_time;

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

  // ref_count from the rings: clk cycles from RUN to the K-th rising edge plus
  // two, if that edge is synchronised by the clk edge that synchronises t_d
  function automatic int ring_count();
    longint gauge = RING_DELAY + longint'(conversion_k) * ref_period;
    longint finish = RING_DELAY + conversion_d_time;
    if (gauge / CLK_PERIOD > finish / CLK_PERIOD) return COUNT_NONE;
    if (gauge / CLK_PERIOD + COUNT_OFFSET > longint'(COUNT_NONE)) return COUNT_NONE;
    return int'(gauge / CLK_PERIOD + COUNT_OFFSET);
  endfunction

  function automatic void begin_conversion(longint edge_time);
    check(!conversion_active, "START entered before the last conversion ended");
    check(request_valid, "START entered without an accepted start");
    if (request_valid) check(edge_time == request_entry, "START entered on the wrong clock");
    conversion_active = request_valid;
    request_valid = 1'b0;
    conversion_n = request_mode ? N_FINE : N_FAST;
    conversion_k = request_mode ? K_FINE : K_FAST;
    conversion_code = request_code;
    conversion_release = request_code - (request_hyst > request_code ? request_code : request_hyst);
    conversion_half = request_half < 0 ? 2 * conversion_n : request_half;
    conversion_target = conversion_half;
    conversion_count = request_count;
    conversion_flag = request_flag;
    conversion_corrected = request_corrected;
    conversion_late = request_late;
    conversion_name = request_name;
    target_seen = 1'b0;
    conversion_entry = edge_time;
    sense_period = next_sense_period;
    ref_period = next_ref_period;
    conversion_d_time = sense_edge_time(conversion_half, sense_period);
    flag_before = flag;
    sense_edges = 0;
    ref_edges = 0;
    t_d_rises = 0;
  endfunction

  // the flag is judged against t_d as it was expected, or as it came for a late N'
  function automatic void end_conversion(longint edge_time);
    longint latency;
    int hi_order;
    int lo_order;
    if (!conversion_active) return;
    hi_order = mark_order(conversion_code, conversion_d_time);
    lo_order = mark_order(conversion_release, conversion_d_time);
    may_set = hi_order != 0 || (lo_order != 0 && flag_before);
    may_clear = hi_order != 1 && (lo_order != 1 || !flag_before);
    if (hi_order == 1) outcome = OUTCOME_SET;
    else if (hi_order == 0 && lo_order == 0) outcome = OUTCOME_CLEAR;
    else if (hi_order == 0 && lo_order == 1) outcome = OUTCOME_HOLD;
    else outcome = OUTCOME_TIE;
    latency = edge_time - conversion_entry - RING_DELAY - conversion_d_time;
    check((flag && may_set) || (!flag && may_clear), "flag differs from the model");
    if (conversion_flag >= 0) check(flag == 1'(conversion_flag), {"flag differs from the table: ", conversion_name});
    check(int'(ref_count) == ring_count(), "ref_count differs from the ring periods");
    if (conversion_count >= 0)
      check(int'(ref_count) == conversion_count, {"ref_count differs from the table: ", conversion_name});
    check(target_seen == conversion_corrected, "N' reached the sense domain other than with the correction on");
    check(int'(dut.target_half) == int'(conversion_target), {"N' register differs from the table: ", conversion_name});
    check(t_d_rises == 1, "t_d rose other than once");
    check(t_a_hi == (conversion_code == 0 || ref_edges >= conversion_code), "t_a_hi differs from the reference count");
    check(t_a_lo == (conversion_release == 0 || ref_edges >= conversion_release), "t_a_lo differs from the reference count");
    check(sense_en_rise_time == ref_en_rise_time, "sense_en and ref_en rose apart");
    check(sense_en_fall_time == t_d_rise_time, "sense_en did not fall with t_d");
    check(latency >= LATENCY_MIN && latency <= LATENCY_MAX, "latency outside N periods plus 22 to 23 cycles");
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
  logic [15:0] count_last = '0;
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
        check(edge_time == ref_en_fall_time + STOP_CYCLES * CLK_PERIOD, "bias_en did not fall six cycles after ref_en");
      if (flag != flag_last)
        check(edge_time == ref_en_fall_time, "flag changed outside DONE");
      if (ref_count != count_last)
        check(edge_time == ref_en_fall_time, "ref_count changed outside DONE");

      if (done && !done_last) begin
        done_rise_time = edge_time;
        check(edge_time == ref_en_fall_time + STOP_CYCLES * CLK_PERIOD, "done not on the last STOP cycle");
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
    count_last = ref_count;
  end

  // ring-domain outputs, checked at their own edges
  always @(posedge ref_en) window = 1'b1;
  always @(negedge ref_en) window = 1'b0;

  // the sense count is of half periods, both edges
  always @(sense_clk) begin
    if (window) begin
      sense_edges++;
      last_sense_edge = $time;
    end
  end

  always @(posedge ref_clk) begin
    if (window) begin
      ref_edges++;
      last_ref_edge = $time;
      if (ref_edges == conversion_k) gauge_time = $time;
    end
  end

  // N' reaching the sense domain: the pipeline from the K-th reference edge,
  // and for a late N' the half count at which t_d must now rise
  always @(posedge dut.target_ready) begin
    longint pipeline;
    if (conversion_active && window) begin
      target_seen = 1'b1;
      check(conversion_corrected, "N' request with the correction off");
      check(ref_edges >= conversion_k, "N' before the K-th reference edge");
      pipeline = $time - gauge_time;
      check(pipeline <= PIPELINE_CLK * CLK_PERIOD + 2 * sense_period, "N' pipeline longer than its design");
      pipeline_count++;
      if (pipeline > pipeline_worst) pipeline_worst = pipeline;
      if (conversion_late) begin
        if (sense_edges + 1 > conversion_half) conversion_half = sense_edges + 1;
        conversion_d_time = sense_edge_time(conversion_half, sense_period);
      end else begin
        check(sense_edges < conversion_half, {"N' reached the sense domain after its half count: ", conversion_name});
      end
    end
  end

  // the burst, from the synchronised K-th reference edge to the request
  always @(posedge dut.gauge_sync[1]) gauge_sync_time = $time;

  always @(posedge dut.target_request) begin
    longint span;
    span = $time - gauge_sync_time;
    if (conversion_active && window) begin
      check(span <= BUDGET_CLK * CLK_PERIOD, {"N' request over its budget: ", conversion_name});
      if (span > request_worst) request_worst = span;
    end
  end

  // register groups resting: none in idle but at an accepted start, and the
  // state group not in RUN before t_d is synchronised
  always @(posedge dut.clk_state or posedge dut.clk_count or posedge dut.clk_burst or posedge dut.clk_settings)
    if (rst_n && dut.reset_n) check(busy || dut.accept, "a register group clocked in idle");

  always @(posedge dut.clk_state)
    if (rst_n && dut.reset_n) check(dut.state != dut.RUN || dut.t_d_sync[1], "state group clocked in RUN before t_d");

  always @(posedge sense_en) sense_en_rise_time = $time;
  always @(negedge sense_en) sense_en_fall_time = $time;

  always @(posedge t_d) begin
    t_d_rises++;
    t_d_rise_time = $time;
    check(window && sense_edges == conversion_half && $time == last_sense_edge,
          "t_d not set by the sense_clk edge of N' in half periods");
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
    check({flag, busy, done, bias_en, sense_en, ref_en, t_d, t_a_lo, t_a_hi} == '0 && ref_count == '0,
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

  // correction inputs and expectations for the next accepted start
  logic [19:0] next_c0_set;
  logic [19:0] next_c0_release;
  logic [15:0] next_gain_set;
  logic [15:0] next_gain_release;
  int          next_half;
  int          next_count;
  int          next_flag;
  bit          next_corrected;
  bit          next_late;
  string       next_name;

  function automatic void correction_off();
    next_c0_set = '0;
    next_c0_release = '0;
    next_gain_set = '0;
    next_gain_release = '0;
    next_half = -1;
    next_count = -1;
    next_flag = -1;
    next_corrected = 1'b0;
    next_late = 1'b0;
    next_name = "";
  endfunction

  // start is high for the current cycle only, so the next edge samples it;
  // the request fields are scrambled afterwards to show they were registered
  task automatic drive_start(logic fine, int unsigned code, int unsigned window_codes, int entry_delay);
    #(HOST_DELAY - 1);
    start = 1'b1;
    mode = fine;
    setpoint = 16'(code);
    hyst = 5'(window_codes);
    c0_set = next_c0_set;
    c0_release = next_c0_release;
    gain_set = next_gain_set;
    gain_release = next_gain_release;
    if (entry_delay >= 0) begin
      requests++;
      request_valid = 1'b1;
      request_mode = fine;
      request_code = code;
      request_hyst = window_codes;
      request_entry = $time - HOST_DELAY + CLK_PERIOD * (longint'(entry_delay) + 1);
      request_half = next_half;
      request_count = next_count;
      request_flag = next_flag;
      request_corrected = next_corrected;
      request_late = next_late;
      request_name = next_name;
    end
    tick();
    #(HOST_DELAY - 1);
    start = 1'b0;
    mode = 1'(next_random());
    setpoint = 16'(next_random());
    hyst = 5'(next_random());
    c0_set = 20'(next_random());
    c0_release = 20'(next_random());
    gain_set = 16'(next_random());
    gain_release = 16'(next_random());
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

  // gap places the start cycle against the done cycle: -5 is the first STOP
  // cycle, 0 the done cycle, 1 to 3 the first three clocks after done
  task automatic convert(int gap, logic fine, int unsigned code, int unsigned window_codes);
    bit ok;
    if (previous_running) begin
      wait_ref_fall(ok);
      if (!ok) recover();
    end
    if (previous_running) begin
      repeat (gap + STOP_CYCLES) tick();
      drive_start(fine, code, window_codes, gap < 0 ? -gap : 0);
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

  // rows of the correction table: the flag is first brought to the row's by a
  // conversion with the correction off, then the row runs with its periods
  function automatic string row_name(string line);
    for (int i = 0; i + 2 < line.len(); i++)
      if (line.getc(i) == "#") return line.substr(i + 2, line.len() - 2);
    return "";
  endfunction

  task automatic run_row(int fields [TABLE_FIELDS], string name);
    settle(2);
    if (flag != 1'(fields[1])) begin
      set_periods(16004, 14004);
      convert(1, 1'b0, fields[1] != 0 ? 0 : 65535, 0);
      settle(2);
    end
    check(flag == 1'(fields[1]), {"flag before the row not reached: ", name});
    check(fields[8] % 4 == 0 && fields[9] % 4 == 0 && fields[8] >= 8700 && fields[9] >= 8700,
          {"ring periods the bench cannot drive: ", name});
    next_ref_period = longint'(fields[8]);
    next_sense_period = longint'(fields[9]);
    next_c0_set = 20'(fields[4]);
    next_c0_release = 20'(fields[5]);
    next_gain_set = 16'(fields[6]);
    next_gain_release = 16'(fields[7]);
    next_count = fields[10];
    next_half = fields[11];
    next_flag = fields[12];
    next_late = fields[13] != 0;
    next_corrected = fields[14] != 0;
    next_name = name;
    convert(1, 1'(fields[0]), fields[2], fields[3]);
    settle(2);
    correction_off();
  endtask

  task automatic run_table();
    string path;
    string line;
    int    file;
    int    fields [TABLE_FIELDS];
    int    n_fast;
    int    k_fast;
    int    rows = 0;
    bit    parameters_read = 1'b0;
    if (!$value$plusargs("correction_table=%s", path)) begin
      check(1'b0, "no correction table given");
      return;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      check(1'b0, "correction table not readable");
      return;
    end
    while ($fgets(line, file) > 0) begin
      if ($sscanf(line, "# parameters n_fast=%d k_fast=%d", n_fast, k_fast) == 2) begin
        parameters_read = 1'b1;
        check(n_fast == N_FAST && k_fast == K_FAST, "correction table made for other parameters");
      end else if (line.getc(0) != "#") begin
        if ($sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d", fields[0], fields[1], fields[2],
                    fields[3], fields[4], fields[5], fields[6], fields[7], fields[8], fields[9], fields[10],
                    fields[11], fields[12], fields[13], fields[14]) == TABLE_FIELDS) begin
          rows++;
          run_row(fields, row_name(line));
        end else begin
          check(1'b0, "correction table line unreadable");
        end
      end
    end
    $fclose(file);
    check(parameters_read, "correction table without its parameters");
    check(rows > 0, "correction table without rows");
    $display("correction table: %0d rows", rows);
  endtask

  int unsigned code;
  int unsigned window_codes;
  int          gap;
  logic        fine;
  longint      sense;
  longint      ratio;
  int          probes;

  initial begin
    correction_off();

    // reset
    repeat (4) tick();
    #3000 rst_n = 1'b1;
    repeat (3) tick();
    check({flag, busy, done, bias_en, sense_en, ref_en, t_d, t_a_lo, t_a_hi} == '0 && ref_count == '0,
          "output high after reset");

    // both modes, set, clear and hold both ways
    set_periods(16004, 14004);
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
    set_periods(16004, 10_000_004);
    convert(1, 1'b0, 0, 0);
    settle(3);
    check(ref_edges == 0 && flag, "set-point 0 needs no ref_clk edge");
    convert(1, 1'b0, 0, 31);
    settle(3);

    // set-point 65535 and the smallest codes
    set_periods(16004, 14004);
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
    // done cycle itself and in each STOP cycle before it
    convert(1, 1'b0, trip_code(1'b0) + 10, 0);
    for (gap = 1 - STOP_CYCLES; gap <= 3; gap++)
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
        0:       gap = -int'(uniform(1, STOP_CYCLES - 1));
        1:       gap = 0;
        default: gap = int'(uniform(1, 5));
      endcase
      convert(gap, fine, code, window_codes);
    end
    settle(5);
    count_outcomes = 1'b0;

    check(outcomes[OUTCOME_SET] >= 30 && outcomes[OUTCOME_CLEAR] >= 30 && outcomes[OUTCOME_HOLD] >= 30,
          "random conversions gave fewer than 30 of set, clear or hold");

    // corrected conversions from the model's table
    run_table();
    settle(5);

    // reset while N' is being divided, then conversions with the correction off
    set_periods(16004, 40004);
    next_c0_set = 20'd3800;
    next_c0_release = 20'd3800;
    next_gain_set = 16'hd8dd;
    next_gain_release = 16'hd8dd;
    next_corrected = 1'b1;
    convert(1, 1'b0, trip_code(1'b0) - 10, 0);
    probes = 0;
    while (ref_edges < K_FAST && probes < wait_limit()) begin
      tick();
      probes++;
    end
    while (int'(dut.burst_step) < dut.STEP_DIVIDE + 2 && probes < wait_limit()) begin
      tick();
      probes++;
    end
    check(int'(dut.burst_step) < dut.STEP_RESULT && !dut.target_request, "reset not placed in the divide");
    #1000 rst_n = 1'b0;
    repeat (3) tick();
    #3000 rst_n = 1'b1;
    repeat (3) tick();
    previous_running = 1'b0;
    correction_off();
    check(ref_count == '0 && !flag && !busy, "ref_count, flag or busy high after reset");
    convert(1, 1'b0, trip_code(1'b0) + 5, 31);
    convert(1, 1'b0, trip_code(1'b0) - 10, 0);
    settle(5);

    check(conversions == requests - aborted, "a conversion went missing");
    check(pipeline_count > 0, "no N' pipeline measured");
    $display("N' request from the synchronised K-th ref_clk edge: worst %0.2f clk of %0d over %0d conversions",
             real'(request_worst) / real'(CLK_PERIOD), BUDGET_CLK, pipeline_count);
    $display("N' in the sense domain from the K-th ref_clk edge: worst %0.2f clk", real'(pipeline_worst) / real'(CLK_PERIOD));

    $display("failures = %0d", failures);
    running = 1'b0;
  end

endmodule
