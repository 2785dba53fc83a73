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
  localparam logic [4:0]  SEARCH_STEPS = 5'd16;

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
  logic [1:0]  ovs_run, uds_run;
  logic        restore_q1, restore_q2;
  logic        pre_valid, restored;
  logic        reflect;
  logic [10:0] reflect_code;

  // search, shared by the reward window and idle episodes
  logic        search, search_reversed, search_dir;
  logic [10:0] search_mark, search_start;
  logic [4:0]  search_steps;
  logic [1:0]  search_since;
  logic [1:0]  search_shift;

  // event state, clocked only while capturing or in the window
  logic [2:0]          event_state;
  logic [5:0]          event_units;
  logic [31:0]         dump_reg;
  logic [10:0]         code_pre;
  logic                handover;
  logic                window_open;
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

  // combinational dump path; state 0 is a slow droop and dumps nothing
  always_comb begin
    state_vector = '0;
    for (int k = 1; k < ENTRIES; k++)
      state_vector = state_vector | ({32{state_onehot[k]}} & dump_vector[k]);
  end

  assign comb_enable = armed & ready;
  assign dump        = ({32{comb_enable}} & state_vector) | dump_reg;

  // capture and hand-over
  logic        capture, quiet_capture, event_enable;
  logic [11:0] handover_sum;
  logic [10:0] code_handover;

  // a slow droop (state 0) inside a window only clears the quantizer, so that
  // it cannot cut the window of the load step short
  assign quiet_capture = armed & ready_s & ~handover & window_open & (state_now == '0);
  assign capture       = armed & ready_s & ~handover & ~quiet_capture;
  assign event_enable  = capture | handover | window_open;
  assign handover_sum  = {1'b0, code} + {event_units, 6'b0};
  assign code_handover = (handover_sum > {1'b0, CODE_MAX}) ? CODE_MAX : handover_sum[10:0];

  // Search. It steps towards err, in coarse units from an empty dump or a
  // held detector, else in fine LSBs. The step overshoots the load's code by
  // about as much as it began short of it, so at the first reversal of err
  // the code jumps to the mean of the start and reversal codes and goes on in
  // fine steps. That also keeps VOUT off VIN at low supply, where an
  // overshoot starves the array and would wind the search far past the load.
  // The second reversal ends the search on the mean of the last two codes.
  // err is up to a clock late, so VOUT has gone on past VREF by then: the
  // code first mirrors that clock at the far side of the mean, then settles.
  logic        reversal, coarse_again, settled, search_end;
  logic [1:0]  shift_next;
  logic [10:0] step, code_step, search_mean, code_final;
  logic [11:0] code_up, mean_sum;

  assign reversal     = search_steps != '0 && err != search_dir;
  assign coarse_again = search && !search_reversed && search_shift == 2'd3 && search_steps >= 5'd2
                      && ((uds_s && err) || (ovs_s && !err));
  // A reversal within two clocks of the jump means that the mean fell short:
  // the search then goes on in half coarse units from there.
  logic bounce;

  assign bounce       = reversal && search_reversed && search_since != 2'd3;
  assign shift_next   = bounce ? 2'd1 : reversal ? 2'd3 : coarse_again ? (window_open ? 2'd0 : 2'd2) : search_shift;
  assign step         = COARSE_STEP >> shift_next;
  assign code_up      = {1'b0, code} + {1'b0, step};
  assign code_step    = err ? ((code_up > {1'b0, CODE_MAX}) ? CODE_MAX : code_up[10:0])
                            : ((code > step) ? code - step : '0);
  assign mean_sum     = {1'b0, search_reversed ? search_mark : search_start} + {1'b0, code};
  assign search_mean  = 11'(mean_sum >> 1);
  assign settled      = search && reversal && search_reversed && !bounce;
  assign search_end   = search && (settled || search_steps == SEARCH_STEPS);
  assign code_final   = (reversal && !bounce) ? search_mean : code_step;

  // reward
  logic signed [12:0] target_wide;
  logic [7:0]         target, entry_old, entry_new;
  logic signed [9:0]  difference;
  logic [8:0]         distance;
  logic [7:0]         half_step;
  logic               table_write;

  // what the dump supplied plus the net move of the window, in fine LSBs
  assign target_wide = ($signed({2'b0, code_final}) - $signed({2'b0, code_pre}) + 13'sd4) >>> 3;
  assign target      = target_wide < 0   ? 8'd0
                     : target_wide > 255 ? 8'd255 : target_wide[7:0];

  assign entry_old  = entry[event_state];
  assign difference = $signed({2'b0, target}) - $signed({2'b0, entry_old});
  assign distance   = difference < 0 ? 9'(-difference) : 9'(difference);
  assign half_step  = 8'((distance + 9'd1) >> 1);

  always_comb
    if (distance >= 9'd8)      entry_new = target;
    else if (difference > 0)   entry_new = entry_old + half_step;
    else                       entry_new = entry_old - half_step;

  assign table_write = window_open & ~handover & ~capture & search_end;
  assign entry_next  = entry_new;

  // Untrained neighbours take the learned value too, so a step whose slope
  // lands near a flash tap finds a usable entry on either side. State 0 keeps
  // its preload.
  always_comb
    for (int k = 0; k < ENTRIES; k++)
      if (3'(k) == event_state)
        entry_write[k] = table_write & (entry_new != entry[k] || !trained[k]);
      else if (k != 0 && (4'(k) == {1'b0, event_state} + 4'd1 || 4'(k) + 4'd1 == {1'b0, event_state}))
        entry_write[k] = table_write & !trained[k] & entry_new != entry[k];
      else
        entry_write[k] = 1'b0;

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
      event_state  <= '0;
      event_units  <= '0;
      dump_reg     <= '0;
      code_pre     <= '0;
      handover     <= 1'b0;
      window_open  <= 1'b0;
      table_writes <= '0;
    end else if (capture) begin
      // State 0 (no flash tap crossed) is a slow droop, not a load step. It
      // gets the fine search alone: no dump, no window and no table entry,
      // and it keeps the code that a release restores.
      event_state <= state_now;
      event_units <= state_now == '0 ? '0 : entry_units(entry[state_now]);
      dump_reg    <= state_now == '0 ? '0 : dump_vector[state_now];
      if (state_now != '0)
        code_pre <= code;
      handover    <= 1'b1;
      window_open <= 1'b0;
    end else if (handover) begin
      handover    <= 1'b0;
      dump_reg    <= '0;
      window_open <= event_state != '0;
    end else if (table_write) begin
      window_open  <= 1'b0;
      table_writes <= table_writes + 16'd1;
    end

  // load release and restore
  logic restore_now, restore_active;

  assign restore_now    = ovs & pre_valid & (err_quiet < ERR_QUIET) & ~window_open & ~(handover & event_state != '0);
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

  // Idle: one eighth a clock towards err. A held OVS with no restore, or a
  // held UDS that no capture took (one that began while qclr was high),
  // starts an episode of the search.
  logic        episode_start;
  logic [10:0] code_idle;

  // after an accepted restore the code is already the load's, so a held OVS
  // starts no episode until it has fallen
  assign episode_start = !search && !window_open && !reflect
                       && ((ovs_s && ovs_run == 2'd2) || (uds_s && uds_run == 2'd2));
  assign code_idle     = err ? (code < CODE_MAX ? code + 11'd1 : CODE_MAX)
                             : (code != '0 ? code - 11'd1 : '0);

  // main registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code            <= '0;
      accumulator     <= '0;
      armed           <= 1'b0;
      qclr            <= 1'b1;
      err_quiet       <= ERR_QUIET;
      ovs_run         <= '0;
      uds_run         <= '0;
      restore_q1      <= 1'b0;
      restore_q2      <= 1'b0;
      pre_valid       <= 1'b0;
      restored        <= 1'b0;
      reflect         <= 1'b0;
      reflect_code    <= '0;
      search          <= 1'b0;
      search_reversed <= 1'b0;
      search_dir      <= 1'b0;
      search_shift    <= '0;
      search_mark     <= '0;
      search_start    <= '0;
      search_steps    <= '0;
      search_since    <= 2'd3;
      written         <= 1'b0;
    end else begin
      written     <= table_write;
      accumulator <= sum_fraction[2:0];
      err_quiet   <= err ? '0 : (err_quiet == ERR_QUIET ? ERR_QUIET : err_quiet + 6'd1);
      ovs_run     <= !ovs_s || search ? '0 : (ovs_run == 2'd2 ? 2'd2 : ovs_run + 2'd1);
      uds_run     <= !uds_s || search || window_open ? '0 : (uds_run == 2'd2 ? 2'd2 : uds_run + 2'd1);
      restore_q1  <= restore_now;
      restore_q2  <= restore_q1;

      if (handover || quiet_capture) begin
        qclr  <= 1'b1;
        armed <= 1'b0;
      end else if (qclr && !ready_s) begin
        qclr  <= 1'b0;
        armed <= 1'b1;
      end

      if (capture) begin
        search     <= 1'b0;
        reflect    <= 1'b0;
        pre_valid  <= pre_valid | (state_now != '0);
        restore_q1 <= 1'b0;
        restore_q2 <= 1'b0;
      end else if (handover) begin
        // an empty dump steps in coarse units, except for the slowest droops
        // (state 0), where one fine LSB a clock catches up in a few clocks
        code            <= code_handover;
        search          <= 1'b1;
        search_reversed <= 1'b0;
        search_dir      <= err;
        search_shift    <= (event_units == '0 && event_state != '0) ? 2'd0 : 2'd3;
        search_start    <= code_handover;
        search_steps    <= '0;
        search_since    <= 2'd3;
      end else if (search && (window_open || !restore_active)) begin
        code         <= settled ? search_mark : code_final;
        search_steps <= search_steps + 5'd1;
        search_since <= (reversal || coarse_again) ? '0 : (search_since == 2'd3 ? 2'd3 : search_since + 2'd1);
        search_dir   <= err;
        search_shift <= shift_next;
        if (coarse_again)
          search_start <= code;
        if (bounce) begin
          search_reversed <= 1'b0;
          search_start    <= code;
        end else if (reversal) begin
          search_reversed <= 1'b1;
          search_mark     <= code_final;
        end
        if (search_end) begin
          search       <= 1'b0;
          reflect      <= settled;
          reflect_code <= search_mean;
        end
        restore_q1 <= restore_q1 & ~window_open;
        restore_q2 <= restore_q2 & ~window_open;
      end else if (restore_q2) begin
        restored   <= 1'b1;
        search     <= 1'b0;
        code       <= code_pre;
        pre_valid  <= 1'b0;
        restore_q1 <= 1'b0;
        restore_q2 <= 1'b0;
      end else if (reflect) begin
        code    <= reflect_code;
        reflect <= 1'b0;
      end else if (restored && !restore_active) begin
        // After an accepted restore the code is the load's, and only the
        // charge that the release left on VOUT holds OVS up. The code sinks in
        // fine steps while OVS is held and returns to the restored code as
        // soon as it falls, so the discharge cannot wind up.
        if (!ovs_s) begin
          code     <= code_pre;
          restored <= 1'b0;
        end else if (ovs_run == 2'd2 && !err) begin
          code <= (code > FINE_STEP) ? code - FINE_STEP : '0;
        end
      end else if (episode_start && !restore_active) begin
        // an idle episode starts at two fine LSBs a clock, a quarter of a
        // coarse unit, so that it cannot wind up far past the load
        search          <= 1'b1;
        search_reversed <= 1'b0;
        search_dir      <= err;
        search_shift    <= 2'd2;
        search_start    <= code;
        search_steps    <= '0;
        search_since    <= 2'd3;
      end else if (!restore_active) begin
        code <= code_idle;
      end
    end

endmodule
