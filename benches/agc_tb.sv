`timescale 1ns/1ps

// napdb_agc testbench

module agc_tb;

  localparam int   UPDATE     = 8;
  localparam int   WAKE_EDGES = 2 + 2 * UPDATE;
  localparam real  HI_MV      = 100.0;
  localparam real  LO_MV      = 63.0;
  localparam real  STEP_DB    = 1.28;

  // pick clocks 0, 3 and 7 of an update
  localparam logic [11:0] FIRST_MIDDLE_LAST = {4'd7, 4'd3, 4'd0};

  logic       clk     = 1'b0;
  logic       rst_n;
  logic       en      = 1'b0;
  logic       agc_en  = 1'b0;
  logic [3:0] code_in = '0;
  logic       hi;
  logic       lo;
  logic [3:0] code;
  logic       settled;
  logic       over;
  logic       under;

  logic use_detector = 1'b0;
  logic hi_bench     = 1'b0;
  logic lo_bench     = 1'b0;
  logic hi_detector;
  logic lo_detector;

  int checks   = 0;
  int failures = 0;
  int seed     = 7;

  assign hi = use_detector ? hi_detector : hi_bench;
  assign lo = use_detector ? lo_detector : lo_bench;

  napdb_agc dut (.*);

  agc_detector #(.HI_MV(HI_MV), .LO_MV(LO_MV), .STEP_DB(STEP_DB)) detector (
    .clk  (clk),
    .en   (en),
    .code (code),
    .hi   (hi_detector),
    .lo   (lo_detector)
  );

  always #25 clk = ~clk;

  // record every change of the code
  realtime last_rise   = -1.0;
  realtime last_change = -1.0;
  logic [3:0] code_before = '0;
  logic [3:0] code_last   = '0;
  int code_changes = 0;
  int code_glitches = 0;

  always @(posedge clk) last_rise = $realtime;

  // Two changes in one time step would show a bit that moved on its own.
  always @(code) begin
    if (rst_n === 1'b1 && ($realtime == last_change || $realtime != last_rise)) begin
      code_glitches++;
      $display("FAIL %0t ns: code moved to %0d away from a single clock edge", $realtime, code);
    end
    code_before = code_last;
    code_last   = code;
    last_change = $realtime;
    code_changes++;
  end

  // count and report checks
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t ns: %s", $realtime, what);
    end
  endtask

  task automatic expect_state(input [3:0] want_code, input bit want_settled, input bit want_over,
                              input bit want_under, input string where);
    check(code === want_code && settled === want_settled && over === want_over && under === want_under,
          $sformatf("%s: code %0d settled %b over %b under %b, expected %0d %b %b %b", where,
                    code, settled, over, under, want_code, want_settled, want_over, want_under));
  endtask

  // Inputs change 1 ns after a rising edge, as the detector's do.
  task automatic next_edge();
    @(posedge clk);
    #1;
  endtask

  task automatic edges(input int count);
    repeat (count) next_edge();
  endtask

  // drive one update, bit i on clock i
  task automatic update(input logic [7:0] hi_pattern, input logic [7:0] lo_pattern);
    for (int i = 0; i < UPDATE; i++) begin
      hi_bench = hi_pattern[i];
      lo_bench = lo_pattern[i];
      next_edge();
    end
    hi_bench = 1'b0;
    lo_bench = 1'b0;
  endtask

  task automatic quiet_updates(input int count);
    repeat (count) update(8'h00, 8'h00);
  endtask

  // Reset, wake and load a code, so that the next edge starts an update.
  task automatic start(input [3:0] start_code);
    use_detector = 1'b0;
    hi_bench     = 1'b0;
    lo_bench     = 1'b0;
    rst_n        = 1'b0;
    agc_en       = 1'b0;
    en           = 1'b1;
    code_in      = start_code;
    next_edge();
    rst_n = 1'b1;
    edges(2);
    agc_en = 1'b1;
    quiet_updates(2);
  endtask

  // Reset with the loop on, so that the wake-up follows the reset release.
  task automatic release_reset();
    rst_n   = 1'b0;
    en      = 1'b1;
    agc_en  = 1'b1;
    code_in = 4'd9;
    next_edge();
    rst_n = 1'b1;
  endtask

  // Closed loop on the detector model, counted from the first update after
  // the wake-up: the last step, the update at which settled rose (-1 if
  // never), and the steps, clocks with lo and detector levels after it.
  task automatic closed_loop(input [3:0] start_code, input int updates, output int last_step_at,
                             output int settled_at, output int steps_after, output int lo_clocks_after,
                             output real level_min, output real level_max);
    logic [3:0] previous;
    start(start_code);
    use_detector    = 1'b1;
    last_step_at    = 0;
    settled_at      = -1;
    steps_after     = 0;
    lo_clocks_after = 0;
    level_min       = 1.0e9;
    level_max       = 0.0;
    for (int u = 1; u <= updates; u++) begin
      previous = code;
      for (int i = 0; i < UPDATE; i++) begin
        next_edge();
        if (settled_at >= 0) begin
          if (lo === 1'b1) lo_clocks_after++;
          if (detector.level_mv < level_min) level_min = detector.level_mv;
          if (detector.level_mv > level_max) level_max = detector.level_mv;
        end
      end
      if (code !== previous) begin
        last_step_at = u;
        if (settled_at >= 0) steps_after++;
      end
      if (settled_at < 0 && settled === 1'b1) settled_at = u;
    end
    use_detector = 1'b0;
  endtask

  // run the cases
  task automatic case_reset();
    $display("case: reset");
    #5;
    rst_n   = 1'b0;
    en      = 1'b1;
    agc_en  = 1'b1;
    code_in = 4'd9;
    hi_bench = 1'b1;
    lo_bench = 1'b1;
    #1;
    expect_state(4'd0, 1'b0, 1'b0, 1'b0, "reset asserted");
    edges(5);
    expect_state(4'd0, 1'b0, 1'b0, 1'b0, "reset held over 5 clocks");
    hi_bench = 1'b0;
  endtask

  task automatic case_wake_after_reset();
    $display("case: en high at reset release counts as en rising");
    release_reset();
    lo_bench = 1'b1;
    for (int edge_count = 1; edge_count <= WAKE_EDGES + UPDATE; edge_count++) begin
      next_edge();
      if (edge_count == WAKE_EDGES + UPDATE)
        check(code === 4'd1, $sformatf("first step at edge %0d after release: code %0d", edge_count, code));
      else if (code !== 4'd0)
        check(1'b0, $sformatf("code %0d at edge %0d after release, before the first step", code, edge_count));
    end
    edges(UPDATE);
    check(code === 4'd2, $sformatf("second step one update later: code %0d", code));
    lo_bench = 1'b0;

    $display("case: the two wake updates do not count towards settled");
    release_reset();
    edges(WAKE_EDGES + 4 * UPDATE - 1);
    check(settled === 1'b0, "settled before the fourth counted update");
    next_edge();
    check(settled === 1'b1, "settled at the end of the fourth counted update");

    $display("case: no flag during the wake updates");
    release_reset();
    hi_bench = 1'b1;
    edges(WAKE_EDGES + UPDATE - 1);
    check(over === 1'b0, "over set during the wake updates");
    next_edge();
    check(over === 1'b1 && code === 4'd0, $sformatf("over at the first counted update: over %b code %0d", over, code));
    hi_bench = 1'b0;
  endtask

  task automatic case_manual();
    logic [3:0] applied;
    $display("case: agc_en low, the code follows code_in on every clock");
    start(4'd5);
    agc_en = 1'b0;
    for (int i = 0; i < 24; i++) begin
      applied  = 4'($random(seed));
      code_in  = applied;
      hi_bench = 1'($random(seed));
      lo_bench = 1'($random(seed));
      next_edge();
      check(code === applied, $sformatf("code %0d after code_in %0d", code, applied));
    end

    $display("case: agc_en rises, the loop resumes from the code held");
    code_in  = 4'd11;
    hi_bench = 1'b0;
    lo_bench = 1'b0;
    edges(3);
    agc_en  = 1'b1;
    code_in = 4'd2;
    update(8'h00, 8'hff);
    expect_state(4'd12, 1'b0, 1'b0, 1'b0, "first update after agc_en rises, lo throughout");
    update(8'h10, 8'h00);
    expect_state(4'd11, 1'b0, 1'b0, 1'b0, "second update, hi on clock 4");

    $display("case: agc_en low, the code follows code_in while en is low too");
    agc_en = 1'b0;
    en     = 1'b0;
    edges(3);
    for (int i = 0; i < 8; i++) begin
      applied = 4'($random(seed));
      code_in = applied;
      next_edge();
      check(code === applied, $sformatf("code %0d after code_in %0d with en low", code, applied));
    end

    // The wake-up's two updates are the loop's first two after en rises,
    // however long agc_en stays low.
    $display("case: en rises while agc_en is low, the first two updates after agc_en rises make no step");
    code_in = 4'd3;
    en      = 1'b1;
    edges(4 * UPDATE);
    agc_en = 1'b1;
    update(8'h00, 8'hff);
    update(8'h00, 8'hff);
    expect_state(4'd3, 1'b0, 1'b0, 1'b0, "two updates after agc_en rises, lo throughout");
    update(8'h00, 8'hff);
    expect_state(4'd4, 1'b0, 1'b0, 1'b0, "third update after agc_en rises, lo throughout");

    $display("case: agc_en low clears the update count");
    start(4'd6);
    update(8'h00, 8'h00);
    for (int i = 0; i < 4; i++) begin
      hi_bench = 1'b1;
      next_edge();
    end
    hi_bench = 1'b0;
    agc_en   = 1'b0;
    code_in  = 4'd6;
    next_edge();
    agc_en = 1'b1;
    update(8'h00, 8'hff);
    expect_state(4'd7, 1'b0, 1'b0, 1'b0, "hi before agc_en fell must not count");

    $display("case: agc_en low clears settled, over and under");
    start(4'd8);
    quiet_updates(4);
    expect_state(4'd8, 1'b1, 1'b0, 1'b0, "settled before agc_en falls");
    agc_en  = 1'b0;
    code_in = 4'd8;
    next_edge();
    expect_state(4'd8, 1'b0, 1'b0, 1'b0, "settled after agc_en falls");
    start(4'd0);
    update(8'h01, 8'h00);
    expect_state(4'd0, 1'b0, 1'b1, 1'b0, "over before agc_en falls");
    agc_en = 1'b0;
    next_edge();
    check(over === 1'b0, "over after agc_en falls");
    start(4'd15);
    update(8'h00, 8'hff);
    expect_state(4'd15, 1'b0, 1'b0, 1'b1, "under before agc_en falls");
    agc_en = 1'b0;
    next_edge();
    check(under === 1'b0, "under after agc_en falls");
  endtask

  task automatic case_single_hi();
    int position;
    for (int p = 0; p < 3; p++) begin
      position = FIRST_MIDDLE_LAST[4 * p +: 4];
      $display("case: hi on clock %0d only steps down", position);
      start(4'd8);
      for (int i = 0; i < UPDATE - 1; i++) begin
        hi_bench = i == position;
        next_edge();
        check(code === 4'd8, $sformatf("code moved to %0d inside the update", code));
      end
      hi_bench = position == UPDATE - 1;
      next_edge();
      hi_bench = 1'b0;
      expect_state(4'd7, 1'b0, 1'b0, 1'b0, $sformatf("hi on clock %0d", position));
    end

    // No detector gives hi and lo on one clock, so hi takes the update.
    $display("case: hi on one clock and lo throughout steps down");
    start(4'd8);
    update(8'h08, 8'hff);
    expect_state(4'd7, 1'b0, 1'b0, 1'b0, "hi on clock 3 with lo on all 8");
    start(4'd15);
    update(8'h40, 8'hff);
    expect_state(4'd14, 1'b0, 1'b0, 1'b0, "hi on clock 6 with lo on all 8 at code 15");
  endtask

  task automatic case_lo_seven();
    int position;
    for (int p = 0; p < 3; p++) begin
      position = FIRST_MIDDLE_LAST[4 * p +: 4];
      $display("case: lo on 7 of 8 clocks, clock %0d without, makes no step", position);
      start(4'd8);
      update(8'h00, ~(8'h01 << position));
      expect_state(4'd8, 1'b0, 1'b0, 1'b0, $sformatf("lo missing on clock %0d", position));
    end
    $display("case: lo on all 8 clocks steps up");
    update(8'h00, 8'hff);
    expect_state(4'd9, 1'b0, 1'b0, 1'b0, "lo on all 8");
  endtask

  task automatic case_range_ends();
    $display("case: hi update at code 0 sets over");
    start(4'd1);
    update(8'h20, 8'h00);
    expect_state(4'd0, 1'b0, 1'b0, 1'b0, "hi update at code 1");
    update(8'h01, 8'h00);
    expect_state(4'd0, 1'b0, 1'b1, 1'b0, "hi update at code 0");
    update(8'h80, 8'h00);
    expect_state(4'd0, 1'b0, 1'b1, 1'b0, "second hi update at code 0");
    update(8'h00, 8'h7f);
    expect_state(4'd0, 1'b0, 1'b0, 1'b0, "quiet update at code 0 clears over");
    update(8'h01, 8'h00);
    expect_state(4'd0, 1'b0, 1'b1, 1'b0, "hi update at code 0 again");
    update(8'h00, 8'hff);
    expect_state(4'd1, 1'b0, 1'b0, 1'b0, "lo update at code 0 clears over and steps up");

    $display("case: lo update at code 15 sets under");
    start(4'd14);
    update(8'h00, 8'hff);
    expect_state(4'd15, 1'b0, 1'b0, 1'b0, "lo update at code 14");
    update(8'h00, 8'hff);
    expect_state(4'd15, 1'b0, 1'b0, 1'b1, "lo update at code 15");
    update(8'h00, 8'hff);
    expect_state(4'd15, 1'b0, 1'b0, 1'b1, "second lo update at code 15");
    update(8'h00, 8'h00);
    expect_state(4'd15, 1'b0, 1'b0, 1'b0, "quiet update at code 15 clears under");
    update(8'h00, 8'hff);
    expect_state(4'd15, 1'b0, 1'b0, 1'b1, "lo update at code 15 again");
    update(8'h04, 8'h00);
    expect_state(4'd14, 1'b0, 1'b0, 1'b0, "hi update at code 15 clears under and steps down");
  endtask

  task automatic case_settled();
    $display("case: settled after 4 quiet updates");
    start(4'd8);
    quiet_updates(3);
    expect_state(4'd8, 1'b0, 1'b0, 1'b0, "after 3 quiet updates");
    update(8'h00, 8'hef);
    expect_state(4'd8, 1'b1, 1'b0, 1'b0, "after 4 quiet updates, the last with lo on 7 clocks");
    quiet_updates(2);
    expect_state(4'd8, 1'b1, 1'b0, 1'b0, "after 6 quiet updates");

    $display("case: settled falls at a hi update and at a lo update");
    update(8'h40, 8'h00);
    expect_state(4'd7, 1'b0, 1'b0, 1'b0, "hi update after settled");
    quiet_updates(3);
    update(8'h02, 8'h00);
    expect_state(4'd6, 1'b0, 1'b0, 1'b0, "hi update after 3 quiet updates");
    quiet_updates(4);
    expect_state(4'd6, 1'b1, 1'b0, 1'b0, "4 quiet updates after it");
    update(8'h00, 8'hff);
    expect_state(4'd7, 1'b0, 1'b0, 1'b0, "lo update after settled");

    $display("case: settled falls at a hi update at code 0");
    start(4'd0);
    quiet_updates(4);
    expect_state(4'd0, 1'b1, 1'b0, 1'b0, "settled at code 0");
    update(8'h01, 8'h00);
    expect_state(4'd0, 1'b0, 1'b1, 1'b0, "hi update at code 0 after settled");
  endtask

  task automatic case_enable();
    int edge_count;
    $display("case: en low freezes the code and clears settled");
    start(4'd8);
    quiet_updates(4);
    expect_state(4'd8, 1'b1, 1'b0, 1'b0, "settled before en falls");
    lo_bench = 1'b1;
    edges(3);
    en = 1'b0;
    edges(3);
    expect_state(4'd8, 1'b0, 1'b0, 1'b0, "three clocks after en falls");
    for (int i = 0; i < 10 * UPDATE + 5; i++) begin
      hi_bench = 1'($random(seed));
      next_edge();
      if (code !== 4'd8 || settled !== 1'b0)
        check(1'b0, $sformatf("while en is low: code %0d settled %b", code, settled));
    end
    check(code === 4'd8, "code frozen while en is low");

    $display("case: en rises, two updates without a step, then a fresh count");
    hi_bench = 1'b0;
    lo_bench = 1'b1;
    en       = 1'b1;
    for (edge_count = 1; edge_count < WAKE_EDGES + UPDATE; edge_count++) begin
      next_edge();
      if (code !== 4'd8) check(1'b0, $sformatf("code %0d at edge %0d after en rises", code, edge_count));
    end
    next_edge();
    check(code === 4'd9, $sformatf("first step at edge %0d after en rises: code %0d", edge_count, code));
    lo_bench = 1'b0;

    $display("case: en low clears over and under");
    start(4'd0);
    update(8'h01, 8'h00);
    expect_state(4'd0, 1'b0, 1'b1, 1'b0, "over before en falls");
    en = 1'b0;
    edges(3);
    check(over === 1'b0, "over three clocks after en falls");
    start(4'd15);
    update(8'h00, 8'hff);
    expect_state(4'd15, 1'b0, 1'b0, 1'b1, "under before en falls");
    en = 1'b0;
    edges(3);
    check(under === 1'b0, "under three clocks after en falls");
    en = 1'b1;
  endtask

  task automatic case_reset_in_update();
    $display("case: reset in the middle of an update");
    start(4'd9);
    quiet_updates(4);
    lo_bench = 1'b1;
    edges(4);
    hi_bench = 1'b1;
    edges(1);
    rst_n = 1'b0;
    #1;
    expect_state(4'd0, 1'b0, 1'b0, 1'b0, "1 ns into reset, before the next edge");
    hi_bench = 1'b0;
    edges(2);
    rst_n = 1'b1;
    for (int edge_count = 1; edge_count < WAKE_EDGES + UPDATE; edge_count++) begin
      next_edge();
      if (code !== 4'd0 || over !== 1'b0)
        check(1'b0, $sformatf("code %0d over %b at edge %0d after release", code, over, edge_count));
    end
    next_edge();
    expect_state(4'd1, 1'b0, 1'b0, 1'b0, "fresh update after the reset, lo throughout");
    lo_bench = 1'b0;
  endtask

  task automatic case_one_edge();
    int changes;
    $display("case: all four code bits change on one edge");
    start(4'd7);
    changes = code_changes;
    update(8'h00, 8'hff);
    check(code === 4'd8 && code_changes == changes + 1 && code_before === 4'd7,
          $sformatf("7 to 8: code %0d in %0d changes, from %0d", code, code_changes - changes, code_before));
    changes = code_changes;
    update(8'h01, 8'h00);
    check(code === 4'd7 && code_changes == changes + 1 && code_before === 4'd8,
          $sformatf("8 to 7: code %0d in %0d changes, from %0d", code, code_changes - changes, code_before));
    agc_en  = 1'b0;
    code_in = 4'd0;
    next_edge();
    changes = code_changes;
    code_in = 4'd15;
    next_edge();
    check(code === 4'd15 && code_changes == changes + 1 && code_before === 4'd0,
          $sformatf("0 to 15 from code_in: code %0d in %0d changes, from %0d", code, code_changes - changes, code_before));
  endtask

  task automatic case_loop(input string name, input [3:0] start_code, input real peak_mv,
                           input real period_ns, input bit expect_lo_dips);
    int last_step_at, settled_at, steps_after, lo_clocks;
    real level_min, level_max;
    $display("case: %s from code %0d", name, start_code);
    if (period_ns > 0.0) detector.two_tone(peak_mv, period_ns);
    else                 detector.sine(peak_mv);
    closed_loop(start_code, 17 + 40, last_step_at, settled_at, steps_after, lo_clocks, level_min, level_max);
    $display("  last step at update %0d, settled at update %0d at code %0d, level %.1f to %.1f mV, lo on %0d of %0d clocks after",
             last_step_at, settled_at, code, level_min, level_max, lo_clocks, (17 + 40 - settled_at) * UPDATE);
    check(last_step_at <= 17, $sformatf("%s: last step at update %0d", name, last_step_at));
    check(settled_at == last_step_at + 4, $sformatf("%s: settled at update %0d", name, settled_at));
    check(settled === 1'b1 && steps_after == 0, $sformatf("%s: %0d steps after settled", name, steps_after));
    check(level_max <= HI_MV && level_max >= LO_MV,
          $sformatf("%s: peak level %.1f mV outside the window", name, level_max));
    if (expect_lo_dips)
      check(lo_clocks > 0 && level_min < LO_MV,
            $sformatf("%s: lo on %0d clocks after settled, dips expected", name, lo_clocks));
  endtask

  task automatic case_range_loop(input string name, input [3:0] start_code, input real peak_mv,
                                 input [3:0] end_code, input bit want_over);
    int settled_clocks;
    $display("case: %s from code %0d", name, start_code);
    detector.sine(peak_mv);
    start(start_code);
    use_detector = 1'b1;
    settled_clocks = 0;
    for (int i = 0; i < (17 + 20) * UPDATE; i++) begin
      next_edge();
      if (settled === 1'b1) settled_clocks++;
    end
    use_detector = 1'b0;
    check(code === end_code && over === want_over && under === !want_over,
          $sformatf("%s: code %0d over %b under %b", name, code, over, under));
    check(settled_clocks == 0, $sformatf("%s: settled high on %0d clocks", name, settled_clocks));
  endtask

  task automatic case_wake_loop();
    logic [3:0] held;
    int steps;
    int last_step_at, settled_at, steps_after, lo_clocks;
    real level_min, level_max;
    $display("case: en low and high under the loop, outputs off the common mode after wake");
    detector.sine(20.0);
    closed_loop(4'd0, 17, last_step_at, settled_at, steps_after, lo_clocks, level_min, level_max);
    held = code;
    check(settled === 1'b1, $sformatf("settled before en falls, code %0d", code));
    use_detector = 1'b1;
    detector.wake_hi_ns = 600.0;
    en = 1'b0;
    edges(40);
    steps = code_changes;
    en = 1'b1;
    for (int i = 0; i < 20 * UPDATE; i++) next_edge();
    check(code === held && code_changes == steps,
          $sformatf("code %0d after the wake-up, %0d before", code, held));
    check(settled === 1'b1, "settled again after the wake-up");
    detector.wake_hi_ns = 0.0;
    use_detector = 1'b0;
  endtask

  initial begin
    $display("agc_tb: napdb_agc with the detector model, %0.0f mV and %0.0f mV window", HI_MV, LO_MV);

    case_reset();
    case_wake_after_reset();
    case_manual();
    case_single_hi();
    case_lo_seven();
    case_range_ends();
    case_settled();
    case_enable();
    case_reset_in_update();
    case_one_edge();

    // The first clock of an update reads the decision made on the code before,
    // so from above the loop steps once more than the window needs.
    case_loop("sine", 4'd0, 20.0, 0.0, 1'b0);
    case_loop("sine", 4'd15, 20.0, 0.0, 1'b0);

    // A 19 and 21 MHz two-tone has a 500 ns envelope, longer than an update.
    case_loop("two-tone", 4'd0, 20.0, 500.0, 1'b1);
    case_loop("two-tone", 4'd15, 20.0, 500.0, 1'b1);

    case_range_loop("input too large", 4'd15, 400.0, 4'd0, 1'b1);
    case_range_loop("input too small", 4'd0, 3.0, 4'd15, 1'b0);

    case_wake_loop();

    check(code_glitches == 0, $sformatf("%0d code changes away from a single clock edge", code_glitches));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a bench that hangs, without printing its figure.
  initial begin
    #1ms;
    $fatal(1, "agc_tb: not finished after 1 ms of simulated time");
  end

endmodule
