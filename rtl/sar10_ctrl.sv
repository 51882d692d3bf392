// Conversion control and SAR register of sar10.
// A conversion takes 12 clock cycles. Cycles 0 and 1 sample the input, and the rising edge that
// ends cycle 1 opens the top plate and applies the MSB trial. In cycles 2 to 11 the comparator
// evaluates in the low half of clk, and each rising edge keeps or clears the bit under trial and
// sets the next one. The edge that ends cycle 11 loads data, pulses valid and starts the next sample.
// Reset holds smp and top_rst low with the counter at cycle 11, so the reset cell's boost capacitor
// charges however long reset lasts, and the first edge after release starts a sample with a boosted
// gate. That first edge loads no result and raises no valid.

module sar10_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       smp,
    output logic       top_rst,
    output logic       cmp_clk,
    output logic [9:0] dac,
    output logic [9:0] data,
    output logic       valid
);

  localparam logic [3:0] LastCycle = 4'd11;
  localparam logic [9:0] MsbTrial = 10'b10_0000_0000;

  logic [3:0] cycle;
  logic [9:0] trial;
  logic [9:0] decided;
  logic       evaluate;
  logic       evaluate_held;
  logic       started;

  // Bit under trial after this cycle's comparison. A ?: keeps an unknown cmp visible in
  // simulation, where an if would quietly clear the bit.
  assign decided = cmp ? dac : (dac & ~trial);

  // Cycle counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= LastCycle;
    else if (cycle == LastCycle) cycle <= 4'd0;
    else cycle <= cycle + 4'd1;
  end

  // Sampling phase
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      smp      <= 1'b0;
      top_rst  <= 1'b0;
      evaluate <= 1'b0;
    end else begin
      smp      <= (cycle == LastCycle) || (cycle == 4'd0);
      top_rst  <= (cycle == LastCycle) || (cycle == 4'd0);
      evaluate <= (cycle >= 4'd1) && (cycle < LastCycle);
    end
  end

  // SAR register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial <= 10'd0;
      dac   <= 10'd0;
      data  <= 10'd0;
      valid <= 1'b0;
      started <= 1'b0;
    end else begin
      valid <= 1'b0;
      started <= 1'b1;

      if (cycle == 4'd1) begin
        trial <= MsbTrial;
        dac   <= MsbTrial;
      end else if (cycle == LastCycle) begin
        // The array keeps the final code through sampling, so the top plate stays near vcm
        // while the reset switch closes. The slices let go of their plates when conv falls.
        trial <= 10'd0;
        dac   <= decided;
        data  <= started ? decided : data;
        valid <= started;
      end else if (cycle >= 4'd2) begin
        trial <= trial >> 1;
        dac   <= decided | (trial >> 1);
      end
    end
  end

  // Comparator clock gate
  // The enable passes while clk is high and cmp_clk is held low, so it never changes inside a
  // comparator pulse. Reset clears it at once to stop a pulse in progress.
  always_latch begin
    if (!rst_n) evaluate_held = 1'b0;
    else if (clk) evaluate_held = evaluate;
  end

  assign cmp_clk = evaluate_held & ~clk;

endmodule
