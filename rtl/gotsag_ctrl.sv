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

  localparam int          ENTRIES      = 8;
  localparam logic [10:0] CODE_MAX     = 11'd1600;
  localparam logic [10:0] COARSE_STEP  = 11'd64;
  localparam logic [10:0] FINE_STEP    = 11'd8;
  localparam logic [5:0]  ERR_QUIET    = 6'd32;
  localparam logic [3:0]  WINDOW_STEPS = 4'd15;

  function automatic logic [5:0] entry_units(input logic [7:0] value);
    return 6'(({1'b0, value} + 9'd4) >> 3);
  endfunction

  function automatic logic [31:0] entry_vector(input logic [7:0] value);
    logic [31:0] vector;
    for (int i = 0; i < 32; i++)
      vector[i] = 6'(i) < entry_units(value);
    return vector;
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

  // main state
  logic [10:0] code;
  logic [2:0]  accumulator;
  logic        armed;
  logic [5:0]  err_quiet;
  logic [1:0]  ovs_run;
  logic        restore_q1, restore_q2;
  logic        pre_valid;

  // event state, clocked only while capturing or in the window
  logic [2:0]          event_state;
  logic [5:0]          event_units;
  logic [31:0]         dump_reg;
  logic [10:0]         code_pre;
  logic                handover;
  logic                window_open;
  logic [3:0]          window_steps;
  logic                reversed_once;
  logic                last_direction;
  logic signed [11:0]  reward_moves;
  logic [15:0]         table_writes /* verilator public_flat_rd */;

  // table
  logic [ENTRIES-1:0][7:0]  entry;
  logic [ENTRIES-1:0][31:0] dump_vector;
  logic [ENTRIES-1:0]       trained;
  logic [ENTRIES-1:0]       entry_write;
  logic [7:0]               entry_next;

  // bubble correction and state decode
  logic [8:0] q_padded;
  logic [6:0] q_corrected;
  logic [8:0] q_corrected_padded;
  logic [7:0] state_onehot;
  logic [2:0] state_now;
  logic [31:0] state_vector;
  logic        comb_enable;

  assign q_padded = {1'b0, q, 1'b1};

  always_comb
    for (int k = 0; k < 7; k++)
      q_corrected[k] = (q_padded[k] & q_padded[k+1]) | (q_padded[k+1] & q_padded[k+2])
                     | (q_padded[k] & q_padded[k+2]);

  assign q_corrected_padded = {1'b0, q_corrected, 1'b1};

  // the one-hot is taken from the edge of the corrected code, one gate level
  // instead of a popcount decode. It equals the popcount state whenever the
  // corrected code is a thermometer code, which a single bubble always gives.
  always_comb
    for (int k = 0; k < ENTRIES; k++)
      state_onehot[k] = q_corrected_padded[k] & ~q_corrected_padded[k+1];

  always_comb begin
    state_now = '0;
    for (int k = 0; k < 7; k++)
      state_now = state_now + 3'(q_corrected[k]);
  end

  // combinational dump path
  always_comb begin
    state_vector = '0;
    for (int k = 0; k < ENTRIES; k++)
      state_vector = state_vector | ({32{state_onehot[k]}} & dump_vector[k]);
  end

  assign comb_enable = armed & ready;
  assign dump        = ({32{comb_enable}} & state_vector) | dump_reg;

  // capture and window control
  logic capture, searching, event_enable;

  assign capture      = armed & ready_s & ~handover;
  assign searching    = window_open & ~handover;
  assign event_enable = capture | window_open;

  // search step
  logic [10:0]        step;
  logic [11:0]        code_up, handover_sum;
  logic [10:0]        code_search, code_handover;
  logic signed [11:0] move, reward_moves_next;
  logic               reversal, window_end;

  // steps start two clocks after the capture, so the uds/ovs hold-off
  // for the coarse step is always met inside the search.
  assign step = (event_units == '0 || uds_s || ovs_s) ? COARSE_STEP : FINE_STEP;

  assign code_up     = {1'b0, code} + {1'b0, step};
  assign code_search = err ? ((code_up > {1'b0, CODE_MAX}) ? CODE_MAX : code_up[10:0])
                           : ((code > step) ? code - step : '0);

  assign move              = $signed({1'b0, code_search}) - $signed({1'b0, code});
  assign reward_moves_next = reward_moves + move;

  assign reversal   = window_steps != '0 && err != last_direction;
  assign window_end = window_steps == WINDOW_STEPS || (reversal && reversed_once);

  assign handover_sum  = {1'b0, code} + {event_units, 6'b0};
  assign code_handover = (handover_sum > {1'b0, CODE_MAX}) ? CODE_MAX : handover_sum[10:0];

  // reward
  logic signed [11:0] reward_rounded, target_wide;
  logic [7:0]         target, entry_old, entry_new;
  logic signed [9:0]  difference;
  logic [8:0]         distance;
  logic [7:0]         half_step;
  logic               table_write;

  assign reward_rounded = (reward_moves_next + 12'sd4) >>> 3;
  assign target_wide    = $signed({3'b0, event_units, 3'b0}) + reward_rounded;
  assign target         = target_wide < 0   ? 8'd0
                        : target_wide > 255 ? 8'd255 : target_wide[7:0];

  assign entry_old  = entry[event_state];
  assign difference = $signed({2'b0, target}) - $signed({2'b0, entry_old});
  assign distance   = difference < 0 ? 9'(-difference) : 9'(difference);
  assign half_step  = 8'((distance + 9'd1) >> 1);

  always_comb
    if (distance >= 9'd8)      entry_new = target;
    else if (difference > 0)   entry_new = entry_old + half_step;
    else                       entry_new = entry_old - half_step;

  assign table_write = searching & ~capture & window_end;
  assign entry_next  = entry_new;

  always_comb
    for (int k = 0; k < ENTRIES; k++)
      if (3'(k) == event_state)
        entry_write[k] = table_write & (entry_new != entry[k] || !trained[k]);
      else
        entry_write[k] = table_write & !trained[k] & entry_new != entry[k];

  // table entries, each behind its own clock gate
  for (genvar k = 0; k < ENTRIES; k++) begin : gen_entry
    logic       entry_clk;
    logic [7:0] value;
    logic [31:0] vector;
    logic       known;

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
      end else if (entry_write[k]) begin
        value  <= entry_next;
        vector <= entry_vector(entry_next);
        known  <= known | (3'(k) == event_state);
      end

    assign entry[k]       = value;
    assign dump_vector[k] = vector;
    assign trained[k]     = known;
  end

  // event registers
  logic event_clk;

  gotsag_clock_gate event_gate (
    .clk       (clk),
    .enable    (event_enable),
    .gated_clk (event_clk)
  );

  always_ff @(posedge event_clk or negedge reset_n)
    if (!reset_n) begin
      event_state    <= '0;
      event_units    <= '0;
      dump_reg       <= '0;
      code_pre       <= '0;
      handover       <= 1'b0;
      window_open    <= 1'b0;
      window_steps   <= '0;
      reversed_once  <= 1'b0;
      last_direction <= 1'b0;
      reward_moves   <= '0;
      table_writes   <= '0;
    end else if (capture) begin
      event_state    <= state_now;
      event_units    <= entry_units(entry[state_now]);
      dump_reg       <= dump_vector[state_now];
      code_pre       <= code;
      handover       <= 1'b1;
      window_open    <= 1'b1;
      window_steps   <= '0;
      reversed_once  <= 1'b0;
      last_direction <= 1'b0;
      reward_moves   <= '0;
    end else if (handover) begin
      handover <= 1'b0;
      dump_reg <= '0;
    end else if (window_open) begin
      window_steps   <= window_steps + 4'd1;
      last_direction <= err;
      reward_moves   <= reward_moves_next;
      if (reversal) reversed_once <= 1'b1;
      if (window_end) begin
        window_open  <= 1'b0;
        table_writes <= table_writes + 16'd1;
      end
    end

  // load release and restore
  logic restore_now, restore_active;

  assign restore_now    = ovs & pre_valid & (err_quiet < ERR_QUIET) & ~window_open;
  assign restore_active = restore_now | restore_q1 | restore_q2;

  // output coding
  logic [10:0] code_out;
  logic [3:0]  sum_fraction;
  logic [7:0]  units;
  logic [4:0]  coarse_units;
  logic [3:0]  fine_units;

  assign code_out     = restore_active ? code_pre : code;
  assign sum_fraction = {1'b0, accumulator} + {1'b0, code_out[2:0]};
  assign units        = (code_out[10:3] + 8'(sum_fraction[3]) > 8'd200) ? 8'd200
                      : code_out[10:3] + 8'(sum_fraction[3]);
  assign coarse_units = (units >= 8'd192) ? 5'd24 : units[7:3];
  assign fine_units   = 4'(units - {coarse_units, 3'b0});

  always_comb begin
    for (int i = 0; i < 24; i++) coarse[i] = 5'(i) < coarse_units;
    for (int i = 0; i < 8; i++)  fine[i]   = 4'(i) < fine_units;
  end

  // main registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code        <= '0;
      accumulator <= '0;
      armed       <= 1'b0;
      qclr        <= 1'b1;
      err_quiet   <= ERR_QUIET;
      ovs_run     <= '0;
      restore_q1  <= 1'b0;
      restore_q2  <= 1'b0;
      pre_valid   <= 1'b0;
      written     <= 1'b0;
    end else begin
      written     <= table_write;
      accumulator <= sum_fraction[2:0];
      err_quiet   <= err ? '0 : (err_quiet == ERR_QUIET ? ERR_QUIET : err_quiet + 6'd1);
      ovs_run     <= !ovs_s ? '0 : (ovs_run == 2'd2 ? 2'd2 : ovs_run + 2'd1);
      restore_q1  <= restore_now;
      restore_q2  <= restore_q1;

      if (handover) begin
        qclr  <= 1'b1;
        armed <= 1'b0;
      end else if (qclr && !ready_s) begin
        qclr  <= 1'b0;
        armed <= 1'b1;
      end

      if (capture) begin
        pre_valid  <= 1'b1;
        restore_q1 <= 1'b0;
        restore_q2 <= 1'b0;
      end else if (handover) begin
        code <= code_handover;
      end else if (window_open) begin
        code       <= code_search;
        restore_q1 <= 1'b0;
        restore_q2 <= 1'b0;
      end else if (restore_q2) begin
        code       <= code_pre;
        pre_valid  <= 1'b0;
        restore_q1 <= 1'b0;
        restore_q2 <= 1'b0;
      end else if (!restore_active) begin
        if (ovs_s && ovs_run == 2'd2)
          code <= (code > COARSE_STEP) ? code - COARSE_STEP : '0;
        else if (err)
          code <= (code < CODE_MAX) ? code + 11'd1 : CODE_MAX;
        else
          code <= (code != '0) ? code - 11'd1 : '0;
      end
    end

endmodule
