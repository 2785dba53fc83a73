`timescale 1ns/1ps

module quantizer_model (
  input  logic       clk,
  input  logic       qclr,
  input  logic       strobe,
  input  logic [6:0] code,
  input  int         hold_clocks,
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
      q     = code;
      ready = 1'b1;
    end

  // the latches reset 5 ns after the edge that raised qclr, or hold_clocks
  // edges later to model a slow clear
  always @(posedge qclr) begin
    repeat (hold_clocks) @(posedge clk);
    #5;
    q     = '0;
    ready = 1'b0;
  end

endmodule

module gotsag_ctrl_cases;

  localparam logic [63:0] OVERSIZED_TABLE = 64'h00000000_00002b2b;
  localparam logic [63:0] TRAINED_TABLE   = 64'h78685848_38281810;

  function automatic int table_units(logic [63:0] table_value, int state);
    return (int'(table_value[8*state +: 8]) + 4) >> 3;
  endfunction

  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic       rst_n = 1'b0;
  logic       uds = 1'b0;
  logic       ovs = 1'b0;
  logic       strobe = 1'b0;
  logic [6:0] strobe_code = '0;
  int         hold_clocks = 0;

  // error latch, decides on the falling edge from the vout model
  logic below = 1'b0;
  logic err = 1'b0;

  always @(negedge clk) #1 err = below;

  // two controllers on the same stimulus, each with its own quantizer
  logic [6:0]  oversized_q, trained_q;
  logic        oversized_ready, trained_ready;
  logic [31:0] oversized_dump, trained_dump;
  logic [23:0] oversized_coarse, trained_coarse;
  logic [7:0]  oversized_fine, trained_fine;
  logic        oversized_qclr, trained_qclr;
  logic        oversized_written, trained_written;

  gotsag_ctrl #(.PRELOAD(OVERSIZED_TABLE)) oversized (
    .clk     (clk),
    .rst_n   (rst_n),
    .uds     (uds),
    .ovs     (ovs),
    .ready   (oversized_ready),
    .err     (err),
    .q       (oversized_q),
    .dump    (oversized_dump),
    .coarse  (oversized_coarse),
    .fine    (oversized_fine),
    .qclr    (oversized_qclr),
    .written (oversized_written)
  );

  quantizer_model oversized_quantizer (
    .clk         (clk),
    .qclr        (oversized_qclr),
    .strobe      (strobe),
    .code        (strobe_code),
    .hold_clocks (hold_clocks),
    .q           (oversized_q),
    .ready       (oversized_ready)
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
    .clk         (clk),
    .qclr        (trained_qclr),
    .strobe      (strobe),
    .code        (strobe_code),
    .hold_clocks (hold_clocks),
    .q           (trained_q),
    .ready       (trained_ready)
  );

  // units turned on, in coarse units, and the main level in fine units
  int oversized_on, trained_on, trained_level;

  always_comb begin
    oversized_on  = $countones(oversized_dump) + $countones(oversized_coarse);
    trained_on    = $countones(trained_dump) + $countones(trained_coarse);
    trained_level = 8 * $countones(trained_coarse) + $countones(trained_fine);
  end

  // capture monitor, sampled half a clock ahead of the edge that acts on it
  int  trained_captures = 0;
  int  trained_code_at_capture = 0;

  always @(negedge clk)
    if (trained.capture) begin
      trained_captures++;
      trained_code_at_capture = trained.code;
    end

  // stimulus helpers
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

  task automatic reset_all(int hold);
    rst_n       = 1'b0;
    uds         = 1'b0;
    ovs         = 1'b0;
    strobe      = 1'b0;
    below       = 1'b0;
    hold_clocks = hold;
    clocks(2);
    rst_n = 1'b1;
    clocks(6);
  endtask

  // an undershoot: uds and the strobe for one clock, ready follows at once
  task automatic fire(logic [6:0] code);
    strobe_code = code;
    uds         = 1'b1;
    strobe      = 1'b1;
    fork
      #20 begin
        uds    = 1'b0;
        strobe = 1'b0;
      end
    join_none
  endtask

  // oversized dump from a main code at zero
  task automatic oversized_dump_case(string name, int state);
    string setup = "";
    string reason = "";
    int    units = table_units(OVERSIZED_TABLE, state);
    int    peak, previous, steps;
    bit    rose = 1'b0;

    reset_all(0);

    below = 1'b1;
    clocks(40);
    below = 1'b0;
    ovs   = 1'b1;
    clocks(6);
    ovs   = 1'b0;
    clocks(2);
    if (oversized.code != 0)
      setup = $sformatf("main code %0d before the event, not 0", oversized.code);

    fire(7'((1 << state) - 1));
    #3;
    if ($countones(oversized_dump) != units && setup == "")
      setup = $sformatf("dump %0d units at 3 ns, expected %0d", $countones(oversized_dump), units);

    steps = 0;
    while (!oversized.window_open && steps < 10) begin
      clocks(1);
      steps++;
    end
    peak     = oversized_on;
    previous = oversized_on;
    steps    = 0;
    while (oversized.window_open && steps < 40) begin
      clocks(1);
      if (oversized_on > previous) rose = 1'b1;
      if (oversized_on > peak) peak = oversized_on;
      previous = oversized_on;
      steps++;
    end

    if (setup != "")
      reason = setup;
    else if (oversized.window_open)
      reason = "window still open after 40 clocks";
    else if (peak < units)
      reason = $sformatf("only %0d units on in the window, dump was %0d", peak, units);
    else if (rose)
      reason = "units turned on rose inside the window";
    else if (previous >= peak)
      reason = $sformatf("units turned on stayed at %0d through the window", previous);
    else if (oversized.entry[state] >= 8'd43)
      reason = $sformatf("entry %0d is %0d after the window, not below 43", state, oversized.entry[state]);
    report(name, reason);
  endtask

  // second undershoot about 100 ns after the window opened
  task automatic step_in_window_case;
    string reason = "";
    int    units = table_units(TRAINED_TABLE, 4);
    int    steps;
    bit    open;

    reset_all(0);
    below = 1'b1;
    fire(7'b0000001);

    steps = 0;
    while (!trained.window_open && steps < 10) begin
      clocks(1);
      steps++;
    end
    clocks(5);
    open = trained.window_open;

    // fire 5 ns after an edge, so the check at 3 ns sees no edge
    fire(7'b0001111);
    #3;
    if (!open)
      reason = "window closed before the second undershoot";
    else if (!trained_ready)
      reason = $sformatf("quantizer not re-armed, qclr %b", trained_qclr);
    else if ($countones(trained_dump) != units)
      reason = $sformatf("dump %0d units at 3 ns after ready, expected %0d (armed %b)",
                         $countones(trained_dump), units, trained.armed);
    clocks(20);
    report("step_in_window", reason);
  endtask

  // load release after a closed window, with the error latch cycling
  task automatic release_phase(input bit last_err, output string reason);
    int code_pre, low, high, steps, outside, level_at_ovs;
    bit loaded;

    reason = "";
    below  = 1'b1;
    clocks(100);
    fire(7'b0000011);
    clocks(5);

    steps = 0;
    while (trained.window_open && steps < 40) begin
      below = ~below;
      clocks(1);
      steps++;
    end
    if (trained.window_open) begin
      reason = "window still open after 40 clocks";
      return;
    end
    for (int i = 0; i < 10; i++) begin
      below = ~below;
      clocks(1);
    end

    code_pre = trained_code_at_capture;
    low      = (code_pre - 1) >> 3;
    high     = ((code_pre + 1) >> 3) + 1;
    if (trained_level >= low && trained_level <= high) begin
      reason = $sformatf("level %0d already at the pre-event code %0d", trained_level, code_pre);
      return;
    end

    // last err sampled before ovs is 1, or 1 five edges earlier
    below = 1'b1;
    clocks(1);
    if (!last_err) begin
      below = 1'b0;
      clocks(5);
    end

    ovs = 1'b1;
    #1;
    level_at_ovs = trained_level;
    outside      = 0;
    loaded       = 1'b0;
    fork
      for (int t = 0; t < 80; t++) begin
        if (trained_level < low || trained_level > high) outside++;
        if (trained.code == code_pre) loaded = 1'b1;
        #1;
      end
      begin
        clocks(1);
        ovs   = 1'b0;
        below = 1'b0;
        clocks(1);
        below = 1'b1;
        clocks(1);
        below = 1'b0;
      end
    join

    for (int i = 0; i < 6; i++) begin
      below = ~below;
      clocks(1);
    end

    if (level_at_ovs < low || level_at_ovs > high)
      reason = $sformatf("level %0d 1 ns after ovs, pre-event code %0d wants %0d..%0d",
                         level_at_ovs, code_pre, low, high);
    else if (outside != 0)
      reason = $sformatf("level left %0d..%0d for %0d ns in the 80 ns after ovs", low, high, outside);
    else if (!loaded)
      reason = $sformatf("main code never loaded with %0d", code_pre);
    else if (trained.code < code_pre - 1 || trained.code > code_pre + 1)
      reason = $sformatf("main code %0d six clocks later, pre-event code %0d", trained.code, code_pre);
    else if (trained_level < low || trained_level > high)
      reason = $sformatf("level %0d six clocks later, wants %0d..%0d", trained_level, low, high);
  endtask

  task automatic release_restore_case;
    string reason, phase_reason;

    reset_all(0);
    release_phase(1'b1, phase_reason);
    reason = "";
    if (phase_reason != "") reason = {"last err 1: ", phase_reason};
    release_phase(1'b0, phase_reason);
    if (reason == "" && phase_reason != "") reason = {"last err 0: ", phase_reason};
    report("release_restore", reason);
  endtask

  // ready held two clocks past qclr with the flash code still on q
  bit watch = 1'b0;
  int worst_dump, worst_on;

  always @(trained_dump or trained_coarse)
    if (watch) begin
      if ($countones(trained_dump) > worst_dump) worst_dump = $countones(trained_dump);
      if (trained_on > worst_on) worst_on = trained_on;
    end

  task automatic stale_ready_case;
    string reason = "";
    int    units = table_units(TRAINED_TABLE, 3);
    int    baseline, captures, steps;
    time   clear_time, fall_time;

    reset_all(2);
    below = 1'b1;
    clocks(20);
    below = 1'b0;
    clocks(2);

    baseline   = trained_on;
    worst_dump = 0;
    worst_on   = baseline;
    captures   = trained_captures;
    watch      = 1'b1;
    fire(7'b0000111);

    fork
      begin
        @(posedge trained_qclr) clear_time = $time;
        @(negedge trained_ready) fall_time = $time;
      end
      begin
        steps = 0;
        clocks(5);
        while (trained.window_open && steps < 40) begin
          clocks(1);
          steps++;
        end
        clocks(5);
      end
    join
    watch    = 1'b0;
    captures = trained_captures - captures;

    if (fall_time - clear_time < 40)
      reason = $sformatf("ready fell %0t after qclr, the model did not hold it", fall_time - clear_time);
    else if (captures != 1)
      reason = $sformatf("%0d captures from one strobe", captures);
    else if (worst_dump > units)
      reason = $sformatf("dump reached %0d units, registered count %0d", worst_dump, units);
    else if (worst_on > baseline + units)
      reason = $sformatf("units on reached %0d from %0d with a %0d unit dump", worst_on, baseline, units);
    report("stale_ready", reason);
  endtask

  initial begin
    oversized_dump_case("oversized_dump", 0);
    oversized_dump_case("oversized_dump_state1", 1);
    step_in_window_case;
    release_restore_case;
    stale_ready_case;
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
