// Self-checking testbench of sar10_ctrl with an ideal comparator

`timescale 1ns / 1ps

module ctrl_tb;

  localparam int Conversions = 12;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'bx;
  logic       smp;
  logic       top_rst;
  logic       cmp_clk;
  logic       valid;
  logic [9:0] dac;
  logic [9:0] data;

  int codes[Conversions];
  int input_code;
  int held_code;
  int checks;
  int errors;

  sar10_ctrl dut (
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

  // 10 MHz clock, rising at 50 ns + k 100 ns
  always #50 clk = ~clk;

  // Ideal comparator
  // The array holds the input from the sampling instant, and the SR latch keeps each decision
  // until the next evaluation. cmp stays unknown until the first one, as the latch has no reset.
  always @(negedge top_rst) if (rst_n) held_code = input_code;

  always @(posedge cmp_clk) begin
    #2;
    cmp = (held_code >= int'(dac));
  end

  // Clock gate shape
  always @(posedge cmp_clk)
    if (clk !== 1'b0) fail("cmp_clk rose while clk was not low");

  always @(negedge cmp_clk)
    if (rst_n && clk !== 1'b1) fail("cmp_clk fell away from a rising clk edge");

  function automatic void fail(input string message);
    errors++;
    $display("ERROR %t: %s", $realtime, message);
  endfunction

  // Trial pattern in cycles 2 to 11; while sampling the array still holds the last result
  function automatic logic [9:0] trial_level(input int code, input int cycle);
    int bit_index;
    bit_index = 11 - cycle;
    return 10'((code >> (bit_index + 1) << (bit_index + 1)) | (1 << bit_index));
  endfunction

  task automatic expect_state(input string phase, input int cycle, input logic exp_smp,
                              input logic exp_cmp_clk, input logic exp_valid,
                              input logic [9:0] exp_dac, input logic [9:0] exp_data);
    checks++;
    if (smp !== exp_smp || top_rst !== exp_smp || cmp_clk !== exp_cmp_clk || valid !== exp_valid
        || dac !== exp_dac || data !== exp_data)
      fail($sformatf({"cycle %0d %s: smp %b top_rst %b cmp_clk %b valid %b dac %0d data %0d, ",
                      "expected smp/top_rst %b cmp_clk %b valid %b dac %0d data %0d"},
                     cycle, phase, smp, top_rst, cmp_clk, valid, dac, data, exp_smp,
                     exp_cmp_clk, exp_valid, exp_dac, exp_data));
  endtask

  // One clock cycle, checked in the middle of each half
  task automatic run_cycle(input int cycle, input int code, input logic [9:0] last_data,
                           input logic first);
    logic in_sampling;
    logic evaluating;
    in_sampling = (cycle < 2);
    evaluating  = (cycle >= 2);
    @(posedge clk);
    #25;
    expect_state("high", cycle, in_sampling, 1'b0, (cycle == 0) && !first,
                 in_sampling ? last_data : trial_level(code, cycle), last_data);
    #50;
    expect_state("low", cycle, in_sampling, evaluating, (cycle == 0) && !first,
                 in_sampling ? last_data : trial_level(code, cycle), last_data);
  endtask

  // Back-to-back conversions from a known start
  task automatic convert_all(input int count, input logic [9:0] start_data);
    logic [9:0] last_data;
    last_data = start_data;
    for (int conversion = 0; conversion < count; conversion++) begin
      input_code = codes[conversion];
      for (int cycle = 0; cycle < 12; cycle++)
        run_cycle(cycle, codes[conversion], last_data, conversion == 0);
      last_data = 10'(codes[conversion]);
    end
    run_cycle(0, 0, last_data, 1'b0);
  endtask

  task automatic expect_reset_state(input string when);
    checks++;
    if (smp !== 1'b0 || top_rst !== 1'b0 || cmp_clk !== 1'b0 || valid !== 1'b0
        || dac !== 10'd0 || data !== 10'd0)
      fail($sformatf("%s: smp %b top_rst %b cmp_clk %b valid %b dac %b data %b", when, smp,
                     top_rst, cmp_clk, valid, dac, data));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    codes = '{0, 1, 2, 255, 341, 511, 512, 513, 682, 1000, 1022, 1023};

    // Reset, asserted just after time zero so that both simulators see the edge
    #0.5;
    rst_n = 1'b0;
    #0.5;
    expect_reset_state("in reset");
    #119;
    expect_reset_state("at release");

    // Release between clk edges; the first edge after it starts cycle 0
    rst_n = 1'b1;
    #5;
    expect_reset_state("released, before the first edge");
    convert_all(Conversions, 10'd0);

    // Reset in the middle of a comparator pulse
    codes[0] = 700;
    input_code = 700;
    repeat (5) @(posedge clk);
    #75;
    if (cmp_clk !== 1'b1) fail("no comparator pulse to interrupt");
    rst_n = 1'b0;
    #1;
    expect_reset_state("asynchronous reset");
    @(posedge clk);
    #1;
    expect_reset_state("clocked in reset");
    @(negedge clk);
    #20;
    rst_n = 1'b1;
    convert_all(1, 10'd0);

    $display("ctrl_tb: %0d checks, %0d errors", checks, errors);
    if (errors == 0) $display("ctrl_tb: PASS");
    else $display("ctrl_tb: FAIL");
    $finish;
  end

endmodule
