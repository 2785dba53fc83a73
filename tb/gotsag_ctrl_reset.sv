`timescale 1ns/1ps

module gotsag_ctrl_reset;

  // entries 0 and 5 left untrained
  localparam logic [63:0] TRAINED_TABLE = 64'h78680048_38281800;
  localparam int          CHECKED_CLOCKS = 64;
  localparam int          SHOWN = 20;

  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic       rst_n = 1'bx;
  logic       uds = 1'b1;
  logic       ovs = 1'b0;
  logic       ready = 1'b0;
  logic       err = 1'b1;
  logic [6:0] q = '0;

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
    .ready   (ready),
    .err     (err),
    .q       (q),
    .dump    (empty_dump),
    .coarse  (empty_coarse),
    .fine    (empty_fine),
    .qclr    (empty_qclr),
    .written (empty_written)
  );

  gotsag_ctrl #(.PRELOAD(TRAINED_TABLE)) trained (
    .clk     (clk),
    .rst_n   (rst_n),
    .uds     (uds),
    .ovs     (ovs),
    .ready   (ready),
    .err     (err),
    .q       (q),
    .dump    (trained_dump),
    .coarse  (trained_coarse),
    .fine    (trained_fine),
    .qclr    (trained_qclr),
    .written (trained_written)
  );

  // stimulus: random levels with a fixed seed, the flash code a thermometer
  // with an occasional bubble, err moving just after the falling edge as the
  // error latch does
  integer seed = 7;
  logic   changing = 1'b0;

  function automatic logic [6:0] flash_code(input int level, input int bubble);
    logic [6:0] code;
    code = 7'(7'h7f >> (7 - level));
    if (bubble < 7) code[bubble] = ~code[bubble];
    return code;
  endfunction

  always @(posedge clk)
    if (changing) begin
      #3;
      uds   = $random(seed);
      ovs   = $random(seed);
      ready = $random(seed);
      q     = flash_code($unsigned($random(seed)) % 8, $unsigned($random(seed)) % 24);
    end

  always @(negedge clk)
    if (changing) begin
      #0.3;
      err = $random(seed);
    end

  // checks at both clock edges
  logic checking = 1'b0;
  int   samples = 0, empty_unknown = 0, trained_unknown = 0, shown = 0;

  function automatic int unknown_bits(input logic [65:0] value);
    int count = 0;
    for (int i = 0; i < 66; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check_outputs;
    logic [65:0] empty_outputs, trained_outputs;
    int          empty_count, trained_count;
    empty_outputs   = {empty_dump, empty_coarse, empty_fine, empty_qclr, empty_written};
    trained_outputs = {trained_dump, trained_coarse, trained_fine, trained_qclr, trained_written};
    empty_count     = unknown_bits(empty_outputs);
    trained_count   = unknown_bits(trained_outputs);
    samples++;
    empty_unknown   += empty_count;
    trained_unknown += trained_count;
    if ((empty_count != 0 || trained_count != 0) && shown < SHOWN) begin
      shown++;
      $display("unknown at %0.1f ns, rst_n %b: empty dump %h coarse %h fine %h qclr %b written %b; trained dump %h coarse %h fine %h qclr %b written %b",
               $realtime, rst_n, empty_dump, empty_coarse, empty_fine, empty_qclr, empty_written,
               trained_dump, trained_coarse, trained_fine, trained_qclr, trained_written);
    end
  endtask

  always @(clk)
    if (checking) check_outputs();

  // Each reset is released 2 ns after a rising edge, as a reset flop on the
  // same clock would release it, and is checked from its second clock on.
  task automatic release_and_check;
    repeat (2) @(posedge clk);
    checking = 1'b1;
    repeat (4) @(posedge clk);
    #2 rst_n = 1'b1;
    changing = 1'b1;
    repeat (CHECKED_CLOCKS) @(posedge clk);
  endtask

  initial begin
    // power-up: rst_n asserted from unknown, with the inputs held
    #1 rst_n = 1'b0;
    release_and_check();

    // asserted between edges, with the inputs moving
    checking = 1'b0;
    #7 rst_n = 1'b0;
    release_and_check();

    checking = 1'b0;
    $display("reset empty: samples=%0d unknown=%0d", samples, empty_unknown);
    $display("reset trained: samples=%0d unknown=%0d", samples, trained_unknown);
    $display("reset test done");
    $finish;
  end

endmodule
