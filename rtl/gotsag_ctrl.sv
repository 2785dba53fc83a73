module gotsag_ctrl #(
  parameter logic [63:0] PRELOAD = '0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        uds,
  input  logic        ovs,
  input  logic        ready,
  input  logic        err,
  input  logic [6:0]  q,
  output logic [31:0] dump,
  output logic [23:0] coarse,
  output logic [7:0]  fine,
  output logic        qclr,
  output logic        written
);

  localparam int          STATES            = 8;
  localparam logic [10:0] CODE_MAX          = 11'd1600;
  localparam logic [10:0] COARSE_STEP       = 11'd64;
  localparam logic [10:0] FINE_STEP         = 11'd8;
  localparam logic [10:0] CLIMB_MAX         = 11'd256;
  localparam logic [10:0] REWARD_STEP       = 11'd32;
  localparam logic [4:0]  WINDOW_CLOCKS     = 5'd31;
  localparam logic [4:0]  REGULATING_CLOCKS = 5'd8;
  localparam logic [10:0] PROPORTIONAL      = 11'd4;

  typedef enum logic [1:0] {IDLE, CAPTURE, WINDOW, RELEASE} mode_t;
  typedef enum logic [1:0] {CLIMB, REFINE} phase_t;

  function automatic logic [5:0] entry_units(input logic [7:0] value);
    return 6'((9'(value) + 9'd4) >> 3);
  endfunction

  function automatic logic [31:0] entry_vector(input logic [7:0] value);
    logic [31:0] vector;
    for (int i = 0; i < 32; i++)
      vector[i] = 6'(i) < entry_units(value);
    return vector;
  endfunction

  function automatic logic [10:0] code_add(input logic [10:0] code, input logic [10:0] step);
    logic [11:0] sum;
    sum = {1'b0, code} + {1'b0, step};
    return (sum > {1'b0, CODE_MAX}) ? CODE_MAX : sum[10:0];
  endfunction

  function automatic logic [10:0] code_sub(input logic [10:0] code, input logic [10:0] step);
    return (code > step) ? code - step : '0;
  endfunction

  // reset synchroniser
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // input synchronisers
  logic [2:0] sync_meta, sync_out;
  logic       uds_s, ovs_s, ready_s;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sync_meta <= '0;
      sync_out  <= '0;
    end else begin
      sync_meta <= {uds, ovs, ready};
      sync_out  <= sync_meta;
    end

  assign {uds_s, ovs_s, ready_s} = sync_out;

  // registers
  mode_t       mode;
  logic [10:0] code;
  logic [2:0]  accumulator;
  logic        armed;
  logic [4:0]  err_age;
  logic        regulating;
  phase_t      phase;
  logic [10:0] step;
  logic [1:0]  fine_reversals;
  logic [4:0]  window_clocks;
  logic        direction;
  logic [1:0]  uds_held, ovs_held;
  logic [1:0]  ovs_quiet;
  logic [2:0]  ovs_long;
  logic [2:0]  hold_off;
  logic        rewarded, began_dumped;
  logic [10:0] mark;
  logic        marked;
  logic        drained;
  logic [10:0] code_undo;

  logic [2:0]  event_state;
  logic [31:0] dump_reg;
  logic [10:0] code_pre, code_restore;
  logic        pre_valid;

  logic [STATES-1:0][7:0]  entry;
  logic [STATES-1:0][31:0] dump_vector;
  logic [STATES-1:0]       trained;

  // bubble correction and state decode
  logic [8:0]        q_padded, q_corrected_padded;
  logic [6:0]        q_corrected;
  logic [STATES-1:0] state_onehot;
  logic [2:0]        state_now;
  logic [31:0]       state_vector;

  assign q_padded = {1'b0, q, 1'b1};

  always_comb
    for (int k = 0; k < 7; k++)
      q_corrected[k] = (q_padded[k] & q_padded[k+1]) | (q_padded[k+1] & q_padded[k+2])
                     | (q_padded[k] & q_padded[k+2]);

  assign q_corrected_padded = {1'b0, q_corrected, 1'b1};

  // one-hot from the top edge of the corrected thermometer, one gate level
  always_comb
    for (int k = 0; k < STATES; k++)
      state_onehot[k] = q_corrected_padded[k] & ~q_corrected_padded[k+1];

  always_comb begin
    state_now = '0;
    for (int k = 0; k < STATES; k++)
      if (state_onehot[k]) state_now = 3'(k);
  end

  // event path, no clock edge: state 0 is a slow droop and dumps nothing
  always_comb begin
    state_vector = '0;
    for (int k = 1; k < STATES; k++)
      state_vector = state_vector | ({32{state_onehot[k]}} & dump_vector[k]);
  end

  assign dump = ({32{armed & ready}} & state_vector) | dump_reg;

  // mode changes
  logic strobed, absorbed, capture, missed, window_start, window_end, release_start, release_end;
  logic dumped, window_release, release_halve, early;

  // A UDS that rose while qclr was high never strobes, as at power-up. Held
  // for two clocks in idle it opens a state-0 window at once.
  assign missed        = mode == IDLE && armed && !ready_s && uds_s && uds_held != '0;
  assign strobed       = armed & ready_s;
  assign absorbed      = strobed && mode == WINDOW && entry_units(entry[state_now]) == '0;
  assign capture       = strobed && !absorbed;
  assign window_start  = mode == CAPTURE;

  // A rising OVS while regulating, after a load step, is its release. An OVS
  // held for five clocks with no such step behind it means a code left above
  // the load, and the code falls by a quarter; a code left low is caught by
  // the next undershoot.
  assign release_start = mode == IDLE && !capture && !ready_s && ovs_s
                       && ((regulating && pre_valid) || ovs_long == 3'd4);
  assign release_end   = mode == RELEASE && !capture && (uds_s || ovs_quiet == 2'd2);

  // A held OVS in a window is a load release once the window's own figure is
  // known: after a learned dump past its first six clocks, or once a window
  // that began without a dump has come within half a unit. The window closes
  // unwritten and the code before the event comes back. A learned dump above
  // the load overshoots within a few clocks of the hand-over, while a release
  // comes at any time, hence the six clocks.
  assign early          = window_clocks < 5'd6;
  assign dumped         = event_state != '0 && entry_units(entry[event_state]) != '0;
  assign window_release = mode == WINDOW && !capture
                        && ((dumped && trained[event_state] && !early) || rewarded
                            || (!began_dumped && step <= REWARD_STEP))
                        && ovs_held == 2'd2 && pre_valid && hold_off == '0;

  // In a release an OVS that comes back and is held after the drain has ended
  // means that the restored code is still above the load, and the code halves.
  assign release_halve = mode == RELEASE && !capture && ovs_held == 2'd2 && hold_off == '0 && drained;

  // Window search. The code moves towards err, one fine LSB a clock after a
  // dump, or without one from the state's units a clock, doubling up to four
  // units until err first reverses. Each reversal halves the step. From the
  // second one on the code also jumps to the mean of this reversal's code and
  // the last one's: on an integrating plant (high VIN, light load) the codes
  // at two crossings of VREF by a ramping code lie symmetric about the load's
  // code, and where VOUT follows the code within a clock both lie near it. A
  // held UDS means a droop that no strobe caught, and the climb starts again.
  logic        reversal, climb_again, slow_done;
  phase_t      phase_next;
  logic [10:0] step_next, code_searched;

  assign reversal    = window_clocks != '0 && err != direction && hold_off == '0;
  assign climb_again = uds_held == 2'd2 && err && hold_off == '0 && step < COARSE_STEP;

  // Over an entry filled from a neighbour, or early in the window, a held OVS
  // doubles the step down, but never below the code before the event: the
  // synchronised OVS stays high two clocks after VOUT has turned, and a
  // descent past the pre-event code collapses VOUT into a strobe that dumps
  // again from the same code, a cycle at 2 mA.
  logic descend_fast;

  assign descend_fast = began_dumped && (!trained[event_state] || early) && ovs_held == 2'd2 && !err
                      && hold_off == '0;

  // A slow droop (state 0) is a change of less than a unit, so its climb starts
  // at one fine LSB and doubles up to a unit a clock while the synchronised
  // UDS is high. Once it falls the two steps of synchroniser lag are taken
  // back and idle takes over.
  assign slow_done   = event_state == '0 && !(uds_s && err);

  always_comb begin
    phase_next    = phase;
    step_next     = step;
    code_searched = err ? code_add(code, step) : code_sub(code, step);
    if (slow_done) begin
      code_searched = code_sub(code, step << 1) > code_pre ? code_sub(code, step << 1) : code_pre;
    end else if (climb_again) begin
      step_next     = COARSE_STEP;
      code_searched = code_add(code, COARSE_STEP);
    end else if (descend_fast) begin
      step_next     = step >= CLIMB_MAX ? CLIMB_MAX : step << 1;
      code_searched = code_sub(code, step_next) > code_pre ? code_sub(code, step_next) : code_pre;
    end else if (reversal && marked) begin
      phase_next    = REFINE;
      step_next     = step > 11'd1 ? step >> 1 : step;
      code_searched = 11'(({1'b0, mark} + {1'b0, code}) >> 1);
    end else if (reversal && step > 11'd1) begin
      phase_next    = REFINE;
      step_next     = step >> 1;
      code_searched = err ? code_add(code, step >> 1) : code_sub(code, step >> 1);
    end else if (phase == CLIMB && err && step < (event_state == '0 ? COARSE_STEP : CLIMB_MAX)) begin
      step_next     = step << 1;
    end
  end

  // A window that learns nothing (state 0) ends when UDS falls. One whose fast
  // descent has come back to the code before the event had a dump with no
  // load step behind it, and ends unwritten.
  assign window_end    = mode == WINDOW && !capture && !window_release
                       && ((reversal && step <= FINE_STEP && fine_reversals == 2'd1)
                           || slow_done || (descend_fast && code_searched == code_pre)
                           || window_clocks == WINDOW_CLOCKS - 5'd1);

  // reward, in fine LSBs
  logic signed [12:0] target_wide;
  logic [7:0]         target, entry_old, entry_new;
  logic signed [9:0]  difference;
  logic [8:0]         distance;
  logic [7:0]         half_step;
  logic               table_write;

  assign target_wide = ($signed({2'b0, code_searched}) - $signed({2'b0, code_pre}) + 13'sd4) >>> 3;
  assign target      = target_wide < 0 ? 8'd0 : target_wide > 255 ? 8'd255 : target_wide[7:0];
  assign entry_old   = entry[event_state];
  assign difference  = $signed({2'b0, target}) - $signed({2'b0, entry_old});
  assign distance    = difference < 0 ? 9'(-difference) : 9'(difference);
  assign half_step   = 8'((distance + 9'd1) >> 1);

  always_comb
    if (!trained[event_state] || distance >= 9'd8) entry_new = target;
    else if (difference > 0)                       entry_new = entry_old + half_step;
    else                                           entry_new = entry_old - half_step;

  // The dump needs its entry within half a unit, so a window writes its reward
  // at the first reversal at half a unit or finer, and the search goes on; a
  // window that gets no such reversal writes at its end. A load often falls
  // again before a window's end, and a window after a dump that waited for its
  // end was closed unwritten by the release.
  // A strobe in states 1 to 7 means at least half a unit of load step, so a
  // smaller target means that the load went back down, and it is not written.
  assign table_write = mode == WINDOW && !capture && !window_release && event_state != '0 && !rewarded
                     && target >= 8'd4
                     && ((reversal && step_next <= REWARD_STEP) || window_end);

  // Neighbours that were never trained take the target: the one below scaled
  // by the ratio of the slopes, the one above unscaled, since a dump short of
  // the load is caught up within a few clocks and one above it is not.
  logic [STATES-1:0]       entry_write;
  logic [STATES-1:0][7:0]  entry_next;

  function automatic logic [7:0] scaled(input logic [7:0] value, input logic [3:0] numerator,
                                        input logic [3:0] denominator);
    logic [11:0] product;
    product = (12'(value) * 12'(numerator) + 12'(denominator >> 1)) / 12'(denominator);
    return product > 12'd255 ? 8'd255 : product[7:0];
  endfunction

  always_comb
    for (int k = 0; k < STATES; k++) begin
      entry_next[k]  = entry_new;
      entry_write[k] = 1'b0;
      if (3'(k) == event_state) begin
        entry_write[k] = table_write;
      end else if (k != 0 && !trained[k] && (k == int'(event_state) + 1 || k + 1 == int'(event_state))) begin
        // the neighbour below is state k + 1's, so its divisor is a constant of k
        entry_next[k]  = k > int'(event_state) ? target : scaled(target, 4'(2 * k + 1), 4'(2 * k + 3));
        entry_write[k] = table_write;
      end
    end

  // table entries, each behind its own clock gate
  for (genvar k = 0; k < STATES; k++) begin : gen_entry
    logic        entry_clk;
    logic [7:0]  value;
    logic [31:0] vector;
    logic        known;

    gotsag_clock_gate entry_gate (
      .clk       (clk),
      .enable    (entry_write[k]),
      .gated_clk (entry_clk)
    );

    always_ff @(posedge entry_clk or negedge reset_n)
      if (!reset_n) begin
        value  <= PRELOAD[8*k +: 8];
        vector <= entry_vector(PRELOAD[8*k +: 8]);
        known  <= PRELOAD[8*k +: 8] != '0;
      end else begin
        value  <= entry_next[k];
        vector <= entry_vector(entry_next[k]);
        known  <= known | (3'(k) == event_state);
      end

    assign entry[k]       = value;
    assign dump_vector[k] = vector;
    assign trained[k]     = known;
  end

  // event registers, clocked only at the capture and the edge after it
  logic event_clk;

  gotsag_clock_gate event_gate (
    .clk       (clk),
    .enable    (capture | missed | window_start),
    .gated_clk (event_clk)
  );

  always_ff @(posedge event_clk or negedge reset_n)
    if (!reset_n) begin
      event_state <= '0;
      dump_reg    <= '0;
    end else if (capture || missed) begin
      event_state <= missed ? '0 : state_now;
      dump_reg    <= missed || state_now == '0 ? '0 : dump_vector[state_now];
    end else begin
      dump_reg    <= '0;
    end

  // idle integral: an eighth of a fine LSB a clock
  localparam logic [10:0] IDLE_STEP = 11'd1;

  // output coding: the drain holds the main code at 0 while the raw OVS is
  // high, through the same combinational budget as the dump
  logic        drain_enable, drain;
  logic [10:0] code_out, code_sent;
  logic [3:0]  sum_fraction;
  logic [7:0]  units;
  logic [4:0]  coarse_units;
  logic [3:0]  fine_units;

  assign drain_enable = mode == RELEASE || (mode == IDLE && regulating && pre_valid);
  assign drain        = drain_enable & ovs & ~ready;
  assign code_out     = mode != IDLE ? code : err ? code_add(code, PROPORTIONAL) : code_sub(code, PROPORTIONAL);
  assign code_sent    = drain ? '0 : code_out;
  assign sum_fraction = {1'b0, accumulator} + {1'b0, code_sent[2:0]};
  assign units        = (code_sent[10:3] + 8'(sum_fraction[3]) > 8'd200) ? 8'd200
                      : code_sent[10:3] + 8'(sum_fraction[3]);
  assign coarse_units = (units >= 8'd192) ? 5'd24 : units[7:3];
  assign fine_units   = 4'(units - {coarse_units, 3'b0});

  always_comb begin
    for (int i = 0; i < 24; i++) coarse[i] = 5'(i) < coarse_units;
    for (int i = 0; i < 8; i++)  fine[i]   = 4'(i) < fine_units;
  end

  // main registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      mode           <= IDLE;
      code           <= '0;
      accumulator    <= '0;
      armed          <= 1'b0;
      qclr           <= 1'b1;
      err_age        <= REGULATING_CLOCKS;
      regulating     <= 1'b0;
      phase          <= CLIMB;
      step           <= COARSE_STEP;
      fine_reversals <= '0;
      window_clocks  <= '0;
      direction      <= 1'b1;
      uds_held       <= '0;
      ovs_held       <= '0;
      ovs_quiet      <= '0;
      ovs_long       <= '0;
      hold_off       <= '0;
      rewarded       <= 1'b0;
      began_dumped   <= 1'b0;
      mark           <= '0;
      marked         <= 1'b0;
      drained        <= 1'b0;
      code_undo      <= '0;
      code_pre       <= '0;
      code_restore   <= '0;
      pre_valid      <= 1'b0;
      written        <= 1'b0;
    end else begin
      accumulator <= sum_fraction[2:0];
      written     <= table_write;
      err_age     <= err ? '0 : (err_age == REGULATING_CLOCKS ? err_age : err_age + 5'd1);
      regulating  <= err_age < REGULATING_CLOCKS && !ovs_s;
      uds_held    <= !uds_s ? '0 : (uds_held == 2'd2 ? uds_held : uds_held + 2'd1);
      ovs_held    <= !ovs_s ? '0 : (ovs_held == 2'd2 ? ovs_held : ovs_held + 2'd1);
      ovs_quiet   <= ovs_s ? '0 : (ovs_quiet == 2'd2 ? ovs_quiet : ovs_quiet + 2'd1);
      ovs_long    <= !ovs_s || mode != IDLE ? '0 : (ovs_long == 3'd4 ? ovs_long : ovs_long + 3'd1);
      hold_off    <= hold_off == '0 ? '0 : hold_off - 3'd1;
      drained     <= drained | !ovs_s;

      // quantizer clear and re-arm; a strobe inside a window that dumps nothing
      // (a slow droop, or the search's own undershoot) is only cleared
      if (capture) begin
        armed <= 1'b0;
      end else if (window_start || absorbed) begin
        armed <= 1'b0;
        qclr  <= 1'b1;
      end else if (qclr && !ready_s) begin
        qclr  <= 1'b0;
        armed <= 1'b1;
      end

      if (capture) begin
        mode     <= CAPTURE;
        code_pre <= code;
        if (state_now != '0) begin
          code_restore <= code;
          pre_valid    <= 1'b1;
        end
      end else if (missed) begin
        mode           <= WINDOW;
        code_pre       <= code;
        code           <= code_add(code, FINE_STEP);
        phase          <= CLIMB;
        rewarded       <= 1'b0;
        marked         <= 1'b0;
        step           <= FINE_STEP << 1;
        fine_reversals <= '0;
        window_clocks  <= '0;
        direction      <= 1'b1;
      end else if (window_start) begin
        // the dump hands over to the main code, neutral within half a unit
        mode           <= WINDOW;
        code           <= code_add(code, {entry[event_state], 3'b0});
        phase          <= phase_t'(dumped ? REFINE : CLIMB);
        rewarded       <= 1'b0;
        began_dumped   <= dumped;
        marked         <= 1'b0;
        step           <= dumped ? (uds_s ? COARSE_STEP : FINE_STEP) : event_state == '0 ? FINE_STEP
                                           : event_state[2] ? CLIMB_MAX : {2'b0, event_state, 6'b0};
        hold_off       <= 3'd2;
        fine_reversals <= '0;
        window_clocks  <= '0;
        direction      <= 1'b1;
      end else if (window_release) begin
        mode      <= RELEASE;
        code_undo <= code;
        code      <= code_restore;
        pre_valid <= 1'b0;
        hold_off  <= 3'd4;
      end else if (mode == WINDOW) begin
        code          <= code_searched;
        phase         <= phase_next;
        step          <= step_next;
        direction     <= err;
        window_clocks <= window_clocks + 5'd1;
        if (reversal && step <= FINE_STEP)
          fine_reversals <= fine_reversals + 2'd1;
        if (climb_again)
          fine_reversals <= '0;
        if (table_write)
          rewarded <= 1'b1;
        if (reversal) begin
          mark   <= code;
          marked <= 1'b1;
        end
        if (climb_again)
          marked <= 1'b0;
        if (window_end)
          mode <= IDLE;
      end else if (release_start) begin
        mode      <= RELEASE;
        code_undo <= code;
        code      <= regulating && pre_valid ? code_restore : code - (code >> 2);
        pre_valid <= 1'b0;
        hold_off  <= 3'd4;
        drained   <= 1'b0;
      end else if (release_end) begin
        // an undershoot before the OVS has gone quiet means that the load had
        // not fallen, and the code from before the release comes back
        mode <= IDLE;
        if (uds_s && ovs_quiet != 2'd2 && code_undo > code)
          code <= code_undo;
      end else if (release_halve) begin
        code     <= code >> 1;
        hold_off <= 3'd4;
        drained  <= 1'b0;
      end else if (mode == IDLE || (mode == RELEASE && drained && hold_off == '0)) begin
        // once the drain has ended a release integrates as idle does
        code <= err ? code_add(code, IDLE_STEP) : code_sub(code, IDLE_STEP);
      end
    end

endmodule
