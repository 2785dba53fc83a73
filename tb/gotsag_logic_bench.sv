`timescale 1ns/1ps

`define CHECK(which, condition, message) \
  begin \
    if (condition) passes[which]++; \
    else fail(which, $sformatf message); \
  end

module gotsag_logic_bench #(
  parameter logic [63:0] PRELOAD = '0
);

  localparam real BRIDGE_NS = 3.0;
  localparam int  CODE_MAX  = 1600;
  localparam int  UNIT      = 64;
  localparam int  IDLE = 0, CAPTURE = 1, WINDOW = 2, RELEASE = 3;
  localparam int  DEPTH     = 12;

  // clock as in the decks, reset over the first two edges and again where +reset_ns asks
  logic clk = 1'b0, rst_n = 1'b0;
  real  end_ns, reset_ns;

  initial begin
    #5.3;
    forever begin
      clk = 1'b1;
      #10.0;
      clk = 1'b0;
      #10.0;
    end
  end

  // controller
  logic        uds, ovs, ready, err;
  logic [6:0]  q;
  logic [31:0] dump;
  logic [23:0] coarse;
  logic [7:0]  fine;
  logic        qclr, written;

  gotsag_ctrl #(.PRELOAD(PRELOAD)) ctrl (
    .clk     (clk),
    .rst_n   (rst_n),
    .uds     (uds),
    .ovs     (ovs),
    .ready   (ready),
    .err     (err),
    .q       (q),
    .dump    (dump),
    .coarse  (coarse),
    .fine    (fine),
    .qclr    (qclr),
    .written (written)
  );

  // bridges and plant
  logic [31:0] dump_array;
  logic [23:0] coarse_array;
  logic [7:0]  fine_array;
  logic        qclr_array;

  gotsag_transport #(65) bridge (
    .in       ({dump, coarse, fine, qclr}),
    .delay_ns (BRIDGE_NS),
    .out      ({dump_array, coarse_array, fine_array, qclr_array})
  );

  gotsag_plant plant (
    .clk    (clk),
    .dump   (dump_array),
    .coarse (coarse_array),
    .fine   (fine_array),
    .qclr   (qclr_array),
    .uds    (uds),
    .ovs    (ovs),
    .ready  (ready),
    .err    (err),
    .q      (q)
  );

  // checks and their tallies
  typedef enum int {
    PRELOAD_CHECK, CAPTURE_DUMP, CAPTURE_HOLD, CAPTURE_REGISTER, CAPTURE_QCLR, QCLR_RELEASE, HANDOVER, ABSORBED,
    WINDOW_CAPTURE, DUMP_QUIET, THERMOMETER, OUTPUT_LEVEL, CODE_RANGE, IDLE_STEP, CODE_CLAMP, MISSED_WINDOW,
    WINDOW_STEP, WINDOW_DESCENT, WINDOW_END, WINDOW_LENGTH_PLAN, STATE0_END, REWARD_WHEN, REWARD_VALUE,
    REWARD_NEIGHBOUR_PLAN, TABLE_HOLD, RELEASE_ENTRY, RELEASE_RESTORE, RELEASE_END, RELEASE_UDS_HELD_OVS,
    RELEASE_UNDO, RELEASE_HALVE, RELEASE_CODE, CHECKS
  } check_t;

  string names[CHECKS];
  int    passes[CHECKS], fails[CHECKS];

  initial begin
    names[PRELOAD_CHECK]         = "preload";
    names[CAPTURE_DUMP]          = "capture_dump";
    names[CAPTURE_HOLD]          = "capture_hold";
    names[CAPTURE_REGISTER]      = "capture_register";
    names[CAPTURE_QCLR]          = "capture_qclr";
    names[QCLR_RELEASE]          = "qclr_release";
    names[HANDOVER]              = "handover";
    names[ABSORBED]              = "absorbed";
    names[WINDOW_CAPTURE]        = "window_capture";
    names[DUMP_QUIET]            = "dump_quiet";
    names[THERMOMETER]           = "thermometer";
    names[OUTPUT_LEVEL]          = "output_level";
    names[CODE_RANGE]            = "code_range";
    names[IDLE_STEP]             = "idle_step";
    names[CODE_CLAMP]            = "code_clamp";
    names[MISSED_WINDOW]         = "missed_window";
    names[WINDOW_STEP]           = "window_step";
    names[WINDOW_DESCENT]        = "window_descent";
    names[WINDOW_END]            = "window_end";
    names[WINDOW_LENGTH_PLAN]    = "window_length_plan";
    names[STATE0_END]            = "state0_end";
    names[REWARD_WHEN]           = "reward_when";
    names[REWARD_VALUE]          = "reward_value";
    names[REWARD_NEIGHBOUR_PLAN] = "reward_neighbour_plan";
    names[TABLE_HOLD]            = "table_hold";
    names[RELEASE_ENTRY]         = "release_entry";
    names[RELEASE_RESTORE]       = "release_restore";
    names[RELEASE_END]           = "release_end";
    names[RELEASE_UDS_HELD_OVS]  = "release_uds_held_ovs";
    names[RELEASE_UNDO]          = "release_undo";
    names[RELEASE_HALVE]         = "release_halve";
    names[RELEASE_CODE]          = "release_code";
  end

  task automatic fail(input check_t which, input string message);
    fails[which]++;
    if (fails[which] <= 10) $display("FAIL %s at %.3f ns: %s", names[which], $realtime, message);
  endtask

  // rules
  function automatic int preload_entry(input int state);
    return int'(PRELOAD[8*state +: 8]);
  endfunction

  // a dump vector is the thermometer of the entry rounded to whole units
  function automatic int units_of(input int entry);
    return (entry + 4) / 8;
  endfunction

  function automatic logic [31:0] units_vector(input int units);
    return units >= 32 ? '1 : (32'd1 << units) - 32'd1;
  endfunction

  function automatic bit is_thermometer(input logic [31:0] value);
    return ((value + 32'd1) & value) == '0;
  endfunction

  // bubbles corrected by a majority of three, the ends padded with a one below and a zero above
  function automatic int state_of(input logic [6:0] code);
    logic [8:0] padded;
    int         state = 0;
    padded = {1'b0, code, 1'b1};
    for (int k = 0; k < 7; k++)
      if (int'(padded[k]) + int'(padded[k+1]) + int'(padded[k+2]) >= 2) state++;
    return state;
  endfunction

  function automatic int clamp_code(input int code);
    return code < 0 ? 0 : code > CODE_MAX ? CODE_MAX : code;
  endfunction

  function automatic int clamp_entry(input int value);
    return value < 0 ? 0 : value > 255 ? 255 : value;
  endfunction

  // eighths to fine LSBs, to the nearest
  function automatic int fine_lsbs(input int eighths);
    return (eighths + 4) >>> 3;
  endfunction

  // value * (2 to + 1) / (2 from + 1), to the nearest
  function automatic int slope_scaled(input int value, input int to, input int from);
    return clamp_entry((2 * value * (2 * to + 1) + (2 * from + 1)) / (2 * (2 * from + 1)));
  endfunction

  // reference state
  int  table_ref[8];
  bit  known_ref[8];
  bit  running;
  int  reset_edges;
  bit  ready_at[DEPTH], uds_at[DEPTH], ovs_at[DEPTH], err_at[DEPTH];
  int  mode_at[DEPTH];

  bit  hold_active;
  int  hold_state;
  bit  captured;
  int  event_state_ref, event_pre;
  bit  restore_valid;
  int  restore_code;

  bit  window_open;
  int  window_state, window_pre, window_clocks_ref, fine_reversals_ref, mark_code;
  bit  window_dir, window_dumped, window_written, mark_valid;
  int  holdoff;

  int  undo_code;
  bit  drain_ended;

  task automatic clear_reference;
    for (int k = 0; k < 8; k++) begin
      table_ref[k] = preload_entry(k);
      known_ref[k] = preload_entry(k) != 0;
    end
    for (int i = 0; i < DEPTH; i++) begin
      ready_at[i] = 1'b0;
      uds_at[i]   = 1'b0;
      ovs_at[i]   = 1'b0;
      err_at[i]   = 1'b0;
      mode_at[i]  = IDLE;
    end
    running       = 1'b0;
    reset_edges   = 0;
    hold_active   = 1'b0;
    captured      = 1'b0;
    restore_valid = 1'b0;
    window_open   = 1'b0;
    holdoff       = 0;
    drain_ended   = 1'b0;
  endtask

  initial clear_reference;

  // after a failed table check the controller's own table is taken, so that one fault is reported once
  task automatic adopt_table;
    for (int k = 0; k < 8; k++) begin
      table_ref[k] = int'(ctrl.entry[k]);
      known_ref[k] = ctrl.trained[k];
    end
  endtask

  // preload at reset: asynchronous assertion, and still held when rst_n rises
  task automatic check_preload(input string when);
    string problem = "";
    for (int k = 0; k < 8; k++) begin
      if (int'(ctrl.entry[k]) != preload_entry(k) || ctrl.trained[k] != (preload_entry(k) != 0)
          || ctrl.dump_vector[k] != units_vector(units_of(preload_entry(k))))
        problem = $sformatf("entry %0d is %0d (trained %b), preload %0d", k, ctrl.entry[k], ctrl.trained[k],
                            preload_entry(k));
    end
    if (problem == "" && (ctrl.code != '0 || dump != '0 || !qclr || int'(ctrl.mode) != IDLE))
      problem = $sformatf("main code %0d, dump %0d units, qclr %b, mode %0d", ctrl.code, $countones(dump), qclr,
                          ctrl.mode);
    `CHECK(PRELOAD_CHECK, problem == "", ("%s %s", when, problem))
  endtask

  always @(negedge rst_n) begin
    clear_reference;
    #0.001;
    check_preload("reset asserted:");
  end

  always @(posedge rst_n) begin
    #0.001;
    check_preload("reset released:");
  end

  // strobe: the dump of the state turns on with no clock edge
  always @(posedge ready)
    if (running && !qclr && !captured) begin
      hold_active = 1'b1;
      hold_state  = state_of(q);
      #0.001;
      `CHECK(CAPTURE_DUMP, dump == expected_dump(hold_state),
             ("dump %0d units 1 ps after ready, state %0d with entry %0d", $countones(dump), hold_state,
              table_ref[hold_state]))
    end

  function automatic logic [31:0] expected_dump(input int state);
    return state == 0 ? '0 : units_vector(units_of(table_ref[state]));
  endfunction

  // dump from the strobe to the hand-over, and off otherwise
  task automatic check_dump(input string when);
    if (!running) return;
    if (hold_active)
      `CHECK(CAPTURE_HOLD, dump == expected_dump(hold_state),
             ("%s: dump %0d units while state %0d holds %0d", when, $countones(dump), hold_state,
              units_of(table_ref[hold_state])))
    else
      `CHECK(DUMP_QUIET, dump == '0, ("%s: dump %0d units with no strobe open", when, $countones(dump)))
  endtask

  always @(dump) begin
    #0.002;
    check_dump("dump changed");
  end

  // output coding, sampled mid-cycle
  always @(negedge clk)
    if (running) begin
      int mode, code, sent, level;
      bit drain_may, drain_must, near;

      check_dump("falling clock edge");
      `CHECK(THERMOMETER, is_thermometer(dump) && is_thermometer({8'd0, coarse}) && is_thermometer({24'd0, fine}),
             ("dump %h, coarse %h, fine %h", dump, coarse, fine))

      mode  = int'(ctrl.mode);
      code  = int'(ctrl.code);
      sent  = mode != IDLE ? code : clamp_code(err ? code + 4 : code - 4);
      level = 8 * $countones(coarse) + $countones(fine);
      drain_may  = ovs && !ready && (mode == RELEASE || (mode == IDLE && restore_valid));
      drain_must = ovs && !ready && mode == RELEASE;
      near = 8 * level >= sent - 7 && 8 * level <= sent + 7;
      `CHECK(OUTPUT_LEVEL, drain_must ? level == 0 : near || (drain_may && level == 0),
             ("array level %0d fine LSBs, main code %0d eighths, mode %0d, err %b, ovs %b, ready %b", level, code,
              mode, err, ovs, ready))
    end

  // every rising edge: samples before it, the registers 1 ps after it
  always @(posedge clk) begin : edge_checks
    int pre_mode, pre_code, pre_step, post_mode, post_code, post_step, expected, target, state;
    bit pre_qclr, err_now, ready_s, uds_s, ovs_s, uds_held, ovs_held, ovs_quiet, regulating, ovs_long;
    bit armed_before, capture_now, absorbed_now, handover_now, wrote;
    bit reversal, climb_again, held_down, state0_done, fine_second, timed_out, release_due, must_end, fast_back;
    bit missed_due, idle_release_due, entered_release, halve, halved, ending;
    int strobe_state, next_table[8];
    string problem;

    pre_mode = int'(ctrl.mode);
    pre_code = int'(ctrl.code);
    pre_step = int'(ctrl.step);
    pre_qclr = qclr;

    if (!rst_n) reset_edges = 0;
    else if (reset_edges < 3) reset_edges++;

    // the synchronisers sample from the third edge after rst_n rises
    for (int i = DEPTH - 1; i > 0; i--) begin
      ready_at[i] = ready_at[i-1];
      uds_at[i]   = uds_at[i-1];
      ovs_at[i]   = ovs_at[i-1];
      err_at[i]   = err_at[i-1];
      mode_at[i]  = mode_at[i-1];
    end
    ready_at[0] = reset_edges == 3 && ready;
    uds_at[0]   = reset_edges == 3 && uds;
    ovs_at[0]   = reset_edges == 3 && ovs;
    err_at[0]   = reset_edges == 3 && err;
    mode_at[0]  = pre_mode;
    running     = reset_edges == 3;

    if (running) begin
      err_now    = err_at[0];
      ready_s    = ready_at[2];
      uds_s      = uds_at[2];
      ovs_s      = ovs_at[2];
      uds_held   = uds_at[3] && uds_at[4];
      ovs_held   = ovs_at[3] && ovs_at[4];
      ovs_quiet  = !ovs_at[3] && !ovs_at[4];
      regulating = !ovs_at[3] && (err_at[2] || err_at[3] || err_at[4] || err_at[5] || err_at[6] || err_at[7]
                                  || err_at[8] || err_at[9]);
      ovs_long   = ovs_at[3] && ovs_at[4] && ovs_at[5] && ovs_at[6] && mode_at[1] == IDLE && mode_at[2] == IDLE
                && mode_at[3] == IDLE && mode_at[4] == IDLE;

      strobe_state = hold_active ? hold_state : state_of(q);
      armed_before = !pre_qclr && !captured;
      absorbed_now = armed_before && ready_s && pre_mode == WINDOW && units_of(table_ref[strobe_state]) == 0;
      capture_now  = armed_before && ready_s && !absorbed_now;
      handover_now = captured;
      if (handover_now || absorbed_now) hold_active = 1'b0;

      reversal    = pre_mode == WINDOW && window_clocks_ref != 0 && err_now != window_dir && holdoff == 0;
      climb_again = uds_held && err_now && holdoff == 0 && pre_step < UNIT;
      held_down   = ovs_held && !err_now && holdoff == 0;
      state0_done = window_state == 0 && !(uds_s && err_now);
      fine_second = reversal && pre_step <= 8 && fine_reversals_ref == 1;
      timed_out   = window_clocks_ref == 30;
      release_due = pre_mode == WINDOW && !capture_now && ovs_held && restore_valid && holdoff == 0
                  && (window_written || (window_dumped && known_ref[window_state] && window_clocks_ref >= 6)
                      || (!window_dumped && pre_step <= 32));
      missed_due       = pre_mode == IDLE && armed_before && !ready_s && uds_s && uds_at[3];
      idle_release_due = pre_mode == IDLE && !capture_now && !missed_due && !ready_s && ovs_s
                       && ((regulating && restore_valid) || ovs_long);

      #0.001;
      post_mode = int'(ctrl.mode);
      post_code = int'(ctrl.code);
      post_step = int'(ctrl.step);
      wrote     = written;

      `CHECK(CODE_RANGE, post_code <= CODE_MAX, ("main code %0d eighths", post_code))

      // quantizer clear: set the edge after a capture, or at once for a strobe that dumps nothing in a window,
      // and released at the first edge whose synchronised ready is low
      if (pre_qclr)
        `CHECK(QCLR_RELEASE, qclr == ready_s, ("qclr %b after an edge with synchronised ready %b", qclr, ready_s))
      else
        `CHECK(CAPTURE_QCLR, qclr == (handover_now || absorbed_now),
               ("qclr %b; the edge after a capture %b, a strobe absorbed by the window %b", qclr, handover_now,
                absorbed_now))

      // capture: the state, its dump and the main code before the event
      if (capture_now) begin
        `CHECK(CAPTURE_REGISTER, post_mode == CAPTURE && int'(ctrl.event_state) == strobe_state
                                 && int'(ctrl.code_pre) == pre_code && ctrl.dump_reg == expected_dump(strobe_state)
                                 && dump == expected_dump(strobe_state),
               ("mode %0d, state %0d for %0d, code before %0d for %0d, registered dump %0d units for %0d", post_mode,
                ctrl.event_state, strobe_state, ctrl.code_pre, pre_code, $countones(ctrl.dump_reg),
                $countones(expected_dump(strobe_state))))
        if (pre_mode == WINDOW)
          `CHECK(WINDOW_CAPTURE, post_mode == CAPTURE && !wrote && int'(ctrl.code_pre) == pre_code,
                 ("a strobe inside the window: mode %0d, written %b, code before %0d for %0d", post_mode, wrote,
                  ctrl.code_pre, pre_code))
        captured        = 1'b1;
        event_state_ref = strobe_state;
        event_pre       = pre_code;
        if (strobe_state != 0) begin
          restore_code  = pre_code;
          restore_valid = 1'b1;
        end
      end else if (absorbed_now) begin
        `CHECK(ABSORBED, post_mode != CAPTURE && int'(ctrl.event_state) == window_state,
               ("mode %0d, event state %0d after a state-%0d strobe inside the window of state %0d", post_mode,
                ctrl.event_state, strobe_state, window_state))
      end

      // hand-over: the registered dump drops and the main code takes 8 E[s]
      if (handover_now) begin
        captured = 1'b0;
        expected = clamp_code(event_pre + 8 * table_ref[event_state_ref]);
        `CHECK(HANDOVER, pre_mode == CAPTURE && post_mode == WINDOW && dump == '0 && post_code == expected,
               ("modes %0d to %0d, dump %0d units, main code %0d, expected %0d", pre_mode, post_mode,
                $countones(dump), post_code, expected))
      end

      // idle
      if (pre_mode == IDLE && !capture_now) begin
        if (missed_due || post_mode == WINDOW) begin
          `CHECK(MISSED_WINDOW, missed_due && post_mode == WINDOW && post_code == clamp_code(pre_code + 8),
                 ("held UDS %b, mode %0d, main code %0d from %0d", missed_due, post_mode, post_code, pre_code))
          if (pre_code + 8 > CODE_MAX)
            `CHECK(CODE_CLAMP, post_code == CODE_MAX, ("main code %0d from %0d on a held UDS", post_code, pre_code))
        end
        if (post_mode == IDLE) begin
          expected = clamp_code(err_now ? pre_code + 1 : pre_code - 1);
          if ((err_now && pre_code == CODE_MAX) || (!err_now && pre_code == 0))
            `CHECK(CODE_CLAMP, post_code == expected, ("main code %0d from %0d, err %b", post_code, pre_code, err_now))
          else
            `CHECK(IDLE_STEP, post_code == expected,
                   ("main code %0d from %0d, err %b, expected %0d", post_code, pre_code, err_now, expected))
        end
      end

      // window search and end
      if (pre_mode == WINDOW && !capture_now) begin
        must_end  = state0_done || fine_second || timed_out;
        fast_back = held_down && window_dumped && (!known_ref[window_state] || window_clocks_ref < 6)
                 && post_code == window_pre;
        if (!release_due)
          `CHECK(WINDOW_END, post_mode == IDLE ? must_end || fast_back : post_mode == WINDOW && !must_end,
                 ("mode %0d at window clock %0d: reversal %b, step %0d, fine reversals %0d, state %0d, UDS %b, err %b",
                  post_mode, window_clocks_ref, reversal, pre_step, fine_reversals_ref, window_state, uds_s,
                  err_now))
      end
      if (pre_mode == WINDOW && !capture_now && !release_due && window_state != 0
          && (post_mode == WINDOW || post_mode == IDLE)) begin
        if (held_down && window_dumped && (!known_ref[window_state] || window_clocks_ref < 6)) begin
          expected = clamp_code(pre_code - (pre_step >= 256 ? 256 : 2 * pre_step));
          if (expected < window_pre) expected = window_pre;
          `CHECK(WINDOW_DESCENT, post_code == expected && post_code >= window_pre,
                 ("main code %0d from %0d on a held OVS, step %0d, code before the event %0d, expected %0d",
                  post_code, pre_code, pre_step, window_pre, expected))
        end else if (reversal && !climb_again && !held_down) begin
          expected = pre_step > 1 ? pre_step / 2 : 1;
          if (mark_valid)
            `CHECK(WINDOW_STEP, post_step == expected && 2 * post_code >= mark_code + pre_code - 1
                                && 2 * post_code <= mark_code + pre_code + 1,
                   ("step %0d from %0d, main code %0d; mean of %0d and %0d", post_step, pre_step, post_code,
                    mark_code, pre_code))
          else
            `CHECK(WINDOW_STEP, post_step == expected
                                && post_code == clamp_code(err_now ? pre_code + expected : pre_code - expected),
                   ("step %0d from %0d, main code %0d from %0d, err %b", post_step, pre_step, post_code, pre_code,
                    err_now))
        end
      end
      if (pre_mode == WINDOW && !capture_now && !release_due && !state0_done && !(reversal && mark_valid)
          && (post_mode == WINDOW || post_mode == IDLE)) begin
        if (err_now && pre_code == CODE_MAX)
          `CHECK(CODE_CLAMP, post_code == CODE_MAX, ("window: main code %0d from %0d, err %b", post_code, pre_code,
                                                    err_now))
        else if (!err_now && pre_code == 0 && !(held_down && window_dumped))
          `CHECK(CODE_CLAMP, post_code == 0, ("window: main code %0d from %0d, err %b", post_code, pre_code, err_now))
      end
      if (pre_mode == WINDOW && window_state == 0 && post_mode == IDLE)
        `CHECK(STATE0_END, post_code >= clamp_code(window_pre + 8) && post_code <= pre_code,
               ("state-0 window ends at %0d from %0d, code before it %0d", post_code, pre_code, window_pre))

      // reward
      target = clamp_entry(fine_lsbs(post_code - window_pre));
      if (pre_mode == WINDOW)
        `CHECK(REWARD_WHEN, wrote == (window_state != 0 && !window_written && target >= 4 && !capture_now
                                      && (post_mode == IDLE || (post_mode == WINDOW && reversal && post_step <= 32))),
               ("written %b: state %0d, written before %b, target %0d, mode %0d, reversal %b, step %0d", wrote,
                window_state, window_written, target, post_mode, reversal, post_step))
      else
        `CHECK(REWARD_WHEN, !wrote, ("table written in mode %0d", pre_mode))

      if (wrote && pre_mode == WINDOW && window_state != 0) begin
        state = window_state;
        for (int k = 0; k < 8; k++) next_table[k] = table_ref[k];
        if (!known_ref[state] || target - table_ref[state] >= 8 || table_ref[state] - target >= 8)
          next_table[state] = target;
        else if (target > table_ref[state])
          next_table[state] = table_ref[state] + (target - table_ref[state] + 1) / 2;
        else
          next_table[state] = table_ref[state] - (table_ref[state] - target + 1) / 2;
        if (state > 1 && !known_ref[state-1]) next_table[state-1] = slope_scaled(target, state - 1, state);
        if (state < 7 && !known_ref[state+1]) begin
          next_table[state+1] = target;
          `CHECK(REWARD_NEIGHBOUR_PLAN, int'(ctrl.entry[state+1]) == slope_scaled(target, state + 1, state),
                 ("entry %0d is %0d after target %0d for state %0d, scaled %0d", state + 1, ctrl.entry[state+1],
                  target, state, slope_scaled(target, state + 1, state)))
        end
        problem = "";
        for (int k = 0; k < 8; k++)
          if (int'(ctrl.entry[k]) != next_table[k] || ctrl.trained[k] != (known_ref[k] || k == state)
              || ctrl.dump_vector[k] != units_vector(units_of(next_table[k])))
            problem = $sformatf("%s entry %0d is %0d (trained %b), expected %0d;", problem, k, ctrl.entry[k],
                                ctrl.trained[k], next_table[k]);
        `CHECK(REWARD_VALUE, problem == "",
               ("state %0d, target %0d from %0d eighths over %0d, entry before %0d (trained %b):%s", state, target,
                post_code, window_pre, table_ref[state], known_ref[state], problem))
        for (int k = 0; k < 8; k++) table_ref[k] = next_table[k];
        known_ref[state] = 1'b1;
        window_written   = 1'b1;
        if (problem != "") adopt_table;
      end else begin
        problem = "";
        for (int k = 0; k < 8; k++)
          if (int'(ctrl.entry[k]) != table_ref[k] || ctrl.trained[k] != known_ref[k]
              || ctrl.dump_vector[k] != units_vector(units_of(table_ref[k])))
            problem = $sformatf("%s entry %0d is %0d (trained %b), held %0d;", problem, k, ctrl.entry[k],
                                ctrl.trained[k], table_ref[k]);
        `CHECK(TABLE_HOLD, problem == "", ("no write:%s", problem))
        if (problem != "") adopt_table;
      end

      // release entry: the code before the event, or a quarter off with no load step behind it
      entered_release = 1'b0;
      if (pre_mode == WINDOW && !capture_now)
        `CHECK(RELEASE_ENTRY, (post_mode == RELEASE) == release_due,
               ("mode %0d; held OVS %b, code before the event valid %b, window clock %0d, written %b", post_mode,
                ovs_held, restore_valid, window_clocks_ref, window_written))
      if (pre_mode == IDLE && !capture_now && (idle_release_due || post_mode == RELEASE))
        `CHECK(RELEASE_ENTRY, (post_mode == RELEASE) == idle_release_due,
               ("mode %0d; OVS %b, regulating %b, code before the event valid %b, OVS held five clocks %b",
                post_mode, ovs_s, regulating, restore_valid, ovs_long))
      if ((pre_mode == WINDOW || pre_mode == IDLE) && post_mode == RELEASE) begin
        entered_release = 1'b1;
        if (pre_mode == WINDOW || (regulating && restore_valid))
          `CHECK(RELEASE_RESTORE, restore_valid && post_code == restore_code,
                 ("main code %0d, code before the event %0d (valid %b)", post_code, restore_code, restore_valid))
        else
          `CHECK(RELEASE_RESTORE, post_code == pre_code - pre_code / 4,
                 ("main code %0d from %0d with no load step behind the OVS", post_code, pre_code))
        restore_valid = 1'b0;
        undo_code     = pre_code;
        drain_ended   = 1'b0;
      end

      // release: ends on UDS or two quiet clocks, undone by an early UDS, halved by a held OVS after the drain
      halved = 1'b0;
      if (pre_mode == RELEASE && !capture_now) begin
        ending = uds_s || ovs_quiet;
        halve  = !ending && ovs_held && holdoff == 0 && drain_ended;
        halved = post_mode == RELEASE && post_code != pre_code && post_code == pre_code / 2;
        if (uds_s && ovs_held)
          `CHECK(RELEASE_UDS_HELD_OVS, post_mode == IDLE && post_code == (undo_code > pre_code ? undo_code : pre_code),
                 ("mode %0d, main code %0d from %0d on a UDS with the OVS still held, %0d before the release",
                  post_mode, post_code, pre_code, undo_code))
        else begin
          `CHECK(RELEASE_END, ending ? post_mode == IDLE : post_mode == RELEASE,
                 ("mode %0d; UDS %b, OVS quiet two clocks %b", post_mode, uds_s, ovs_quiet))
          if (ending && uds_s && !ovs_quiet && undo_code > pre_code)
            `CHECK(RELEASE_UNDO, post_code == undo_code,
                   ("main code %0d on an early UDS, %0d before the release", post_code, undo_code))
          else if (halve || halved)
            `CHECK(RELEASE_HALVE, halve && halved,
                   ("main code %0d from %0d; held OVS %b, drain ended since the release %b, hold-off %0d", post_code,
                    pre_code, ovs_held, drain_ended, holdoff))
          else begin
            expected = ending ? pre_code
                     : drain_ended && holdoff == 0 ? clamp_code(err_now ? pre_code + 1 : pre_code - 1) : pre_code;
            `CHECK(RELEASE_CODE, post_code == expected,
                   ("main code %0d from %0d, expected %0d; drain ended %b, hold-off %0d", post_code, pre_code,
                    expected, drain_ended, holdoff))
          end
        end
      end
      if (!entered_release) drain_ended = drain_ended || !ovs_s;

      // the controller's own halving restarts the hold-off and the drain, whether the rule allowed it or not
      if (halved) drain_ended = 1'b0;

      // window bookkeeping
      if (pre_mode == WINDOW && (post_mode == WINDOW || post_mode == IDLE) && !capture_now) begin
        if (reversal) begin
          if (pre_step <= 8) fine_reversals_ref++;
          mark_code  = pre_code;
          mark_valid = 1'b1;
        end
        if (climb_again) begin
          mark_valid         = 1'b0;
          fine_reversals_ref = 0;
        end
        window_dir = err_now;
        window_clocks_ref++;
      end
      if (window_open && post_mode != WINDOW) begin
        `CHECK(WINDOW_LENGTH_PLAN, window_clocks_ref <= 16, ("the window lasted %0d clocks", window_clocks_ref))
        window_open = 1'b0;
      end

      holdoff = holdoff > 0 ? holdoff - 1 : 0;
      if (entered_release || halved) holdoff = 4;

      // a new window: after a capture, or on a held UDS that no strobe caught
      if ((handover_now || (pre_mode == IDLE && post_mode == WINDOW)) && post_mode == WINDOW) begin
        window_open        = 1'b1;
        window_state       = handover_now ? event_state_ref : 0;
        window_pre         = handover_now ? event_pre : pre_code;
        window_dumped      = handover_now && event_state_ref != 0 && units_of(table_ref[event_state_ref]) != 0;
        window_written     = 1'b0;
        window_clocks_ref  = 0;
        fine_reversals_ref = 0;
        window_dir         = 1'b1;
        mark_valid         = 1'b0;
        if (handover_now) holdoff = 2;
      end
    end
  end

  // run length and the tallies
  initial begin
    if (!$value$plusargs("end_ns=%f", end_ns))     end_ns   = 1000.0;
    if (!$value$plusargs("reset_ns=%f", reset_ns)) reset_ns = -1.0;
    wait (plant.loaded);
    #45.2 rst_n = 1'b1;
    if (reset_ns > 45.2) begin
      #(reset_ns - 45.2) rst_n = 1'b0;
      #40.0 rst_n = 1'b1;
      #(end_ns - reset_ns - 40.0);
    end else begin
      #(end_ns - 45.2);
    end
    for (int k = 0; k < CHECKS; k++) $display("check %s passed %0d failed %0d", names[k], passes[k], fails[k]);
    $display("end of checks");
    $finish;
  end

endmodule

`undef CHECK
