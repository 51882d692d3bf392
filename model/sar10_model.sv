// Real-number model of the sar10 analog core: capacitor and trim arrays, top-plate reset pair and
// comparator with its NOR SR latch. When top_rst falls, the top plate and the reference node keep
// vcm and the array keeps its charge, so with bottom plates at V(i) the top plate sits at
// vcm + sum C(i) (V(i) - V(i) at release) / C(top), plus the reset pair's systematic offset and a
// kT/C draw. On each rising edge of cmp_clk (the falling edge of clk) cmp is set when ref - top
// exceeds the comparator's offset and kick plus a Gaussian noise draw, and it holds until the next
// one. The kick is the rise of top over ref while the comparator evaluates, which grows with the
// share of the bit capacitance whose plates return through the vref switches.
// The block figures come from the file named by +model_parameters=FILE, read at time zero.

module sar10_model (
    input  real        vin,
    input  real        vref,
    input  real        vcm,
    input  logic       smp,
    input  logic       top_rst,
    input  logic       cmp_clk,
    input  logic [9:0] dac,
    input  logic       trim_sign,
    input  logic [6:0] trim,
    output logic       cmp
);

  localparam int Bits = 10;
  localparam int TrimBits = 7;
  // b9 to b0, the dummy unit, then t6 to t0
  localparam int Plates = Bits + 1 + TrimBits;
  localparam int Dummy = Bits;

  // Block figures
  real capacitance_ff[Plates];
  real top_ff;
  real offset_mv;
  real systematic_mv;
  real noise_uv;
  real sampling_noise_uv;
  real kick_zero_mv;
  real kick_slope_mv;
  longint unsigned state;

  // Top-plate state
  real held[Plates];
  real top_offset;
  real reference;
  real top;

  // Parameter file
  function automatic int plate_index(string name);
    for (int bit_index = 0; bit_index < Bits; bit_index++)
      if (name == $sformatf("c_b%0d_ff", bit_index)) return Bits - 1 - bit_index;
    if (name == "c_bd_ff") return Dummy;
    for (int bit_index = 0; bit_index < TrimBits; bit_index++)
      if (name == $sformatf("c_t%0d_ff", bit_index)) return Plates - 1 - bit_index;
    return -1;
  endfunction

  task automatic load_parameters();
    string path;
    string name;
    string line;
    int number;
    real value;
    int handle;
    int fields;
    int index;
    bit seen[Plates];
    bit have_top, have_offset, have_systematic, have_noise, have_sampling_noise, have_seed;
    bit have_kick_zero, have_kick_slope;

    if (!$value$plusargs("model_parameters=%s", path))
      $fatal(1, "sar10_model: no +model_parameters=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "sar10_model: can't open %s", path);
    number = 0;

    while ($fgets(line, handle) != 0) begin
      number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) $fatal(1, "sar10_model: %s line %0d is not a name and a number", path, number);
      index = plate_index(name);
      if (index >= 0) begin
        if (value <= 0.0) $fatal(1, "sar10_model: %s must be positive", name);
        capacitance_ff[index] = value;
        seen[index] = 1'b1;
      end else if (name == "c_top_ff") begin
        top_ff = value;
        have_top = 1'b1;
      end else if (name == "comparator_offset_mv") begin
        offset_mv = value;
        have_offset = 1'b1;
      end else if (name == "systematic_offset_mv") begin
        systematic_mv = value;
        have_systematic = 1'b1;
      end else if (name == "noise_uv_rms") begin
        noise_uv = value;
        have_noise = 1'b1;
      end else if (name == "sampling_noise_uv_rms") begin
        sampling_noise_uv = value;
        have_sampling_noise = 1'b1;
      end else if (name == "kick_zero_mv") begin
        kick_zero_mv = value;
        have_kick_zero = 1'b1;
      end else if (name == "kick_slope_mv") begin
        kick_slope_mv = value;
        have_kick_slope = 1'b1;
      end else if (name == "seed") begin
        state = longint'(value);
        have_seed = 1'b1;
      end else begin
        $fatal(1, "sar10_model: %s: unknown parameter %s", path, name);
      end
    end
    $fclose(handle);

    for (int index_check = 0; index_check < Plates; index_check++)
      if (!seen[index_check]) $fatal(1, "sar10_model: %s lacks a capacitance (plate %0d)", path, index_check);
    if (!(have_top && have_offset && have_systematic && have_noise && have_sampling_noise && have_seed
          && have_kick_zero && have_kick_slope))
      $fatal(1, "sar10_model: %s lacks a block figure", path);
    if (top_ff <= 0.0 || noise_uv < 0.0 || sampling_noise_uv < 0.0)
      $fatal(1, "sar10_model: %s has a negative noise or C(top)", path);
  endtask

  // Gaussian draws
  // splitmix64 and Box-Muller, so a seed gives the same draws in every simulator.
  function automatic real uniform();
    longint unsigned mixed;
    state = state + 64'h9E37_79B9_7F4A_7C15;
    mixed = state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  // Bottom-plate levels
  // While smp is high every array plate follows vin. A selected trim plate sits at ground during
  // sampling and at vref after it, the reverse with trim_sign set. An unselected one stays at ground.
  function automatic void plate_levels(input logic sampling, output real levels[Plates]);
    for (int bit_index = 0; bit_index < Bits; bit_index++)
      levels[Bits - 1 - bit_index] = sampling ? vin : (dac[bit_index] ? vref : 0.0);
    levels[Dummy] = sampling ? vin : 0.0;
    for (int bit_index = 0; bit_index < TrimBits; bit_index++)
      levels[Plates - 1 - bit_index] = (trim[bit_index] && (sampling == trim_sign)) ? vref : 0.0;
  endfunction

  // Top plate
  always_comb begin
    real levels[Plates];
    real charge;
    plate_levels(smp, levels);
    charge = 0.0;
    for (int index = 0; index < Plates; index++)
      charge += capacitance_ff[index] * (levels[index] - held[index]);
    top = top_rst ? vcm : reference + top_offset + charge / top_ff;
  end

  initial begin
    cmp = 1'b0;
    top_offset = 0.0;
    reference = 0.0;
    for (int index = 0; index < Plates; index++) held[index] = 0.0;
    load_parameters();
  end

  // Sampling instant
  // smp falls on the same clock edge as top_rst, so the levels held are those of sampling
  // whatever order the two events take here.
  always @(negedge top_rst) begin
    real levels[Plates];
    real offset;
    plate_levels(1'b1, levels);
    offset = 1e-3 * systematic_mv;
    if (sampling_noise_uv > 0.0) offset += 1e-6 * sampling_noise_uv * gaussian();
    held <= levels;
    reference <= vcm;
    top_offset <= offset;
  end

  // Comparator kick
  function automatic real kick();
    real on_vref;
    real bits;
    on_vref = 0.0;
    bits = 0.0;
    for (int bit_index = 0; bit_index < Bits; bit_index++) begin
      bits += capacitance_ff[Bits - 1 - bit_index];
      if (dac[bit_index]) on_vref += capacitance_ff[Bits - 1 - bit_index];
    end
    return 1e-3 * (kick_zero_mv + kick_slope_mv * on_vref / bits);
  endfunction

  // Comparator and SR latch
  always @(posedge cmp_clk) begin
    real difference;
    difference = (top_rst ? vcm : reference) - top - kick() - 1e-3 * offset_mv;
    if (noise_uv > 0.0) difference += 1e-6 * noise_uv * gaussian();
    cmp <= difference >= 0.0;
  end

endmodule
