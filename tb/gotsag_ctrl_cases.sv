`timescale 1ns/1ps

module quantizer_model (
  input  logic       qclr,
  input  logic       strobe,
  input  logic [6:0] code,
  input  int         hold_ns,
  output logic [6:0] q,
  output logic       ready
);

  initial begin
    q     = '0;
    ready = 1'b0;
  end

  // latches held in reset ignore the strobe
  always @(posedge strobe)
    if (!qclr) begin
      #0.5;
      q     = code;
      ready = 1'b1;
    end

  always @(posedge qclr) begin
    #(hold_ns);
    q     = '0;
    ready = 1'b0;
  end

endmodule

module gotsag_ctrl_cases;

  localparam logic [63:0] TRAINED_TABLE = 64'h78685848_38281810;

  function automatic int table_value(int state);
    return int'(TRAINED_TABLE[8*state +: 8]);
  endfunction

  function automatic int table_units(int state);
    return (table_value(state) + 4) >> 3;
  endfunction

  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic       rst_n = 1'b0;
  logic       uds = 1'b0;
  logic       ovs = 1'b0;
  logic       strobe = 1'b0;
  logic [6:0] strobe_code = '0;
  int         hold_ns = 1;

  // error latch on the falling edge
  logic below = 1'b0;
  logic err = 1'b0;

  always @(negedge clk) #0.3 err = below;

  // one controller with an empty table, one with a trained one
  logic [6:0]  empty_q, trained_q;
  logic        empty_ready, trained_ready;
  logic [31:0] empty_dump, trained_dump;
  logic [23:0] empty_coarse, trained_coarse;
  logic [7:0]  empty_fine, trained_fine;
  logic        empty_qclr, trained_qclr;
  logic        empty_written, trained_written;

  gotsag_ctrl empty (
    .clk     (clk),
    .rst_n   (rst_n),
    .uds     (uds),
    .ovs     (ovs),
    .ready   (empty_ready),
    .err     (err),
    .q       (empty_q),
    .dump    (empty_dump),
    .coarse  (empty_coarse),
    .fine    (empty_fine),
    .qclr    (empty_qclr),
    .written (empty_written)
  );

  quantizer_model empty_quantizer (
    .qclr    (empty_qclr),
    .strobe  (strobe),
    .code    (strobe_code),
    .hold_ns (hold_ns),
    .q       (empty_q),
    .ready   (empty_ready)
  );

  gotsag_ctrl #(.PRELOAD(TRAINED_TABLE)) trained (
    .clk     (clk),
    .rst_n   (rst_n),
    .uds     (uds),
    .ovs     (ovs),
    .ready   (trained_ready),
    .err     (err),
    .q       (trained_q),
    .dump    (trained_dump),
    .coarse  (trained_coarse),
    .fine    (trained_fine),
    .qclr    (trained_qclr),
    .written (trained_written)
  );

  quantizer_model trained_quantizer (
    .qclr    (trained_qclr),
    .strobe  (strobe),
    .code    (strobe_code),
    .hold_ns (hold_ns),
    .q       (trained_q),
    .ready   (trained_ready)
  );

  // levels in fine LSBs: main array alone, and with the dump
  int empty_main, trained_main, trained_level, empty_level;

  always_comb begin
    empty_main    = 8 * $countones(empty_coarse) + $countones(empty_fine);
    trained_main  = 8 * $countones(trained_coarse) + $countones(trained_fine);
    empty_level   = empty_main + 8 * $countones(empty_dump);
    trained_level = trained_main + 8 * $countones(trained_dump);
  end

  // table writes and captures
  int empty_writes = 0, trained_writes = 0, trained_captures = 0;

  always @(posedge clk) begin
    if (empty_written) empty_writes++;
    if (trained_written) trained_writes++;
  end

  always @(negedge clk)
    if (trained.capture) trained_captures++;

  // the window's move, taken at the edge that writes the table
  int empty_move;

  always @(posedge clk)
    if (empty.table_write) empty_move = int'(empty.code_searched) - int'(empty.code_pre);

  // reporting
  int passed = 0;
  int failed = 0;

  task automatic report(string name, string reason);
    if (reason == "") begin
      $display("case %s: pass", name);
      passed++;
    end else begin
      $display("case %s: fail (%s)", name, reason);
      failed++;
    end
  endtask

  // leaves the time 5 ns after the count-th rising edge from now
  task automatic clocks(int count);
    repeat (count) @(posedge clk);
    #5;
  endtask

  // err alternates, as in steady regulation
  task automatic regulate(int count);
    repeat (count) begin
      below = ~below;
      clocks(1);
    end
  endtask

  task automatic reset_all;
    rst_n   = 1'b0;
    uds     = 1'b0;
    ovs     = 1'b0;
    strobe  = 1'b0;
    below   = 1'b0;
    hold_ns = 1;
    clocks(2);
    rst_n = 1'b1;
    clocks(6);
  endtask

  // an undershoot: UDS, then the strobe a nanosecond later
  task automatic fire(logic [6:0] code, int uds_ns);
    strobe_code = code;
    uds         = 1'b1;
    fork
      begin
        #1 strobe = 1'b1;
        #2 strobe = 1'b0;
      end
      #(uds_ns) uds = 1'b0;
    join_none
  endtask

  task automatic wait_mode(input string which, input int mode, input int limit, output bit reached);
    reached = 1'b0;
    for (int i = 0; i < limit && !reached; i++) begin
      if (which == "empty" ? int'(empty.mode) == mode : int'(trained.mode) == mode) reached = 1'b1;
      else clocks(1);
    end
  endtask

  localparam int IDLE = 0, CAPTURE = 1, WINDOW = 2, RELEASE = 3;

  // the trained controller after reset, 30 clocks below VREF and 20 of regulation
  task automatic settle_trained;
    reset_all;
    below = 1'b1;
    clocks(30);
    regulate(20);
  endtask

  // a load step on the trained controller, up to the start of its window
  task automatic trained_event(input logic [6:0] code, input int uds_ns, output bit reached);
    below = 1'b1;
    fire(code, uds_ns);
    wait_mode("trained", WINDOW, 10, reached);
  endtask

  // reset loads the preload, entries that are not zero count as trained
  task automatic preload_case;
    string reason = "";

    reset_all;
    for (int k = 0; k < 8 && reason == ""; k++) begin
      if (int'(trained.entry[k]) != table_value(k))
        reason = $sformatf("entry %0d is %0d after reset, preload %0d", k, trained.entry[k], table_value(k));
      else if (trained.trained[k] != (table_value(k) != 0))
        reason = $sformatf("entry %0d trained bit %b", k, trained.trained[k]);
      else if (empty.entry[k] != 0 || empty.trained[k])
        reason = $sformatf("empty table entry %0d is %0d", k, empty.entry[k]);
    end
    if (reason == "" && (trained_dump != 0 || empty_dump != 0))
      reason = "dump on after reset";
    else if (reason == "" && (trained.code > 11'd8 || trained_qclr))
      reason = $sformatf("main code %0d, qclr %b six clocks after reset", trained.code, trained_qclr);
    report("preload", reason);
  endtask

  // the dump holds through capture and hand-over, within half a unit
  task automatic handover_case;
    string reason = "";
    int    units = table_units(3);
    int    level_start, lowest, captured_edge, clear_edge;
    bit    reached;

    reset_all;
    below = 1'b1;
    clocks(30);
    regulate(10);
    level_start = trained_main;

    below = 1'b1;
    fire(7'b0000111, 40);
    #3.5;
    if ($countones(trained_dump) != units)
      reason = $sformatf("dump %0d units 2.5 ns after the strobe, expected %0d", $countones(trained_dump), units);

    lowest = trained_level;
    captured_edge = -1;
    clear_edge = -1;
    for (int edge_count = 0; edge_count < 12; edge_count++) begin
      for (int t = 0; t < 20; t++) begin
        if (trained_level < lowest) lowest = trained_level;
        #1;
      end
      if (captured_edge < 0 && trained.mode == CAPTURE) captured_edge = edge_count;
      if (clear_edge < 0 && trained_qclr) clear_edge = edge_count;
    end

    if (reason != "") ;
    else if (captured_edge < 0)
      reason = "no capture";
    else if (clear_edge != captured_edge + 1)
      reason = $sformatf("qclr at edge %0d, capture at edge %0d", clear_edge, captured_edge);
    else if (lowest < level_start + 8 * units - 4)
      reason = $sformatf("level fell to %0d fine LSBs, from %0d with a %0d-unit dump", lowest, level_start, units);
    clocks(20);
    report("handover", reason);
  endtask

  // a slow droop (state 0) on the trained controller, three clocks into its window
  task automatic state0_droop(output int start, output int writes, output int peak_dump, output bit reached);
    reset_all;
    regulate(20);
    start     = int'(trained.code);
    writes    = trained_writes;
    peak_dump = 0;
    below     = 1'b1;
    fire(7'b0000000, 100);
    fork
      repeat (200) begin
        if ($countones(trained_dump) > peak_dump) peak_dump = $countones(trained_dump);
        #1;
      end
      wait_mode("trained", WINDOW, 10, reached);
    join
    clocks(3);
  endtask

  // a slow droop opens a window with no dump and no table write
  task automatic state0_case;
    string reason = "";
    int    start, writes, peak_dump;
    bit    reached;

    state0_droop(start, writes, peak_dump, reached);
    if (!reached)
      reason = "no window";
    else if (peak_dump != 0)
      reason = $sformatf("%0d dump units on a state-0 droop", peak_dump);
    else if (int'(trained.code) < start + 128)
      reason = $sformatf("code rose from %0d to %0d in the first clocks with UDS held", start, trained.code);
    regulate(40);
    if (reason == "" && trained_writes != writes)
      reason = "table written for state 0";
    else if (reason == "" && int'(trained.entry[0]) != table_value(0))
      reason = "entry 0 changed";
    report("state0_window", reason);
  endtask

  // an empty entry learns the window's move; untrained neighbours are scaled
  task automatic teach_case;
    string reason = "";
    int    target, writes;
    bit    reached;

    reset_all;
    regulate(20);
    writes   = empty_writes;
    below = 1'b1;
    fire(7'b0001111, 100);
    wait_mode("empty", WINDOW, 10, reached);
    clocks(5);
    regulate(30);

    target = (empty_move + 4) >>> 3;
    if (!reached)
      reason = "no window";
    else if (empty_writes != writes + 1)
      reason = $sformatf("%0d table writes", empty_writes - writes);
    else if (int'(empty.entry[4]) != target)
      reason = $sformatf("entry 4 is %0d, the window moved the code by %0d fine LSBs", empty.entry[4], target);
    else if (!empty.trained[4] || empty.entry[4] == 0)
      reason = $sformatf("entry 4 is %0d, trained %b", empty.entry[4], empty.trained[4]);
    else if (int'(empty.entry[3]) != (int'(empty.entry[4]) * 7 + 4) / 9
             || empty.entry[5] != empty.entry[4])
      reason = $sformatf("neighbours %0d and %0d from entry %0d", empty.entry[3], empty.entry[5], empty.entry[4]);
    else if (empty.trained[3] || empty.trained[5])
      reason = "filled neighbours count as trained";
    else if (empty.entry[0] != 0 || empty.entry[2] != 0 || empty.entry[6] != 0)
      reason = "an entry beyond the neighbours was written";
    report("teach", reason);
  endtask

  // a trained entry moves halfway towards a near target, rounded away from it
  task automatic halfway_case;
    string reason = "";
    int    old_entry, code_pre_seen, target, distance, expected;
    bit    reached;

    reset_all;
    regulate(20);
    old_entry = int'(trained.entry[2]);
    trained_event(7'b0000011, 30, reached);
    code_pre_seen = int'(trained.code_pre);
    // a short climb then regulation: the target lands a few LSBs above the entry
    clocks(3);
    regulate(30);
    target   = (int'(trained.code) - code_pre_seen + 4) >>> 3;
    distance = target > old_entry ? target - old_entry : old_entry - target;
    if (target >= old_entry) expected = distance >= 8 ? target : old_entry + (distance + 1) / 2;
    else                     expected = distance >= 8 ? target : old_entry - (distance + 1) / 2;
    if (!reached)
      reason = "no window";
    else if (int'(trained.entry[2]) != expected)
      reason = $sformatf("entry %0d after target %0d from %0d, expected %0d", trained.entry[2], target,
                         old_entry, expected);
    report("halfway", reason);
  endtask

  // an overshoot of an untrained window is a search input, not a release
  task automatic window_overshoot_case;
    string reason = "";
    int    writes;
    bit    reached, released = 1'b0;

    reset_all;
    regulate(20);
    writes = empty_writes;
    below = 1'b1;
    fire(7'b0011111, 100);
    wait_mode("empty", WINDOW, 10, reached);
    clocks(4);
    below = 1'b0;
    ovs   = 1'b1;
    fork
      repeat (8 * 20) begin
        if (empty.mode == RELEASE) released = 1'b1;
        #1;
      end
    join
    ovs = 1'b0;
    regulate(30);
    if (!reached)
      reason = "no window";
    else if (released)
      reason = "the window's own overshoot started a release";
    else if (empty_writes != writes + 1 || !empty.trained[5])
      reason = $sformatf("%0d writes, entry 5 trained %b", empty_writes - writes, empty.trained[5]);
    report("window_overshoot", reason);
  endtask

  // a second step inside a window gets its dump and ends the window unwritten
  task automatic step_in_window_case;
    string reason = "";
    int    writes, captures, code_seen;
    bit    reached;

    reset_all;
    regulate(20);
    writes = trained_writes;
    trained_event(7'b0000001, 30, reached);
    clocks(5);
    captures  = trained_captures;
    code_seen = int'(trained.code);
    fire(7'b0001111, 30);
    #3.5;
    if (!reached)
      reason = "no window";
    else if (trained.mode != WINDOW)
      reason = "window closed before the second step";
    else if ($countones(trained_dump) != table_units(4))
      reason = $sformatf("dump %0d units 2.5 ns after the second strobe, expected %0d (qclr %b)",
                         $countones(trained_dump), table_units(4), trained_qclr);
    clocks(3);
    if (reason == "" && trained_captures != captures + 1)
      reason = "second strobe not captured";
    else if (reason == "" && trained_writes != writes)
      reason = "the interrupted window wrote the table";
    else if (reason == "" && trained.event_state != 3'd4)
      reason = $sformatf("captured state %0d", trained.event_state);
    regulate(30);
    report("step_in_window", reason);
  endtask

  // a load pulse that ends between the strobe and the capture
  task automatic short_pulse_case;
    string reason = "";
    int    drained = 0;

    settle_trained;
    below = 1'b1;
    fire(7'b0001111, 10);
    #8;
    below = 1'b0;
    ovs   = 1'b1;
    fork
      repeat (60) begin
        if (trained_ready && trained_main == 0) drained++;
        #1;
      end
    join
    ovs = 1'b0;
    regulate(40);
    if (drained != 0)
      reason = $sformatf("main code drained for %0d ns with ready high", drained);
    else if (trained_qclr || trained_dump != 0)
      reason = $sformatf("locked: qclr %b, dump %0d units", trained_qclr, $countones(trained_dump));
    else if (trained.mode != IDLE)
      reason = $sformatf("mode %0d forty clocks later", trained.mode);
    report("short_pulse", reason);
  endtask

  // a release restores the code before the event at once
  task automatic release_case(input string name, input bit stale_err);
    string reason = "";
    int    code_pre, pre_level, level_at_ovs, level_after;
    bit    reached, loaded = 1'b0;

    settle_trained;
    trained_event(7'b0000111, 30, reached);
    below = 1'b1;
    clocks(4);
    regulate(40);
    code_pre  = int'(trained.code_pre);
    pre_level = code_pre >> 3;

    if (stale_err) begin
      below = 1'b0;
      clocks(12);
    end
    ovs = 1'b1;
    #1;
    level_at_ovs = trained_main;
    fork
      repeat (80) begin
        if (int'(trained.code) == code_pre) loaded = 1'b1;
        #1;
      end
    join
    ovs = 1'b0;
    #1;
    level_after = trained_main;
    below = 1'b0;
    clocks(2);
    regulate(10);

    if (!reached)
      reason = "no window";
    else if (!stale_err && level_at_ovs != 0)
      reason = $sformatf("main level %0d 1 ns after OVS, not drained", level_at_ovs);
    else if (!stale_err && !loaded)
      reason = $sformatf("main code never loaded with %0d", code_pre);
    else if (!stale_err && (level_after < pre_level - 1 || level_after > pre_level + 1))
      reason = $sformatf("main level %0d 1 ns after OVS fell, pre-event level %0d", level_after, pre_level);
    else if (stale_err && (level_at_ovs == 0 || loaded))
      reason = "release taken with err above VREF for twelve clocks";
    report(name, reason);
  endtask

  // the drain follows the raw OVS, not its synchronised copy
  task automatic drain_case;
    string reason = "";
    int    level_before, level_during, level_after;
    bit    reached;

    settle_trained;
    trained_event(7'b0000111, 30, reached);
    clocks(4);
    regulate(40);
    level_before = trained_main;
    ovs = 1'b1;
    #1;
    level_during = trained_main;
    #5;
    ovs = 1'b0;
    #1;
    level_after = trained_main;
    regulate(10);
    if (!reached)
      reason = "no window";
    else if (level_during != 0)
      reason = $sformatf("main level %0d during OVS", level_during);
    else if (level_after < level_before - 2 || level_after > level_before + 2)
      reason = $sformatf("main level %0d 1 ns after a 6 ns OVS, %0d before it", level_after, level_before);
    report("drain_raw_ovs", reason);
  endtask

  // idle moves an eighth a clock even with UDS held
  task automatic idle_episode_case;
    string reason = "";
    int    start;

    reset_all;
    regulate(20);
    start = int'(trained.code);
    below = 1'b1;
    uds   = 1'b1;
    clocks(20);
    uds = 1'b0;
    if (int'(trained.code) > start + 21)
      reason = $sformatf("code rose from %0d to %0d in 20 idle clocks", start, trained.code);
    report("idle_no_episode", reason);
  endtask

  // ready held past qclr gives one capture and no second dump
  task automatic stale_ready_case;
    string reason = "";
    int    captures, peak = 0;
    bit    reached;

    reset_all;
    hold_ns = 45;
    regulate(20);
    below = 1'b1;
    captures = trained_captures;
    fire(7'b0000111, 30);
    fork
      repeat (400) begin
        if ($countones(trained_dump) > peak) peak = $countones(trained_dump);
        #1;
      end
    join
    regulate(30);
    if (trained_captures != captures + 1)
      reason = $sformatf("%0d captures from one strobe", trained_captures - captures);
    else if (peak > table_units(3))
      reason = $sformatf("dump reached %0d units, entry gives %0d", peak, table_units(3));
    report("stale_ready", reason);
  endtask


  // a slow droop climbs from one fine LSB, doubling, with no dump and no write
  task automatic state0_climb_case;
    string reason = "";
    int    start, writes, peak_dump;
    bit    reached;

    state0_droop(start, writes, peak_dump, reached);
    if (!reached)
      reason = "no window";
    else if (peak_dump != 0)
      reason = $sformatf("%0d dump units on a state-0 droop", peak_dump);
    else if (int'(trained.code) < start + 24)
      reason = $sformatf("code rose from %0d to %0d in three clocks", start, trained.code);
    regulate(40);
    if (reason == "" && trained_writes != writes)
      reason = "table written for state 0";
    else if (reason == "" && int'(trained.code) <= start)
      reason = $sformatf("code %0d after the window, not above %0d", trained.code, start);
    report("state0_climb", reason);
  endtask

  // a UDS shorter than the synchroniser's two clocks opens nothing
  task automatic short_uds_case;
    string reason = "";
    int    start;

    reset_all;
    regulate(20);
    start = int'(trained.code);
    below = 1'b1;
    uds   = 1'b1;
    #15;
    uds = 1'b0;
    clocks(4);
    if (trained.mode != IDLE)
      reason = $sformatf("mode %0d after a 15 ns UDS", trained.mode);
    else if (int'(trained.code) > start + 6)
      reason = $sformatf("code rose from %0d to %0d", start, trained.code);
    report("short_uds", reason);
  endtask

  // with no load step behind it a held OVS cuts the code by a quarter
  task automatic held_ovs_case;
    string reason = "";
    int    start;

    reset_all;
    below = 1'b1;
    clocks(60);
    regulate(20);
    start = int'(trained.code);
    below = 1'b0;
    ovs   = 1'b1;
    clocks(10);
    ovs = 1'b0;
    regulate(4);
    if (trained.pre_valid)
      reason = "a load step was recorded";
    else if (int'(trained.code) > start - start / 8)
      reason = $sformatf("code %0d after a held OVS, from %0d", trained.code, start);
    report("held_ovs_cut", reason);
  endtask

  // a window after a dump writes its reward at its first reversal at half a
  // unit or finer, so that a load release before the window's end still teaches
  task automatic dumped_reward_case;
    string reason = "";
    int    writes;
    bit    reached, released = 1'b0;

    settle_trained;
    writes = trained_writes;
    trained_event(7'b0000011, 30, reached);
    clocks(3);
    below = 1'b0;
    clocks(4);
    ovs = 1'b1;
    fork
      repeat (10 * 20) begin
        if (trained.mode == RELEASE) released = 1'b1;
        #1;
      end
    join
    ovs = 1'b0;
    regulate(20);
    if (!reached)
      reason = "no window";
    else if (!released)
      reason = "the held OVS was not taken as a release";
    else if (trained_writes != writes + 1)
      reason = $sformatf("%0d table writes before the release", trained_writes - writes);
    report("dumped_reward", reason);
  endtask

  // a release that meets an undershoot before its OVS has gone quiet was a
  // wrong guess, and the code from before it comes back
  task automatic release_undo_case;
    string reason = "";
    int    code_before;
    bit    reached, restored = 1'b0;

    settle_trained;
    trained_event(7'b0000111, 30, reached);
    clocks(4);
    regulate(40);
    code_before = int'(trained.code);
    below = 1'b0;
    ovs   = 1'b1;
    clocks(4);
    if (int'(trained.code) < code_before) restored = 1'b1;
    ovs   = 1'b0;
    uds   = 1'b1;
    below = 1'b1;
    clocks(4);
    uds = 1'b0;
    if (!reached)
      reason = "no window";
    else if (!restored)
      reason = "no release on the held OVS";
    else if (int'(trained.code) < code_before)
      reason = $sformatf("code %0d after the undershoot, %0d before the release", trained.code, code_before);
    regulate(20);
    report("release_undo", reason);
  endtask

  // a held OVS early in a window after a dump speeds the search down, never
  // below the code from before the event
  task automatic descent_floor_case;
    string reason = "";
    int    lowest = 1 << 20, start;
    bit    reached, fast = 1'b0;

    settle_trained;
    trained_event(7'b0000111, 40, reached);
    below = 1'b0;
    ovs   = 1'b1;
    start = int'(trained.code_pre);
    repeat (12) begin
      if (trained.descend_fast) fast = 1'b1;
      if (trained.mode == WINDOW && int'(trained.code) < lowest) lowest = int'(trained.code);
      clocks(1);
    end
    ovs = 1'b0;
    regulate(30);
    if (!reached)
      reason = "no window";
    else if (!fast)
      reason = "the held OVS never sped the search down";
    else if (lowest < start)
      reason = $sformatf("the code fell to %0d eighths, below its %0d before the event", lowest, start);
    report("descent_floor", reason);
  endtask

  initial begin
    preload_case;
    handover_case;
    state0_case;
    teach_case;
    halfway_case;
    window_overshoot_case;
    step_in_window_case;
    short_pulse_case;
    release_case("release_restore", 1'b0);
    release_case("release_unregulated", 1'b1);
    drain_case;
    idle_episode_case;
    stale_ready_case;
    state0_climb_case;
    short_uds_case;
    held_ovs_case;
    dumped_reward_case;
    release_undo_case;
    descent_floor_case;
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
