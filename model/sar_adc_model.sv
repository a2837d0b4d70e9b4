// ----------------------------------------------------------------------------
// sar_adc_model.sv   real-number model of the SAR ADC macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_adc_model (
  input  real        VINP,
  input  real        VINN,
  input  real        VCM,
  input  real        REFP,
  input  real        REFN,
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       PD,
  input  logic       START,
  input  logic       BURST,
  input  logic [3:0] BLEN,
  input  logic       TEST_EN,
  input  logic [9:0] TEST_CODE,
  output logic [9:0] DOUT,
  output logic       DONE,
  output logic       CMP_OUT,
  output logic       READY
);

  localparam real BOLTZMANN      = 1.380649e-23;
  localparam real TWO_PI         = 6.283185307179586;
  localparam int  ENTRIES        = 28;
  localparam real PIN_LOW_V      = 0.15;
  localparam real PIN_HIGH_V     = 0.95;
  localparam real TESTER_RANGE_V = 0.8;

  // ==========================================================================
  // Parameters
  // ==========================================================================

  real alpha_p;
  real alpha_n;
  real weight_p [10];
  real weight_n [10];
  real ctop_p_f;
  real ctop_n_f;
  real offset_v;
  real noise_v;
  real stored_noise_v;
  real temp_k;

  string names [ENTRIES];
  real   values [ENTRIES];
  bit    seen [ENTRIES];

  task automatic fail(input string message);
    $fatal(1, "sar_adc_model: %s", message);
  endtask

  // Entry order: alpha_p, alpha_n, weight_p_0..9, weight_n_0..9, ctop_p_f,
  // ctop_n_f, offset_v, noise_v, stored_noise_v, temp_k.
  function automatic void name_entries();
    names[0] = "alpha_p";
    names[1] = "alpha_n";
    for (int i = 0; i < 10; i++) begin
      names[2 + i]  = $sformatf("weight_p_%0d", i);
      names[12 + i] = $sformatf("weight_n_%0d", i);
    end
    names[22] = "ctop_p_f";
    names[23] = "ctop_n_f";
    names[24] = "offset_v";
    names[25] = "noise_v";
    names[26] = "stored_noise_v";
    names[27] = "temp_k";
  endfunction

  task automatic read_parameters(input string path);
    int    file;
    int    number;
    int    fields;
    int    index;
    string line;
    string name;
    string rest;
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      fail($sformatf("cannot open parameter file %s", path));

    number = 0;
    while ($fgets(line, file)) begin
      number++;

      // drop the comment
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end

      name   = "";
      rest   = "";
      fields = $sscanf(line, "%s %g %s", name, value, rest);
      if (name == "")
        continue;
      // NaN and infinities, such as 1e999 read as a real
      if (fields != 2 || value != value || value > 1.0e300 || value < -1.0e300)
        fail($sformatf("%s line %0d: unparsable entry '%s'", path, number, name));

      index = -1;
      for (int i = 0; i < ENTRIES; i++)
        if (names[i] == name)
          index = i;
      if (index < 0)
        fail($sformatf("%s line %0d: unknown entry '%s'", path, number, name));
      if (seen[index])
        fail($sformatf("%s line %0d: entry '%s' given twice", path, number, name));
      seen[index]   = 1'b1;
      values[index] = value;
    end
    $fclose(file);

    for (int i = 0; i < ENTRIES; i++)
      if (!seen[i])
        fail($sformatf("%s: missing entry '%s'", path, names[i]));

    alpha_p = values[0];
    alpha_n = values[1];
    for (int i = 0; i < 10; i++) begin
      weight_p[i] = values[2 + i];
      weight_n[i] = values[12 + i];
    end
    ctop_p_f = values[22];
    ctop_n_f = values[23];
    offset_v = values[24];
    noise_v        = values[25];
    stored_noise_v = values[26];
    temp_k         = values[27];

    // ranges
    if (!(alpha_p > 0.0 && alpha_p <= 1.0 && alpha_n > 0.0 && alpha_n <= 1.0))
      fail($sformatf("%s: alpha_p and alpha_n must lie in (0, 1]", path));
    for (int i = 0; i < 10; i++)
      if (!(weight_p[i] > 0.0 && weight_p[i] < 1.0 && weight_n[i] > 0.0 && weight_n[i] < 1.0))
        fail($sformatf("%s: weight_p_%0d and weight_n_%0d must lie in (0, 1)", path, i, i));
    if (!(ctop_p_f > 0.0 && ctop_n_f > 0.0))
      fail($sformatf("%s: ctop_p_f and ctop_n_f must be positive", path));
    if (!(offset_v > -0.1 && offset_v < 0.1))
      fail($sformatf("%s: offset_v must lie within 0.1 V", path));
    if (!(noise_v >= 0.0 && noise_v < 0.1 && stored_noise_v >= 0.0 && stored_noise_v < 0.1))
      fail($sformatf("%s: noise_v and stored_noise_v must lie in [0, 0.1) V", path));
    if (!(temp_k >= 0.0 && temp_k < 1000.0))
      fail($sformatf("%s: temp_k must lie in [0, 1000) K", path));
  endtask

  // ==========================================================================
  // Random numbers
  // ==========================================================================

  // splitmix64, so that a seed gives the same draws on any simulator
  longint unsigned random_state;

  function automatic real uniform();
    longint unsigned mixed;
    random_state = random_state + 64'h9E3779B97F4A7C15;
    mixed = random_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Box-Muller, one draw per pair of uniforms
  function automatic real normal();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(TWO_PI * uniform());
  endfunction

  // ==========================================================================
  // Set-up
  // ==========================================================================

  string parameter_file;
  int    seed;
  bit    loaded;

  initial begin
    loaded = 1'b0;
    name_entries();
    if (!$value$plusargs("params=%s", parameter_file))
      fail("no parameter file, give +params=FILE");
    if (!$value$plusargs("seed=%d", seed))
      fail("no seed, give +seed=N");
    read_parameters(parameter_file);
    random_state = 64'(seed);
    loaded       = 1'b1;
    $display("sar_adc_model: parameters %s, seed %0d", parameter_file, seed);
  end

  // ==========================================================================
  // SAR logic
  // ==========================================================================

  logic       SAMPLE;
  logic       CONV;
  logic       PDA;
  logic       DEC;
  logic [9:0] DACP;
  logic [9:0] DACN;

  sar_logic logic_core (
    .CLK       (CLK),
    .RST_N     (RST_N),
    .PD        (PD),
    .START     (START),
    .BURST     (BURST),
    .BLEN      (BLEN),
    .TEST_EN   (TEST_EN),
    .TEST_CODE (TEST_CODE),
    .DEC       (DEC),
    .DOUT      (DOUT),
    .DONE      (DONE),
    .CMP_OUT   (CMP_OUT),
    .READY     (READY),
    .PDA       (PDA),
    .SAMPLE    (SAMPLE),
    .CONV      (CONV),
    .DACP      (DACP),
    .DACN      (DACN)
  );

  // ==========================================================================
  // Warnings
  // ==========================================================================

  // A cause is reported when it first occurs and counted, and the counts
  // are printed when the simulation finishes.
  int pin_warnings;
  int tester_warnings;
  int powered_down_warnings;

  initial begin
    pin_warnings          = 0;
    tester_warnings       = 0;
    powered_down_warnings = 0;
  end

  task automatic warn(inout int tally, input string message);
    if (tally == 0)
      $display("sar_adc_model: warning at %0t ps, %s", $time, message);
    tally++;
  endtask

  final begin
    if (pin_warnings > 0)
      $display("sar_adc_model: warning, %0d samples with VINP or VINN outside %.2f V to %.2f V",
               pin_warnings, PIN_LOW_V, PIN_HIGH_V);
    if (tester_warnings > 0)
      $display("sar_adc_model: warning, %0d tester frames outside the tester range of %.2f V",
               tester_warnings, TESTER_RANGE_V);
    if (powered_down_warnings > 0)
      $display("sar_adc_model: warning, %0d bit cycles with the analog blocks powered down",
               powered_down_warnings);
  end

  // ==========================================================================
  // Sampling
  // ==========================================================================

  // The inverting drivers put the P array's bottom plates on ~DACP and the
  // N array's on ~DACN. Each array keeps its own bottom-plate levels of the
  // sampling instant, so that a DAC not at mid-code then shows in the codes.
  // Only a fall from a known high samples, because the X to 0 of reset at
  // time zero is an edge too. A fall with the analog blocks powered down
  // ends an aborted frame and samples nothing.
  real        sampled_v;
  real        sampled_input_v;
  real        stored_v;
  logic [9:0] plates_p_sampled;
  logic [9:0] plates_n_sampled;
  logic       sample_before;
  bit         tester_warned;

  initial begin
    sampled_v        = 0.0;
    sampled_input_v  = 0.0;
    stored_v         = 0.0;
    plates_p_sampled = ~10'd512;
    plates_n_sampled = 10'd512;
    sample_before    = 1'b0;
    tester_warned    = 1'b0;
  end

  always @(SAMPLE) begin
    if (loaded && sample_before === 1'b1 && SAMPLE === 1'b0 && PD !== 1'b1 && PDA !== 1'b1) begin
      if (!(VINP >= PIN_LOW_V && VINP <= PIN_HIGH_V && VINN >= PIN_LOW_V && VINN <= PIN_HIGH_V))
        warn(pin_warnings, $sformatf("VINP %.4f V, VINN %.4f V outside %.2f V to %.2f V",
                                     VINP, VINN, PIN_LOW_V, PIN_HIGH_V));
      sampled_input_v = VINP - VINN;
      sampled_v = sampled_input_v
                + $sqrt(BOLTZMANN * temp_k / ctop_p_f) * normal()
                - $sqrt(BOLTZMANN * temp_k / ctop_n_f) * normal();
      // the offset storages keep their sampled noise for the whole frame
      stored_v         = stored_noise_v * normal();
      plates_p_sampled = ~DACP;
      plates_n_sampled = ~DACN;
      tester_warned    = 1'b0;
    end
    sample_before = SAMPLE;
  end

  // ==========================================================================
  // Top plates
  // ==========================================================================

  // V(TOPP) - V(TOPN) = Vs + Vref * sum (alpha_p*wp_i*dp_i - alpha_n*wn_i*dn_i),
  // with dp_i and dn_i the changes of the bottom plates since sampling. VCM
  // only sets the common mode, which this difference does not see.
  function automatic real top_difference();
    real reference;
    real difference;
    logic [9:0] plates_p;
    logic [9:0] plates_n;

    reference  = REFP - REFN;
    plates_p   = ~DACP;
    plates_n   = ~DACN;
    difference = sampled_v;
    for (int i = 0; i < 10; i++) begin
      difference += reference * alpha_p * weight_p[i]
                  * (real'(plates_p[i]) - real'(plates_p_sampled[i]));
      difference -= reference * alpha_n * weight_n[i]
                  * (real'(plates_n[i]) - real'(plates_n_sampled[i]));
    end
    return difference;
  endfunction

  // The datasheet's tester range, with alpha the mean of both arrays' gains
  function automatic real tester_excursion();
    real alpha;
    alpha = 0.5 * (alpha_p + alpha_n);
    return sampled_input_v - alpha * (2.0 * real'(DACP) / 1024.0 - 1.0) * (REFP - REFN);
  endfunction

  // ==========================================================================
  // Comparator
  // ==========================================================================

  // The latch resolves at the falling clock edge of a bit cycle and its
  // output latch holds DEC until the next latch phase. With the analog
  // blocks powered down the phases stop and DEC stays low.
  real residue_v;
  real excursion_v;

  initial begin
    DEC       = 1'b0;
    residue_v = 0.0;
  end

  always @(negedge CLK)
    if (loaded && CONV === 1'b1) begin
      if (PDA !== 1'b0) begin
        warn(powered_down_warnings, "a bit cycle with PDA high");
        DEC <= 1'b0;
      end else begin
        if (logic_core.tester === 1'b1 && !tester_warned) begin
          excursion_v = tester_excursion();
          if (excursion_v > TESTER_RANGE_V || excursion_v < -TESTER_RANGE_V) begin
            warn(tester_warnings,
                 $sformatf("tester frame at TEST_CODE %0d, Vin - alpha*(2*TEST_CODE/1024 - 1)*Vref = %.4f V",
                           DACP, excursion_v));
            tester_warned = 1'b1;
          end
        end
        residue_v = top_difference();
        DEC <= residue_v - offset_v - stored_v + noise_v * normal() > 0.0;
      end
    end

endmodule
