// Converts a list of input levels through sar10_ctrl and sar10_model, one conversion each.
// +inputs=FILE holds one level in volts a line, +trim_sign and +trim_code set the static trim pins,
// and every conversion prints "code INDEX CODE" once valid has risen for it.

module sar10_convert;

  localparam real Vref = 1.0;
  localparam real Vcm = 0.5;
  localparam int MaxInputs = 1 << 20;

  logic clk;
  logic rst_n;
  logic cmp;
  logic smp, top_rst, cmp_clk, valid;
  logic [9:0] dac, data;
  logic trim_sign;
  logic [6:0] trim;
  real vin;
  real vref = Vref;
  real vcm = Vcm;

  real levels[$];
  int count;
  int converted;

  sar10_ctrl ctrl (
      .clk, .rst_n, .cmp, .smp, .top_rst, .cmp_clk, .dac, .data, .valid
  );

  sar10_model core (
      .vin, .vref, .vcm, .smp, .top_rst, .cmp_clk, .dac, .trim_sign, .trim, .cmp
  );

  // Inputs and trim pins
  initial begin
    string path;
    int handle;
    int fields;
    int value;
    real level;

    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "sar10_convert: no +inputs=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "sar10_convert: can't open %s", path);
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%f\n", level);
      if (fields <= 0) break;
      levels.push_back(level);
    end
    if (!$feof(handle)) $fatal(1, "sar10_convert: %s: line %0d is not a number", path, levels.size() + 1);
    $fclose(handle);
    count = levels.size();
    if (count == 0 || count > MaxInputs) $fatal(1, "sar10_convert: %s holds %0d levels", path, count);

    value = 0;
    if ($value$plusargs("trim_sign=%d", value) && (value < 0 || value > 1))
      $fatal(1, "sar10_convert: trim_sign must be 0 or 1");
    trim_sign = value[0];
    value = 0;
    if ($value$plusargs("trim_code=%d", value) && (value < 0 || value > 127))
      $fatal(1, "sar10_convert: trim_code must be 0 to 127");
    trim = value[6:0];
    vin = levels[0];
    next_input = 0;
    converted = 0;
    cycles = 0;
  end

  // 10 MHz clock, reset released between edges
  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    #220 rst_n = 1'b1;
  end
  always #50 clk = ~clk;

  // Next level as each sample starts
  int next_input;
  always @(posedge smp) begin
    if (next_input < count) vin <= levels[next_input];
    next_input <= next_input + 1;
  end

  // A conversion that never raises valid ends the run after two spare conversions.
  int cycles;
  always @(posedge clk) begin
    cycles <= cycles + 1;
    if (cycles > (count + 2) * 12) $fatal(1, "sar10_convert: %0d codes after %0d cycles", converted, cycles);
  end

  // Codes
  always @(negedge clk) begin
    if (valid) begin
      $display("code %0d %0d", converted, data);
      converted <= converted + 1;
      if (converted + 1 == count) $finish;
    end
  end

endmodule
