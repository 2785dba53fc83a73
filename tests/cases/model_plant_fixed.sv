`timescale 1ns/1ps

module model_plant_fixed;

  logic        clk = 1'b0, qclr = 1'b0;
  logic [31:0] dump = '0;
  logic [23:0] coarse = '0;
  logic [7:0]  fine = '0;
  logic        uds, ovs, ready, err;
  logic [6:0]  q;
  int          trace;

  gotsag_plant plant (
    .clk    (clk),
    .dump   (dump),
    .coarse (coarse),
    .fine   (fine),
    .qclr   (qclr),
    .uds    (uds),
    .ovs    (ovs),
    .ready  (ready),
    .err    (err),
    .q      (q)
  );

  always #10.0 clk = ~clk;

  // eight coarse units and four fine units from 1 ns, no controller
  initial begin
    #1.0;
    coarse = 24'hff;
    fine   = 8'h0f;
  end

  initial begin
    trace = $fopen("trace.txt", "w");
    wait (plant.loaded);
    while ($realtime < 60.0) begin
      #(plant.step_ns);
      $fdisplay(trace, "vout %.6f %.9e %.9e %.9e", plant.stepped_ns, plant.vout, plant.i_array, plant.i_load);
    end
    $fclose(trace);
    $finish;
  end

  always @(posedge uds) $fdisplay(trace, "uds %.6f", $realtime);

endmodule
