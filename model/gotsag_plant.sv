`timescale 1ns/1ps

// Transport delay. Every change of the input is queued with its own due
// time, so pulses shorter than the delay pass unchanged.
module gotsag_transport #(
  parameter int WIDTH = 1
) (
  input  logic [WIDTH-1:0] in,
  input  real              delay_ns,
  output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] values[$];
  real              due[$];
  event             pushed;

  initial out = '0;

  always @(in) begin
    values.push_back(in);
    due.push_back($realtime + delay_ns);
    ->pushed;
  end

  initial forever
    if (due.size() == 0) @pushed;
    else begin
      if (due[0] > $realtime) #(due[0] - $realtime);
      out = values.pop_front();
      void'(due.pop_front());
    end

endmodule

module gotsag_plant (
  input  logic        clk,
  input  logic [31:0] dump,
  input  logic [23:0] coarse,
  input  logic [7:0]  fine,
  input  logic        qclr,
  output logic        uds,
  output logic        ovs,
  output logic        ready,
  output logic        err,
  output logic [6:0]  q
);

  localparam real VREF         = 1.40;
  localparam real CAP          = 200e-12;
  localparam real ESR          = 0.35;
  localparam real COMPLIANCE_V = 0.2;
  localparam int  TAPS         = 7;

  // parameters of the corner, from the run file
  real step_ns, vin;
  real uds_trip_mv, uds_delay_ns, uds_release_ns;
  real ovs_trip_mv, ovs_delay_ns, ovs_release_ns;
  real strobe_delay_ns, ready_delay_ns, clear_delay_ns, err_delay_ns, driver_delay_ns;
  real tap_mv[TAPS];
  real unit_vout_v[], unit_ma[], fine_ma[];
  real load_ns[], load_ma[];
  bit  loaded = 1'b0;

  // node and currents, in volts and amps
  real vcap = VREF, vout = VREF, vout_last = VREF;
  real i_array = 0.0, i_load = 0.0, i_net = 0.0, i_set = 0.0;
  real stepped_ns = 0.0;
  int  n_dump = 0, n_coarse = 0, n_fine = 0;

  // pending decisions, as due times in ns (negative when none)
  logic uds_goal = 1'b0, ovs_goal = 1'b0, err_goal = 1'b0, strobe = 1'b0;
  logic [6:0] q_sampled = '0;
  real uds_due = -1.0, ovs_due = -1.0, err_due = -1.0;
  real strobe_due = -1.0, flash_due = -1.0, clear_due = -1.0;
  real strobe_ns = -1.0;

  initial begin
    uds   = 1'b0;
    ovs   = 1'b0;
    ready = 1'b0;
    err   = 1'b0;
    q     = '0;
  end

  // run file
  function automatic real number(input int file);
    real value;
    if ($fscanf(file, "%f", value) != 1) $fatal(1, "plant.txt: a number is missing");
    return value;
  endfunction

  initial begin
    int file, count;
    string name;

    if (!$value$plusargs("plant=%s", name)) name = "plant.txt";
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "%s: cannot open", name);
    step_ns         = number(file);
    vin             = number(file);
    uds_trip_mv     = number(file);
    uds_delay_ns    = number(file);
    uds_release_ns  = number(file);
    ovs_trip_mv     = number(file);
    ovs_delay_ns    = number(file);
    ovs_release_ns  = number(file);
    strobe_delay_ns = number(file);
    ready_delay_ns  = number(file);
    clear_delay_ns  = number(file);
    err_delay_ns    = number(file);
    driver_delay_ns = number(file);
    for (int k = 0; k < TAPS; k++) tap_mv[k] = number(file);

    count = int'(number(file));
    unit_vout_v = new[count];
    unit_ma     = new[count];
    fine_ma     = new[count];
    for (int k = 0; k < count; k++) begin
      unit_vout_v[k] = number(file);
      unit_ma[k]     = number(file);
      fine_ma[k]     = number(file);
    end

    count = int'(number(file));
    load_ns = new[count];
    load_ma = new[count];
    for (int k = 0; k < count; k++) begin
      load_ns[k] = number(file);
      load_ma[k] = number(file);
    end
    $fclose(file);
    loaded = 1'b1;
  end

  // unit and fine finger currents, interpolated in the corner's tables
  int segment = 0;

  function automatic real unit_current(input real v, input bit finger);
    int last = unit_vout_v.size() - 1;
    real low, high;
    if (v <= unit_vout_v[0])    return 1e-3 * (finger ? fine_ma[0] : unit_ma[0]);
    if (v >= unit_vout_v[last]) return 1e-3 * (finger ? fine_ma[last] : unit_ma[last]);
    while (segment > 0 && v < unit_vout_v[segment]) segment--;
    while (segment < last - 1 && v > unit_vout_v[segment + 1]) segment++;
    low  = finger ? fine_ma[segment] : unit_ma[segment];
    high = finger ? fine_ma[segment + 1] : unit_ma[segment + 1];
    return 1e-3 * (low + (high - low) * (v - unit_vout_v[segment]) / (unit_vout_v[segment + 1] - unit_vout_v[segment]));
  endfunction

  // load profile, piecewise linear
  int point = 0;

  function automatic real load_set(input real now);
    int last = load_ns.size() - 1;
    if (last < 0 || now <= load_ns[0]) return last < 0 ? 0.0 : 1e-3 * load_ma[0];
    if (now >= load_ns[last])           return 1e-3 * load_ma[last];
    while (point < last - 1 && now > load_ns[point + 1]) point++;
    return 1e-3 * (load_ma[point] + (load_ma[point + 1] - load_ma[point])
                 * (now - load_ns[point]) / (load_ns[point + 1] - load_ns[point]));
  endfunction

  function automatic real compliance(input real v);
    return v <= 0.0 ? 0.0 : v >= COMPLIANCE_V ? 1.0 : v / COMPLIANCE_V;
  endfunction

  // time at which VOUT crossed level within the last step
  function automatic real crossing(input real now, input real level);
    if (vout == vout_last) return now;
    return now - step_ns * (vout - level) / (vout - vout_last);
  endfunction

  // drivers
  logic [31:0] dump_gate;
  logic [23:0] coarse_gate;
  logic [7:0]  fine_gate;

  gotsag_transport #(64) drivers (
    .in       ({dump, coarse, fine}),
    .delay_ns (driver_delay_ns),
    .out      ({dump_gate, coarse_gate, fine_gate})
  );

  // Every step is taken half a step off the clock grid, so a clock edge or a
  // bridged enable never lands at the same time as a step.
  task automatic advance(input real now);
    logic uds_raw, ovs_raw;

    stepped_ns = now;
    n_dump     = $countones(dump_gate);
    n_coarse   = $countones(coarse_gate);
    n_fine     = $countones(fine_gate);
    i_set      = load_set(now);

    // node: C dVcap/dt = I_array - I_load, VOUT = Vcap + R (I_array - I_load)
    // Both currents depend on VOUT. Two fixed-point passes settle that loop,
    // because R times the array's conductance stays below 0.02.
    vout_last = vout;
    vcap      = vcap + 1e-9 * step_ns * i_net / CAP;
    repeat (2) begin
      i_array = (n_dump + n_coarse) * unit_current(vout, 1'b0) + n_fine * unit_current(vout, 1'b1);
      i_load  = i_set * compliance(vout);
      i_net   = i_array - i_load;
      vout    = vcap + ESR * i_net;
    end

    // thresholds
    uds_raw = vout < VREF - 1e-3 * uds_trip_mv;
    ovs_raw = vout > VREF + 1e-3 * ovs_trip_mv;

    // Detector delays are inertial: a crossing that reverses before its delay
    // has run out never reaches the output.
    if (uds_raw != uds_goal) begin
      uds_goal = uds_raw;
      uds_due  = crossing(now, VREF - 1e-3 * uds_trip_mv) + (uds_raw ? uds_delay_ns : uds_release_ns);
    end
    if (ovs_raw != ovs_goal) begin
      ovs_goal = ovs_raw;
      ovs_due  = crossing(now, VREF + 1e-3 * ovs_trip_mv) + (ovs_raw ? ovs_delay_ns : ovs_release_ns);
    end
    if (ovs != ovs_goal && now >= ovs_due) ovs = ovs_goal;
    if (uds != uds_goal && now >= uds_due) begin
      uds = uds_goal;

      // strobe one-shot, armed only by a rise of UDS while qclr is low
      if (uds && !qclr && !strobe) strobe_due = uds_due + strobe_delay_ns;
    end

    // strobe and flash
    if (strobe_due >= 0.0 && now >= strobe_due) begin
      strobe     = 1'b1;
      strobe_ns  = strobe_due;
      strobe_due = -1.0;
      for (int k = 0; k < TAPS; k++)
        q_sampled[k] = vout_last + (vout - vout_last) * (strobe_ns - now + step_ns) / step_ns < VREF - 1e-3 * tap_mv[k];
      flash_due = strobe_ns + ready_delay_ns;
    end
    if (flash_due >= 0.0 && now >= flash_due) begin
      q         = q_sampled;
      ready     = 1'b1;
      flash_due = -1.0;
    end
    if (clear_due >= 0.0 && now >= clear_due) begin
      q         = '0;
      ready     = 1'b0;
      clear_due = -1.0;
    end

    // error latch
    if (err_due >= 0.0 && now >= err_due) begin
      err     = err_goal;
      err_due = -1.0;
    end
  endtask

  // qclr ends the strobe and clears the latches
  always @(posedge qclr) begin
    strobe     = 1'b0;
    strobe_due = -1.0;
    flash_due  = -1.0;
    clear_due  = $realtime + clear_delay_ns;
  end

  always @(negedge clk) begin
    err_goal = vout < VREF;
    err_due  = $realtime + err_delay_ns;
  end

  initial begin
    wait (loaded);
    #(step_ns / 2.0);
    forever begin
      advance($realtime);
      #(step_ns);
    end
  end

endmodule
