// Reset test of sar10_ctrl in a four-state simulator: output bits still X or Z after reset

`timescale 1ns / 1ps

module logic_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'b0;
  logic       smp;
  logic       top_rst;
  logic       cmp_clk;
  logic       valid;
  logic [9:0] dac;
  logic [9:0] data;

  logic [23:0] outputs;
  logic [23:0] unknown = '0;

  sar10_ctrl dut (
      .clk, .rst_n, .cmp, .smp, .top_rst, .cmp_clk, .dac, .data, .valid
  );

  assign outputs = {smp, top_rst, cmp_clk, valid, dac, data};

  always #50 clk = ~clk;

  function automatic string bit_name(input int index);
    string name;
    if (index == 23) name = "smp";
    else if (index == 22) name = "top_rst";
    else if (index == 21) name = "cmp_clk";
    else if (index == 20) name = "valid";
    else if (index >= 10) name = $sformatf("dac[%0d]", index - 10);
    else name = $sformatf("data[%0d]", index);
    return name;
  endfunction

  // Each bit counts once, however often it is seen unknown
  task automatic look(input string when);
    for (int index = 0; index < 24; index++)
      if ($isunknown(outputs[index]) && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("unknown_output %s %s", when, bit_name(index));
      end
  endtask

  initial begin
    #10 rst_n = 1'b0;
    #1 look("at reset");
    repeat (2) @(posedge clk);
    #1 look("in reset, clocked");
    @(negedge clk);
    #20 rst_n = 1'b1;
    #1 look("released");
    repeat (3) @(posedge clk) #1 look("after release");
    $display("unknown_output_bits %0d", $countones(unknown));
    $finish;
  end

endmodule
