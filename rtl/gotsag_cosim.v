// vlnggen only handles ports of at most 32 bits, and Verilator lists ports
// narrowest type first. The 66-bit output is split into three ports of 22
// bits, declared and named in node order, so the d_cosim output list still
// runs from dump[31] down to qclr and written.
module gotsag_cosim #(
  parameter [63:0] PRELOAD = 64'd0
) (
  input  [12:0] in,
  output [21:0] out0,
  output [21:0] out1,
  output [21:0] out2
);

  wire [31:0] dump;
  wire [23:0] coarse;
  wire [7:0]  fine;
  wire        qclr;
  wire        written;

  gotsag_ctrl #(.PRELOAD(PRELOAD)) ctrl (
    .clk    (in[12]),
    .rst_n  (in[11]),
    .uds    (in[10]),
    .ovs    (in[9]),
    .ready  (in[8]),
    .err    (in[7]),
    .q      (in[6:0]),
    .dump   (dump),
    .coarse (coarse),
    .fine   (fine),
    .qclr   (qclr),
    .written(written)
  );

  assign {out0, out1, out2} = {dump, coarse, fine, qclr, written};

endmodule
