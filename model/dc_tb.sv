// ----------------------------------------------------------------------------
// dc_tb.sv   model testbench, DC inputs in the converter's sequence
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module dc_tb;

  localparam real CLOCK_NS = 1000.0 / 12.0;
  localparam int  SLOT     = 33;
  localparam int  MAX_INPUTS = 1024;
  localparam real VCM_V    = 0.55;
  localparam real REFP_V   = 0.8;
  localparam real REFN_V   = 0.0;

  real        vinp;
  real        vinn;
  logic       clk;
  logic       rst_n;
  logic       pd;
  logic       start;
  logic [9:0] dout;
  logic       done;
  logic       cmp_out;
  logic       ready;

  sar_adc_model dut (
    .VINP      (vinp),
    .VINN      (vinn),
    .VCM       (VCM_V),
    .REFP      (REFP_V),
    .REFN      (REFN_V),
    .CLK       (clk),
    .RST_N     (rst_n),
    .PD        (pd),
    .START     (start),
    .BURST     (1'b0),
    .BLEN      (4'd0),
    .TEST_EN   (1'b0),
    .TEST_CODE (10'd0),
    .DOUT      (dout),
    .DONE      (done),
    .CMP_OUT   (cmp_out),
    .READY     (ready)
  );

  // clock edges as in the converter bench, rising at half a period
  initial begin
    clk = 1'b0;
    #(CLOCK_NS / 2.0);
    forever begin
      clk = 1'b1;
      #(CLOCK_NS / 2.0);
      clk = 1'b0;
      #(CLOCK_NS / 2.0);
    end
  end

  // ==========================================================================
  // Inputs
  // ==========================================================================

  real inputs [MAX_INPUTS];
  int  input_count;

  task automatic read_inputs(input string path);
    int    file;
    int    number;
    int    fields;
    string line;
    string rest;
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "dc_tb: cannot open input file %s", path);
    number      = 0;
    input_count = 0;
    while ($fgets(line, file)) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      rest   = "";
      fields = $sscanf(line, "%g %s", value, rest);
      if (fields <= 0 && rest == "")
        continue;
      if (fields != 1 || value != value)
        $fatal(1, "dc_tb: %s line %0d: not a voltage", path, number);
      if (input_count == MAX_INPUTS)
        $fatal(1, "dc_tb: %s holds more than %0d inputs", path, MAX_INPUTS);
      inputs[input_count++] = value;
    end
    $fclose(file);
    if (input_count == 0)
      $fatal(1, "dc_tb: %s holds no input", path);
  endtask

  // ==========================================================================
  // Slots
  // ==========================================================================

  // Each slot of 33 clocks steps the input, holds PD high for 0.5 us from
  // the second clock, and raises START for two clocks 1 us after release.
  // PD and START change at falling clock edges.
  string input_file;
  string out_file;
  int    out;
  int    dones;
  real   slot_start;

  always @(posedge done)
    dones++;

  initial begin
    if (!$value$plusargs("out=%s", out_file))
      $fatal(1, "dc_tb: no output file, give +out=FILE");
    if ($value$plusargs("inputs=%s", input_file))
      read_inputs(input_file);
    else begin
      input_count = 8;
      for (int k = 0; k < 8; k++)
        inputs[k] = -0.76 + k * 0.2171;
    end
    out = $fopen(out_file, "w");
    if (out == 0)
      $fatal(1, "dc_tb: cannot write %s", out_file);

    dones = 0;
    rst_n = 1'b0;
    pd    = 1'b0;
    start = 1'b0;
    vinp  = VCM_V + inputs[0] / 2.0;
    vinn  = VCM_V - inputs[0] / 2.0;
    #(CLOCK_NS + 0.001) rst_n = 1'b1;

    for (int k = 0; k < input_count; k++) begin
      slot_start = k * SLOT * CLOCK_NS;
      if (slot_start > $realtime)
        #(slot_start - $realtime);
      vinp = VCM_V + inputs[k] / 2.0;
      vinn = VCM_V - inputs[k] / 2.0;

      #(slot_start + 2.0 * CLOCK_NS - $realtime) pd = 1'b1;
      #(6.0 * CLOCK_NS)  pd    = 1'b0;
      #(12.0 * CLOCK_NS) start = 1'b1;
      #(2.0 * CLOCK_NS)  start = 1'b0;

      // DOUT is read half a clock after DONE rises
      @(posedge done);
      #(CLOCK_NS / 2.0);
      $fdisplay(out, "%.6f %0d", inputs[k], dout);
    end

    if (slot_start + SLOT * CLOCK_NS > $realtime)
      #(slot_start + SLOT * CLOCK_NS - $realtime);
    $fclose(out);
    if (dones != input_count)
      $fatal(1, "dc_tb: %0d DONE pulses for %0d inputs", dones, input_count);
    $display("dc_tb: %0d inputs converted, written to %s", input_count, out_file);
    $finish;
  end

  // watchdog
  initial begin
    #(CLOCK_NS * SLOT * (MAX_INPUTS + 2));
    $fatal(1, "dc_tb: DONE missing");
  end

endmodule
