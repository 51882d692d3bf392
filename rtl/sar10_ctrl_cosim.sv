// sar10_ctrl on one input and one output vector for d_cosim.
//
// vlnggen reorders separate ports, so everything goes through two vectors. Its shim hands the
// d_cosim pins over most significant bit first, so the concatenations below list the signals in
// the order of the d_cosim instance: [clk rst_n cmp] in, then smp top_rst cmp_clk valid
// dac9..dac0 data9..data0 out.

module sar10_ctrl_cosim (
    input  logic [2:0]  in,
    output logic [23:0] out
);

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic       smp;
  logic       top_rst;
  logic       cmp_clk;
  logic       valid;
  logic [9:0] dac;
  logic [9:0] data;

  assign {clk, rst_n, cmp} = in;
  assign out = {smp, top_rst, cmp_clk, valid, dac, data};

  sar10_ctrl ctrl (
      .clk    (clk),
      .rst_n  (rst_n),
      .cmp    (cmp),
      .smp    (smp),
      .top_rst(top_rst),
      .cmp_clk(cmp_clk),
      .dac    (dac),
      .data   (data),
      .valid  (valid)
  );

endmodule
