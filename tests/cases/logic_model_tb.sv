// Self-checking testbench of sar10_ctrl around sar10_model (ideal parameters, no noise)

`timescale 1ns / 1ps

module logic_model_tb;

  localparam real Vref = 1.0;
  localparam real Vcm = 0.5;
  localparam int Random = 12;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic       smp;
  logic       top_rst;
  logic       cmp_clk;
  logic       valid;
  logic [9:0] dac;
  logic [9:0] data;
  real        vin = 0.0;
  real        vref = Vref;
  real        vcm = Vcm;

  int codes[$];
  int checks;
  int failures;
  int valid_pulses;
  int expected_pulses;

  sar10_ctrl ctrl (
      .clk, .rst_n, .cmp, .smp, .top_rst, .cmp_clk, .dac, .data, .valid
  );

  sar10_model core (
      .vin, .vref, .vcm, .smp, .top_rst, .cmp_clk, .dac,
      .trim_sign(1'b0), .trim(7'd0), .cmp
  );

  // 10 MHz clock, rising at 50 ns + k 100 ns
  always #50 clk = ~clk;

  function automatic void fail(input string message);
    failures++;
    $display("failure: %0t: %s", $time, message);
  endfunction

  // Clock gate shape
  always @(posedge cmp_clk)
    if (clk !== 1'b0) fail("cmp_clk rose while clk was not low");

  always @(negedge cmp_clk)
    if (rst_n && clk !== 1'b1) fail("cmp_clk fell away from a rising clk edge");

  // Valid pulses and data changes, sampled just after each rising edge
  logic [9:0] data_before;
  logic       valid_before;
  always @(posedge clk) begin
    data_before = data;
    valid_before = valid;
    #1;
    if (rst_n) begin
      if (valid && !valid_before) valid_pulses++;
      if (valid && valid_before) fail("valid high for more than one cycle");
      if (data !== data_before && !valid)
        fail($sformatf("data changed from %0d to %0d without valid", data_before, data));
    end
  end

  // Trial pattern of cycles 2 to 11: the bits already decided, then the bit under trial
  function automatic logic [9:0] trial_level(input int code, input int cycle);
    int bit_index;
    bit_index = 11 - cycle;
    return 10'((code >> (bit_index + 1) << (bit_index + 1)) | (1 << bit_index));
  endfunction

  task automatic expect_outputs(input string phase, input int cycle, input logic exp_smp,
                                input logic exp_cmp_clk, input logic exp_valid,
                                input logic [9:0] exp_dac, input logic [9:0] exp_data);
    checks++;
    if (smp !== exp_smp || top_rst !== exp_smp || cmp_clk !== exp_cmp_clk || valid !== exp_valid
        || dac !== exp_dac || data !== exp_data)
      fail($sformatf("cycle %0d %s: smp %b top_rst %b cmp_clk %b valid %b dac %0d data %0d, expected smp and top_rst %b cmp_clk %b valid %b dac %0d data %0d",
                     cycle, phase, smp, top_rst, cmp_clk, valid, dac, data, exp_smp,
                     exp_cmp_clk, exp_valid, exp_dac, exp_data));
  endtask

  task automatic expect_reset(input string when);
    checks++;
    if (smp !== 1'b0 || top_rst !== 1'b0 || cmp_clk !== 1'b0 || valid !== 1'b0
        || dac !== 10'd0 || data !== 10'd0)
      fail($sformatf("%s: smp %b top_rst %b cmp_clk %b valid %b dac %0d data %0d, expected all low",
                     when, smp, top_rst, cmp_clk, valid, dac, data));
  endtask

  // One clock cycle, checked in the middle of each half. The array keeps the last result while
  // sampling, and data holds it until the edge that ends cycle 11.
  task automatic run_cycle(input int cycle, input int code, input int last, input bit first);
    logic sampling;
    logic [9:0] level;
    sampling = (cycle < 2);
    level = sampling ? 10'(last) : trial_level(code, cycle);
    @(posedge clk);
    #25;
    expect_outputs("high", cycle, sampling, 1'b0, (cycle == 0) && !first, level, 10'(last));
    #50;
    expect_outputs("low", cycle, sampling, !sampling, (cycle == 0) && !first, level, 10'(last));
  endtask

  // Back-to-back conversions of DC inputs half an LSB above code k, so the ideal code is k. The
  // next input goes on as each sample starts, and data and valid of a conversion are checked in
  // the cycle 0 that follows it.
  task automatic convert(input int count, inout int last, input bit after_reset);
    for (int conversion = 0; conversion < count; conversion++) begin
      int code;
      code = codes.pop_front();
      fork
        begin
          @(posedge clk);
          #1 vin = (real'(code) + 0.5) * Vref / 1024.0;
        end
      join_none
      for (int cycle = 0; cycle < 12; cycle++)
        run_cycle(cycle, code, last, after_reset && conversion == 0 && cycle == 0);
      last = code;
      expected_pulses++;
    end
  endtask

  initial begin
    int state;
    int last;
    $timeformat(-9, 1, " ns", 0);

    codes = '{0, 1, 2, 3, 127, 128, 255, 256, 341, 384, 511, 512, 513, 640, 682, 767, 768, 853,
              1000, 1021, 1022, 1023};
    state = 12345;
    for (int index = 0; index < Random; index++) begin
      state = (state * 1103515245 + 12345) & 32'h7fff_ffff;
      codes.push_back((state >> 8) % 1024);
    end

    // Reset, asserted just after time zero so that its edge is seen
    #0.5;
    rst_n = 1'b0;
    #1;
    expect_reset("in reset");
    #200;
    expect_reset("in reset after two clk edges");

    // Release between edges; the first edge after it starts a sample and raises no valid
    rst_n = 1'b1;
    #5;
    expect_reset("released, before the first edge");
    last = 0;
    convert(codes.size(), last, 1'b1);

    // Reset inside the comparator pulse of cycle 6
    codes = '{700, 300, 900};
    vin = (700.0 + 0.5) * Vref / 1024.0;
    for (int cycle = 0; cycle < 6; cycle++) run_cycle(cycle, 700, last, 1'b0);
    @(posedge clk);
    #75;
    checks++;
    if (cmp_clk !== 1'b1) fail("cycle 6: no comparator pulse to interrupt");
    rst_n = 1'b0;
    #1;
    expect_reset("asynchronous reset in cycle 6");
    @(posedge clk);
    #1;
    expect_reset("clocked in reset");
    @(posedge clk);
    #1;
    expect_reset("clocked in reset, second edge");
    @(negedge clk);
    #20;
    rst_n = 1'b1;
    #1;
    expect_reset("released again, before the first edge");
    last = 0;
    convert(3, last, 1'b1);
    run_cycle(0, 0, last, 1'b0);

    checks++;
    if (valid_pulses != expected_pulses)
      fail($sformatf("%0d valid pulses for %0d conversions", valid_pulses, expected_pulses));

    $display("logic_model_tb: checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
