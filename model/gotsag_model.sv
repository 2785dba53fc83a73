`timescale 1ns/1ps

module gotsag_model #(
  parameter logic [63:0] PRELOAD = '0
);

  localparam real BRIDGE_NS = 3.0;

  // clock and reset as in the decks
  logic clk = 1'b0, rst_n = 1'b0;

  // the harness buffers both, and its reset rises before the first clock edge
  initial begin
    #5.3;
    forever begin
      clk = 1'b1;
      #10.0;
      clk = 1'b0;
      #10.0;
    end
  end

  initial #5.2 rst_n = 1'b1;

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

  // bridges
  logic [31:0] dump_array;
  logic [23:0] coarse_array;
  logic [7:0]  fine_array;
  logic        qclr_array, written_out;

  gotsag_transport #(64) bridge_enables (
    .in       ({dump, coarse, fine}),
    .delay_ns (BRIDGE_NS),
    .out      ({dump_array, coarse_array, fine_array})
  );

  gotsag_transport #(2) bridge_flags (
    .in       ({qclr, written}),
    .delay_ns (BRIDGE_NS),
    .out      ({qclr_array, written_out})
  );

  // plant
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

  // run length and records
  real end_ns = 1000.0, sample_ns = 0.1;
  int  waves, events, writes, table_file;

  initial begin
    if (!$value$plusargs("end_ns=%f", end_ns))       end_ns    = 1000.0;
    if (!$value$plusargs("sample_ns=%f", sample_ns)) sample_ns = 0.1;
    waves  = $fopen("wave.txt", "w");
    events = $fopen("events.txt", "w");
    writes = $fopen("writes.txt", "w");
    if (waves == 0 || events == 0 || writes == 0) $fatal(1, "cannot write wave.txt, events.txt or writes.txt");
    $fdisplay(waves, "time vout iload uds ovs ndump ncoarse nfine written mode code ready qclr err step state");
    $fdisplay(events, "strobe_ns state trained dump_units");
    $fdisplay(writes, "time_ns state old new code_pre code");
    wait (plant.loaded);

    while ($realtime <= end_ns) begin
      $fdisplay(waves, "%.9e %.6e %.6e %.3f %.3f %0d %0d %0d %.3f %0d %0d %0d %0d %0d %0d %0d", $realtime / 1e9,
                plant.vout, plant.i_load, uds ? plant.vin : 0.0, ovs ? plant.vin : 0.0, plant.n_dump,
                plant.n_coarse, plant.n_fine, written_out ? plant.vin : 0.0, ctrl.mode, ctrl.code, ready, qclr, err,
                ctrl.step, ctrl.event_state);
      #(sample_ns);
    end
    $fclose(waves);
    $fclose(events);
    $fclose(writes);

    // learned table, the next run's preload
    table_file = $fopen("table.txt", "w");
    if (table_file == 0) $fatal(1, "cannot write table.txt");
    $fdisplay(table_file, "state entry trained");
    for (int k = 0; k < 8; k++)
      $fdisplay(table_file, "%0d %0d %0d", k, ctrl.entry[k], ctrl.trained[k]);
    $fclose(table_file);
    $finish;
  end

  // event log: one line a strobe, once q is valid
  always @(posedge ready) begin
    int state;
    logic trained;

    state   = $countones(q);
    trained = ctrl.trained[state];
    #0.001;
    $fdisplay(events, "%.3f %0d %0d %0d", plant.strobe_ns, state, trained, $countones(dump));
  end

  // table writes, one line each
  always @(posedge clk)
    if (ctrl.table_write)
      $fdisplay(writes, "%.3f %0d %0d %0d %0d %0d", $realtime, ctrl.event_state, ctrl.entry_old, ctrl.entry_new,
                ctrl.code_pre, ctrl.code_searched);

endmodule
