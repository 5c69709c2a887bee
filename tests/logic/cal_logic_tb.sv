// Calibration logic testbench

`timescale 1ns / 1ps

module cal_logic_tb;

  localparam int W = 8;
  localparam int K = 5;
  localparam real PERIOD = 20.0;
  localparam real CAL_LIMIT = 2000.0;
  localparam int SEARCH_LIMIT = 200;
  localparam int BENCH_LIMIT = 1500000;

  localparam real CMP_DELAY = 4.0;

  typedef enum int {NORMAL, STUCK_LOW, STUCK_HIGH, IREF_ABSENT} mode_t;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic cal = 1'b0;
  logic cmp;
  logic en_ack;
  logic done, err, en_a, strobe;
  logic [8:0] code;

  int failures = 0;
  int checks = 0;
  int reset_unknowns = 0;
  int invariant_failures = 0;

  cal_logic #(.W(W), .K(K)) dut (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (en),
    .cal   (cal),
    .cmp   (cmp),
    .en_ack(en_ack),
    .done  (done),
    .err   (err),
    .code  (code),
    .en_a  (en_a),
    .strobe(strobe)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Run the kit clock gate beside the behavioural one
  logic kit_gated_clk;
  int gate_compares = 0;
  int gate_mismatches = 0;

  sg13g2_lgcp_1 kit_gate (
    .GCLK(kit_gated_clk),
    .CLK (clk),
    .GATE(dut.clock_enable)
  );

  always @(clk) begin
    #1;
    if (rst_n === 1'b1) begin
      gate_compares++;
      if (kit_gated_clk !== dut.gated_clk) gate_mismatches++;
    end
  end

  // Model the analog loop
  mode_t mode = NORMAL;
  int target = 0;
  logic decision = 1'b0;
  bit strict = 1'b1;
  realtime code_changed_at = 0.0;
  realtime strobe_rose_at = 0.0;
  bit strobe_high = 1'b0;

  // Return en_ack 2.5 clocks after en_a by default, away from the clock edges
  // ack_dip pulls it low as a fall of vcc below the detector's threshold would.
  realtime ack_rise = 50.0;
  realtime ack_fall = 50.0;
  bit ack_missing = 1'b0;
  logic ack_model = 1'b0;
  logic ack_dip = 1'b0;

  always @(en_a) begin
    if (en_a === 1'b1) ack_model <= #(ack_rise) ~ack_missing;
    else ack_model <= #(ack_fall) 1'b0;
  end

  assign en_ack = ack_model & ~ack_dip;

  always @(code) code_changed_at = $realtime;

  // Answer one up to and including the target, so a search ends exactly on it
  // With iref open, vref sits at vcc, above vsense at any current, so every trial is rejected.
  function automatic logic answer(input logic [8:0] trial);
    case (mode)
      STUCK_LOW:   return 1'b0;
      IREF_ABSENT: return 1'b0;
      STUCK_HIGH:  return 1'b1;
      default:     return (trial <= 9'(target)) ? 1'b1 : 1'b0;
    endcase
  endfunction

  // Hold the decision from the strobe to the next strobe, unknown while it resolves
  // Like the comparator, the model loses its result whenever en_a falls, and an unpowered strobe
  // decides nothing.
  int decision_id = 0;

  task automatic resolve(input logic value);
    int id;
    id = ++decision_id;
    #(CMP_DELAY);
    if (id == decision_id) decision = value;
  endtask

  always @(posedge strobe) begin
    strobe_high = 1'b1;
    strobe_rose_at = $realtime;
    if (strict) begin
      check(en_a === 1'b1 && en_ack === 1'b1, "strobe with the analog part powered");
      check($realtime - code_changed_at >= K * PERIOD - 0.5, "code settled K clocks before the strobe");
    end
    if (en_a === 1'b1) begin
      decision = 1'bx;
      resolve(answer(code));
    end else begin
      decision_id++;
      decision = 1'b0;
    end
  end

  always @(negedge en_a) begin
    decision_id++;
    decision = 1'b0;
  end

  always @(negedge strobe) begin
    realtime width;
    width = $realtime - strobe_rose_at;
    if (strict && strobe_high) check(width > PERIOD - 0.5 && width < PERIOD + 0.5, "strobe high for one clock");
    strobe_high = 1'b0;
  end

  // Pull cmp low while the comparator is unpowered
  assign cmp = (en_a === 1'b1) ? decision : 1'b0;

  // Track searches
  int starts = 0;
  int ends = 0;
  int strobes = 0;
  bit dead_decision = 1'b0;
  realtime done_at = 0.0;
  realtime err_at = 0.0;

  // Mark a search open from its start to its last read (state 5 is READ)
  bit open_search = 1'b0;
  int open_clocks = 0;
  int last_read_clock = 0;
  realtime last_read_at = 0.0;
  realtime en_a_fell_at = 0.0;
  int done_rises = 0;
  int zero_code_enables = 0;

  always @(posedge dut.gated_clk) begin
    if (dut.start === 1'b1) begin
      starts++;
      dead_decision = 1'b0;
      open_search = 1'b1;
      open_clocks = 0;
    end else if (open_search) begin
      open_clocks++;
      if (dut.state === 3'd5 && dut.bit_index === 4'd0) begin
        open_search = 1'b0;
        last_read_clock = open_clocks;
        last_read_at = $realtime;
      end
      if (dut.idle === 1'b1) open_search = 1'b0;
    end
  end

  always @(posedge dut.idle) ends++;
  always @(posedge strobe) strobes++;

  always @(posedge strobe) if (en_a !== 1'b1) dead_decision = 1'b1;
  always @(negedge en_a) if (open_search) dead_decision = 1'b1;

  always @(posedge done) begin
    done_at = $realtime;
    if (dead_decision) invariant("done raised after en_a fell between the start and the last read");
  end

  always @(posedge err) err_at = $realtime;
  always @(posedge done) done_rises++;
  always @(negedge en_a) en_a_fell_at = $realtime;

  // Catch en_a on code 0 between the clock samples too
  always @(en_a or code) begin
    #0.01;
    if (en_a === 1'b1 && code === 9'd0) zero_code_enables++;
  end

  // Watch the invariants on both clock edges
  always @(clk) begin
    #2;
    if (en_a === 1'b1 && code === 9'd0) invariant("en_a high on code 0");
    if (en_a === 1'b1 && en !== 1'b1) invariant("en_a high with en low");
    if (done === 1'b1 && err === 1'b1) invariant("done and err both high");
  end

  // Stop a runaway bench by clock count
  int cycles = 0;

  always @(posedge clk) begin
    cycles++;
    if (cycles > BENCH_LIMIT) begin
      $display("state %0d done %b en %b en_sync %b ack %b ack_sync %b pending %b starts %0d", dut.state, done, en, dut.en_sync, en_ack, dut.ack_sync, dut.pending, starts);
      $fatal(1, "bench ran past %0d clocks", BENCH_LIMIT);
    end
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s (code %0d done %b err %b en_a %b)", $realtime, what, code, done, err, en_a);
    end
  endtask

  task automatic invariant(input string what);
    invariant_failures++;
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  task automatic count_unknowns(input string when);
    int unknown = 0;
    logic [13:0] outputs;
    outputs = {done, err, en_a, strobe, code};
    for (int i = 0; i < 14; i++) if ($isunknown(outputs[i])) unknown++;
    reset_unknowns += unknown;
    check(unknown == 0, {"outputs known ", when});
    check(outputs === 14'd0, {"outputs cleared ", when});
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Place the next input change a given time after a rising clock edge
  task automatic after_edge(input real delay);
    @(posedge clk);
    #(delay);
  endtask

  task automatic reset_with(input logic en_level, input real release_phase);
    en = en_level;
    cal = 1'b0;
    #3 rst_n = 1'b0;
    #0.5 count_unknowns("during reset");
    check(en_a === 1'b0, "en_a low during reset");
    clocks(3);
    after_edge(release_phase);
    rst_n = 1'b1;
  endtask

  // Wait a bounded count of clocks for done on an idle search
  task automatic wait_done(input int limit, output bit ended);
    int waited = 0;
    while (!(done === 1'b1 && dut.idle === 1'b1) && waited < limit) begin
      @(posedge clk);
      waited++;
    end
    ended = (done === 1'b1 && dut.idle === 1'b1);
    #1;
  endtask

  // Start a search with a cal edge and return on its first clock
  task automatic start_by_cal();
    int first = starts;
    after_edge(3.0);
    cal = 1'b1;
    wait (starts > first);
    cal = 1'b0;
  endtask

  task automatic wait_end(input int first_ends, output bit ended);
    int waited = 0;
    while (ends == first_ends && waited < SEARCH_LIMIT) begin
      @(posedge clk);
      waited++;
    end
    ended = (ends != first_ends);
    #1;
  endtask

  function automatic int expected_code();
    case (mode)
      STUCK_LOW:   return 0;
      IREF_ABSENT: return 0;
      STUCK_HIGH:  return 511;
      default:     return target;
    endcase
  endfunction

  task automatic check_result(input string what);
    int expected = expected_code();
    bit valid = (expected != 0) && (expected != 511);
    check(code === 9'(expected), $sformatf("%s: code %0d, expected %0d", what, code, expected));
    check(done === valid && err === !valid, $sformatf("%s: done %b err %b for code %0d", what, done, err, expected));
    check(en_a === (en & valid), $sformatf("%s: en_a after the search", what));
  endtask

  // Follow one search to its end
  task automatic follow_search(input string what, input int first_starts, input int first_strobes,
                               input int first_ends, input realtime began, output realtime took);
    bit ended;
    wait_end(first_ends, ended);
    check(ended, {what, ": search ended"});
    check(starts == first_starts + 1, {what, ": exactly one search"});
    check(strobes == first_strobes + 9, {what, ": nine strobes"});
    check_result(what);
    took = (done === 1'b1 ? done_at : err_at) - began;
  endtask

  // Start a search from an enabled idle state with a cal pulse
  task automatic search_by_cal(input string what, output realtime took);
    int first_starts = starts;
    int first_strobes = strobes;
    int first_ends = ends;
    realtime began;
    after_edge(3.0);
    cal = 1'b1;
    began = $realtime;
    clocks(3);
    cal = 1'b0;
    follow_search(what, first_starts, first_strobes, first_ends, began, took);
  endtask

  // Start a search with a rising en where one is pending
  task automatic search_by_en(input string what, input real phase, output realtime took);
    int first_starts = starts;
    int first_strobes = strobes;
    int first_ends = ends;
    realtime began;
    after_edge(phase);
    en = 1'b1;
    began = $realtime;
    follow_search(what, first_starts, first_strobes, first_ends, began, took);
  endtask

  // Confirm that nothing starts for a while
  task automatic expect_quiet(input string what, input int span);
    int first_starts = starts;
    int first_strobes = strobes;
    clocks(span);
    check(starts == first_starts && strobes == first_strobes, {what, ": no search started"});
  endtask

  task automatic disable_logic();
    after_edge(7.0);
    en = 1'b0;
    #0.01 check(en_a === 1'b0, "en_a falls with en");
    clocks(8);
  endtask

  // Drop en at the nth clock that a search spends in one state, and follow the next enable
  // IDLE counts only the clocks between the enable and the start of the search.
  localparam int CONFIRM_STATE = 6;
  string state_names[7] = '{"IDLE", "ACK", "HOLD", "SETTLE", "STROBE", "READ", "CONFIRM"};
  int state_drops[7] = '{0, 0, 0, 0, 0, 0, 0};

  task automatic drop_in_state(input int state_index, input int nth, input real phase, output bit found);
    int seen = 0;
    int walked = 0;
    int enable_starts;
    int rises_before;
    int starts_before;
    int strobes_before;
    bit ended;
    string what;

    found = 1'b0;
    what = $sformatf("en dropped in %s, clock %0d, %0.0f ns after the edge", state_names[state_index], nth, phase);
    target = 1 + (state_index * 61 + nth * 13 + int'(phase)) % 509;
    reset_with(1'b0, 5.0);
    clocks(3);
    enable_starts = starts;
    after_edge(3.0);
    en = 1'b1;

    // Walk the search clock by clock
    while (!found && walked < SEARCH_LIMIT) begin
      after_edge(phase);
      walked++;
      if (int'(dut.state) == state_index && !(state_index == 0 && starts != enable_starts)) begin
        if (seen == nth) found = 1'b1;
        else seen++;
      end
      if (!found && done === 1'b1 && dut.idle === 1'b1) break;
    end
    if (!found) return;
    state_drops[state_index]++;

    // Drop en for ten clocks
    rises_before = done_rises;
    en = 1'b0;
    #0.01 check(en_a === 1'b0, {what, ": en_a falls with en"});
    clocks(10);
    check(dut.idle === 1'b1 && strobe === 1'b0, {what, ": logic idle"});

    if (state_index == CONFIRM_STATE) begin
      // Past the last read: the search ends with done and the wake-up keeps its code
      check(done === 1'b1 && err === 1'b0 && code === 9'(target),
            $sformatf("%s: done on code %0d after the last read, expected %0d", what, code, target));
      starts_before = starts;
      after_edge(5.0);
      en = 1'b1;
      #0.01 check(en_a === 1'b1, {what, ": en_a follows en on the kept code"});
      clocks(20);
      check(starts == starts_before && done === 1'b1 && code === 9'(target), {what, ": no search after the wake-up"});
    end else begin
      // Before the last read: aborted, and the next enable runs one whole search
      check(done === 1'b0 && err === 1'b0 && done_rises == rises_before, {what, ": aborted without done or err"});
      starts_before = starts;
      strobes_before = strobes;
      after_edge(5.0);
      en = 1'b1;
      wait_done(4 * SEARCH_LIMIT, ended);
      check(ended && code === 9'(target) && err === 1'b0 && en_a === 1'b1,
            $sformatf("%s: next enable ends on code %0d, expected %0d", what, code, target));
      check(starts == starts_before + 1 && strobes == strobes_before + 9, {what, ": next enable runs one whole search"});
    end
  endtask

  int aborted = 0;
  int completed = 0;
  int named[6] = '{1, 255, 256, 510, 0, 511};
  realtime took;
  realtime reset_took[20];
  realtime shortest, longest;
  logic [8:0] kept;
  int gated_edges;
  int search_clocks;
  real drop_lengths[5] = '{1.0, 3.0, 8.0, 14.0, 20.0};
  int restarted = 0;
  int kept_searches = 0;
  int state_at;
  int first_starts;
  int first_strobes;
  bit ended;
  bit found;
  int held_ends;
  int first_rises;
  int first_zero_enables;

  always @(posedge dut.gated_clk) gated_edges++;

  initial begin
    $display("cal_logic bench, W = %0d, K = %0d", W, K);

    // Check the outputs before the first clock edge
    #0.5 rst_n = 1'b0;
    #0.5 count_unknowns("at power-up");
    en = 1'b1;
    #1 check(en_a === 1'b0, "en_a low while held in reset");
    clocks(4);

    // Release reset at every phase of the clock
    $display("reset release at 20 clock phases");
    mode = NORMAL;
    target = 300;
    shortest = 1.0e9;
    longest = 0.0;
    for (int phase = 0; phase < 20; phase++) begin
      reset_with(1'b1, real'(phase));
      begin
        realtime released;
        int first_ends;
        released = $realtime;
        first_ends = ends;
        wait_end(first_ends, ended);
        check(ended, $sformatf("release phase %0d: search ended", phase));
        check_result($sformatf("release phase %0d", phase));
        reset_took[phase] = done_at - released;
      end
      if (reset_took[phase] < shortest) shortest = reset_took[phase];
      if (reset_took[phase] > longest) longest = reset_took[phase];
    end
    check(longest - shortest <= PERIOD + 0.5, "search time spread over release phases within one clock");
    check(longest <= CAL_LIMIT, "search within 2 us of reset release");
    $display("  reset release to done: %0.1f to %0.1f ns (%0.1f to %0.1f clocks)",
             shortest, longest, shortest / PERIOD, longest / PERIOD);

    // Assert reset during a search
    $display("reset asserted during a search");
    reset_with(1'b0, 5.0);
    clocks(3);
    check(dut.reset_n === 1'b1, "internal reset released with en low");
    search_by_en("after reset", 5.0, took);
    cal = 1'b1;
    clocks(30);
    #3 rst_n = 1'b0;
    #0.5 count_unknowns("asserted mid-search");
    clocks(2);
    cal = 1'b0;
    after_edge(5.0);
    rst_n = 1'b1;
    wait_end(ends, ended);
    check(ended && done === 1'b1 && code === 9'(target), "search runs again after reset mid-search");

    // Sweep every target through cal edges
    $display("targets 0 to 511 by cal edges");
    for (int value = 0; value < 512; value++) begin
      target = value;
      search_by_cal($sformatf("target %0d", value), took);
      check(took <= CAL_LIMIT, $sformatf("target %0d: %0.1f ns from the cal edge", value, took));
    end

    // Run the named targets from a fresh enable
    $display("named targets from enable");
    for (int i = 0; i < 6; i++) begin
      target = named[i];
      reset_with(1'b0, 5.0);
      clocks(3);
      search_by_en($sformatf("target %0d from enable", target), 5.0, took);
      check(took <= CAL_LIMIT, $sformatf("target %0d: %0.1f ns from en", target, took));
      $display("  target %0d: code %0d done %b err %b, %0.1f ns from en", target, code, done, err, took);
    end

    // Stick the comparator at either level
    $display("comparator stuck low and high");
    for (int stuck = 0; stuck < 2; stuck++) begin
      mode = stuck ? STUCK_HIGH : STUCK_LOW;
      reset_with(1'b0, 5.0);
      clocks(3);
      search_by_en(stuck ? "stuck high" : "stuck low", 5.0, took);
      clocks(5);
      check(en_a === 1'b0, "en_a stays low after err with en high");
      expect_quiet("en held high after err", 100);
      mode = NORMAL;
      target = 77;
      disable_logic();
      search_by_en("next enable after err", 5.0, took);
    end

    // Drop en at every half clock of a search
    $display("en dropped at every half clock of a search");
    mode = NORMAL;
    for (int step = 0; step < 2 * 84; step++) begin
      bit had_done;
      int first_ends;
      target = 137 + step;
      reset_with(1'b0, 5.0);
      clocks(3);
      strict = 1'b0;
      first_starts = starts;
      after_edge(3.0);
      en = 1'b1;
      wait (starts > first_starts);
      first_ends = ends;
      #(3.0 + step * PERIOD / 2);
      en = 1'b0;
      #0.01 check(en_a === 1'b0, $sformatf("drop step %0d: en_a falls with en", step));
      clocks(6);
      check(dut.idle === 1'b1 && ends == first_ends + 1, $sformatf("drop step %0d: search stopped", step));

      // Accept done only when en fell after the last read, which the dead-decision monitor confirms
      if (done === 1'b1) begin
        completed++;
        check(code === 9'(target) && err === 1'b0, $sformatf("drop step %0d: finished search keeps its code", step));
      end else begin
        aborted++;
        check(err === 1'b0, $sformatf("drop step %0d: aborted without err", step));
      end
      strict = 1'b1;
      if (done !== 1'b1) search_by_en($sformatf("drop step %0d, next enable", step), 9.0, took);
    end
    $display("  %0d drops aborted the search, %0d came after the last read", aborted, completed);

    // Hold cal high across an enable
    $display("cal held high across enable");
    target = 200;
    reset_with(1'b0, 5.0);
    clocks(3);
    cal = 1'b1;
    clocks(5);
    search_by_en("first enable with cal high", 5.0, took);
    expect_quiet("cal held high after the first search", 100);
    disable_logic();
    target = 201;
    after_edge(5.0);
    en = 1'b1;
    expect_quiet("cal held high across a wake-up", 100);
    check(done === 1'b1 && code === 9'd200 && en_a === 1'b1, "code kept with cal held high");
    cal = 1'b0;
    clocks(5);
    search_by_cal("cal edge after cal held high", took);

    // Raise cal while powered down and hold it through the wake-up
    $display("cal raised during power-down and held");
    for (int late = 0; late < 6; late++) begin
      kept = code;
      target = 230 + late;
      after_edge(7.0);
      en = 1'b0;
      clocks(late);
      #2 cal = 1'b1;
      clocks(10);
      after_edge(11.0);
      en = 1'b1;
      expect_quiet($sformatf("cal raised %0d clocks into power-down", late), 100);
      check(done === 1'b1 && code === kept, $sformatf("cal raised %0d clocks into power-down: code kept", late));
      cal = 1'b0;
      clocks(5);
    end

    // Pulse cal while powered down
    $display("cal pulsed during power-down");
    for (int late = 0; late < 6; late++) begin
      target = 220 + late;
      kept = code;
      after_edge(7.0);
      en = 1'b0;
      clocks(late);
      #2 cal = 1'b1;
      #(late == 0 ? 1.0 : late * 15.0) cal = 1'b0;
      clocks(10);
      after_edge(11.0);
      en = 1'b1;
      expect_quiet($sformatf("cal pulse %0d clocks after en fell", late), 100);
      check(done === 1'b1 && code === kept, $sformatf("cal pulse %0d clocks after en fell: code kept", late));
    end

    // Raise cal during a repeated search, then drop en in it
    $display("cal edge and en drop during a repeated search");
    for (int drop = 5; drop < 80; drop += 6) begin
      int first_ends;
      target = 300 + drop;
      first_starts = starts;
      first_ends = ends;
      after_edge(3.0);
      cal = 1'b1;
      clocks(3);
      cal = 1'b0;
      wait (starts > first_starts);
      #1 check(done === 1'b0, $sformatf("repeat %0d: done cleared at the start", drop));
      clocks(drop / 2);
      #3 cal = 1'b1;
      clocks(3);
      cal = 1'b0;
      clocks(drop - drop / 2 - 3 > 0 ? drop - drop / 2 - 3 : 0);
      after_edge(9.0);
      check(starts == first_starts + 1, $sformatf("repeat %0d: cal during the search ignored", drop));
      if (ends == first_ends) begin
        strict = 1'b0;
        en = 1'b0;
        clocks(6);
        if (done === 1'b1) begin
          check(code === 9'(target), $sformatf("repeat %0d: finished before the drop with its code", drop));
        end else begin
          check(err === 1'b0, $sformatf("repeat %0d: aborted without err", drop));
          search_by_en($sformatf("repeat %0d, next enable", drop), 5.0, took);
        end
        strict = 1'b1;
        after_edge(5.0);
        en = 1'b1;

        // Let en pass its three flops, so that the next cal edge is seen
        clocks(3);
      end else begin
        check_result($sformatf("repeat %0d, finished", drop));
      end
    end

    // Wake on the kept code without a clock
    $display("wake-up at 20 clock phases");
    for (int phase = 0; phase < 20; phase++) begin
      kept = code;
      disable_logic();
      clocks(10);
      gated_edges = 0;
      clocks(20);
      check(gated_edges == 0, $sformatf("wake phase %0d: logic clock stopped", phase));
      after_edge(real'(phase));
      en = 1'b1;
      #0.01 check(en_a === 1'b1, $sformatf("wake phase %0d: en_a follows en at once", phase));
      check(done === 1'b1 && code === kept, $sformatf("wake phase %0d: code kept", phase));
      clocks(3);
      check(gated_edges > 0, $sformatf("wake phase %0d: logic clock running", phase));
    end
    target = 411;
    search_by_cal("cal edge after the wake-ups", took);

    // Delay en_ack well past the hold time
    $display("slow and missing en_ack");
    ack_rise = 600.0;
    disable_logic();
    clocks(10);
    after_edge(3.0);
    en = 1'b1;
    target = 412;
    clocks(2);
    search_by_cal("cal edge just after a wake-up, slow en_ack", took);
    ack_rise = 50.0;
    target = 413;
    after_edge(3.0);
    cal = 1'b1;
    clocks(3);
    cal = 1'b0;
    clocks(40);
    strict = 1'b0;
    en = 1'b0;
    clocks(4);
    strict = 1'b1;
    ack_rise = 600.0;
    search_by_en("enable soon after an abort, slow en_ack", 3.0, took);
    ack_rise = 50.0;

    // Withhold en_ack
    mode = STUCK_LOW;
    search_by_cal("stuck low before a missing en_ack", took);
    disable_logic();
    ack_missing = 1'b1;
    after_edge(3.0);
    en = 1'b1;
    first_strobes = strobes;
    clocks(150);
    check(strobes == first_strobes && done === 1'b0 && err === 1'b0 && dut.idle === 1'b0,
          "missing en_ack holds the search before the first strobe");
    disable_logic();
    ack_missing = 1'b0;
    mode = NORMAL;
    target = 414;
    search_by_en("enable after a missing en_ack", 3.0, took);

    // Stop the clock after an err too
    mode = STUCK_LOW;
    search_by_cal("stuck low before power-down", took);
    disable_logic();
    clocks(10);
    gated_edges = 0;
    clocks(20);
    check(gated_edges == 0, "logic clock stopped after err");
    mode = NORMAL;
    target = 5;
    search_by_en("enable after err and power-down", 13.0, took);

    // Measure a search from its start to its last read
    mode = NORMAL;
    target = 290;
    search_by_cal("reference search for the short drops", took);
    search_clocks = last_read_clock + 3;
    $display("short en drops at every clock of a search, last read %0d clocks after the start", last_read_clock);

    // Drop en for 1 ns to one clock at 10 phases of every clock of a search
    strict = 1'b0;
    restarted = 0;
    kept_searches = 0;
    for (int k = 0; k <= search_clocks; k++) begin
      for (int phase = 0; phase < 10; phase++) begin
        for (int i = 0; i < 5; i++) begin
          bit was_open;
          string what;
          what = $sformatf("drop of %0.0f ns at clock %0d + %0.1f ns", drop_lengths[i], k, 2.0 * phase + 0.5);
          target = 1 + (k * 131 + phase * 17 + i * 7) % 509;
          first_starts = starts;
          start_by_cal();
          clocks(k);
          #(2.0 * phase + 0.5);
          was_open = open_search;
          en = 1'b0;
          #(drop_lengths[i]);
          en = 1'b1;
          wait_done(4 * SEARCH_LIMIT, ended);
          check(ended && code === 9'(target) && err === 1'b0 && en_a === 1'b1,
                $sformatf("%s: done on code %0d, expected %0d", what, code, target));
          if (was_open) begin
            check(starts >= first_starts + 2, {what, ": search restarted"});
            restarted++;
          end else begin
            check(starts == first_starts + 1, {what, ": search kept after its last read"});
            kept_searches++;
          end

          // Let en pass its three flops, so that the next cal edge is seen
          clocks(3);
        end
      end
    end
    $display("  %0d drops restarted the search, %0d came after the last read", restarted, kept_searches);

    // Pull en_ack low for three clocks at every clock of a search, as a dip of vcc would
    $display("en_ack dips at every clock of a search");
    restarted = 0;
    kept_searches = 0;
    for (int k = 0; k <= search_clocks; k++) begin
      string what;
      what = $sformatf("en_ack dip at clock %0d", k);
      target = 1 + (k * 97) % 509;
      first_starts = starts;
      start_by_cal();
      clocks(k);
      #5.5;
      state_at = int'(dut.state);
      ack_dip = 1'b1;
      clocks(3);
      ack_dip = 1'b0;
      wait_done(4 * SEARCH_LIMIT, ended);
      check(ended && code === 9'(target) && err === 1'b0 && en_a === 1'b1,
            $sformatf("%s: done on code %0d, expected %0d", what, code, target));

      // Expect a restart from HOLD to READ (states 2 to 5), none once idle
      if (state_at >= 2 && state_at <= 5) begin
        check(starts >= first_starts + 2, {what, ": search restarted"});
        restarted++;
      end
      if (state_at == 0) begin
        check(starts == first_starts + 1, {what, ": code kept after done"});
        kept_searches++;
      end
    end
    $display("  %0d dips restarted the search, %0d came after done", restarted, kept_searches);
    strict = 1'b1;

    // Open iref: every trial is rejected, so the search must end on code 0 with err
    $display("iref absent, then restored");
    mode = IREF_ABSENT;
    reset_with(1'b0, 5.0);
    clocks(3);
    first_rises = done_rises;
    first_zero_enables = zero_code_enables;
    search_by_en("iref absent, first enable", 5.0, took);
    check(err_at > last_read_at && err_at - last_read_at <= 3 * PERIOD + 0.5, "iref absent: err rises after the last read");
    check(en_a_fell_at > last_read_at - 0.5 && en_a_fell_at < last_read_at + 0.5, "iref absent: en_a falls at the last read");
    expect_quiet("iref absent, en held high after err", 100);
    check(en_a === 1'b0 && err === 1'b1 && done === 1'b0 && code === 9'd0, "iref absent: en_a stays low on code 0 with en high");
    disable_logic();
    search_by_en("iref absent, next enable", 5.0, took);
    check(en_a_fell_at > last_read_at - 0.5 && en_a_fell_at < last_read_at + 0.5, "iref absent, next enable: en_a falls at the last read");
    check(done_rises == first_rises, "iref absent: done never rose");
    check(zero_code_enables == first_zero_enables, "iref absent: en_a never high on code 0");

    // Restore iref, first by a cal edge, then across a power-down after a failed recalibration
    mode = NORMAL;
    target = 345;
    search_by_cal("iref restored, cal edge", took);
    mode = IREF_ABSENT;
    search_by_cal("iref opened before a recalibration", took);
    mode = NORMAL;
    target = 346;
    disable_logic();
    search_by_en("iref restored, next enable", 5.0, took);
    check(zero_code_enables == first_zero_enables, "iref absent and restored: en_a never high on code 0");

    // Hold cal high from its edge through a search, power-downs, a reset and an abort
    $display("cal held high through a search, power-downs, a reset and an abort");
    target = 260;
    reset_with(1'b0, 5.0);
    clocks(3);
    search_by_en("calibration before cal is raised", 5.0, took);
    target = 261;
    first_starts = starts;
    first_strobes = strobes;
    held_ends = ends;
    after_edge(3.0);
    cal = 1'b1;
    wait_end(held_ends, ended);
    check(ended && starts == first_starts + 1 && strobes == first_strobes + 9, "cal held high: its edge starts one search");
    check_result("cal held high through its search");
    expect_quiet("cal held high after its search", 100);
    for (int round = 0; round < 3; round++) begin
      target = 262 + round;
      disable_logic();
      clocks(10);
      after_edge(5.0 + 4.0 * round);
      en = 1'b1;
      #0.01 check(en_a === 1'b1, $sformatf("cal held high, wake-up %0d: en_a follows en", round));
      expect_quiet($sformatf("cal held high, wake-up %0d", round), 100);
      check(done === 1'b1 && code === 9'd261, $sformatf("cal held high, wake-up %0d: code kept", round));
    end

    // Reset with cal still high arms one search, and an abort of it restarts once
    target = 270;
    en = 1'b0;
    #3 rst_n = 1'b0;
    clocks(3);
    after_edge(5.0);
    rst_n = 1'b1;
    clocks(3);
    search_by_en("cal held high, enable after reset", 5.0, took);
    expect_quiet("cal held high after the search that reset armed", 100);
    target = 271;
    reset_with(1'b0, 5.0);
    cal = 1'b1;
    clocks(3);
    first_starts = starts;
    after_edge(5.0);
    en = 1'b1;
    clocks(30);
    strict = 1'b0;
    en = 1'b0;
    clocks(6);
    strict = 1'b1;
    check(starts == first_starts + 1 && done === 1'b0 && err === 1'b0, "cal held high: search aborted by en");
    search_by_en("cal held high, enable after the abort", 5.0, took);
    for (int round = 0; round < 2; round++) begin
      disable_logic();
      after_edge(7.0);
      en = 1'b1;
      expect_quiet($sformatf("cal held high after the restart, wake-up %0d", round), 100);
    end
    check(starts == first_starts + 2 && code === 9'd271 && done === 1'b1, "cal held high: one start and one restart in all");
    cal = 1'b0;
    clocks(5);

    // Drop en in every clock of each state of a search, at two phases
    $display("en dropped in each state and once done");
    strict = 1'b0;
    for (int state_index = 0; state_index < 7; state_index++) begin
      for (int half = 0; half < 2; half++) begin
        for (int nth = 0; nth < SEARCH_LIMIT; nth++) begin
          drop_in_state(state_index, nth, half ? 13.0 : 3.0, found);
          if (!found) break;
        end
      end
    end
    strict = 1'b1;
    for (int state_index = 0; state_index < 7; state_index++) begin
      check(state_drops[state_index] > 0, $sformatf("en dropped in %s at least once", state_names[state_index]));
      $display("  %-8s %0d drops", state_names[state_index], state_drops[state_index]);
    end

    // Drop en once done: the code is kept and the wake-up needs no search
    for (int phase = 0; phase < 20; phase += 3) begin
      string what;
      what = $sformatf("en dropped %0d ns after an edge once done", phase);
      target = 100 + phase;
      reset_with(1'b0, 5.0);
      clocks(3);
      search_by_en({what, ", search"}, 5.0, took);
      first_starts = starts;
      after_edge(real'(phase) + 0.5);
      en = 1'b0;
      #0.01 check(en_a === 1'b0, {what, ": en_a falls with en"});
      clocks(10);
      check(done === 1'b1 && code === 9'(target), {what, ": code kept in power-down"});
      after_edge(5.0);
      en = 1'b1;
      #0.01 check(en_a === 1'b1, {what, ": en_a follows en at once"});
      expect_quiet({what, ", wake-up"}, 20);
      check(done === 1'b1 && code === 9'(target) && starts == first_starts, {what, ": wakes on the kept code"});
    end

    check(gate_compares > 1000 && gate_mismatches == 0,
          $sformatf("behavioural gate matches sg13g2_lgcp_1 (%0d of %0d edges differ)", gate_mismatches, gate_compares));
    check(invariant_failures == 0, "invariants held");

    $display("bench done after %0d clocks, %0d searches", cycles, starts);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
