// ----------------------------------------------------------------------------
// integrator_tb.sv   model brought up from the datasheet alone
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module integrator_tb;

  localparam real CLOCK_NS    = 1000.0 / 12.0;
  localparam real VCM_V       = 0.55;
  localparam real REFP_V      = 0.8;
  localparam real REFN_V      = 0.0;
  localparam int  SINE_CODES  = 64;
  localparam int  SINE_CYCLES = 5;
  localparam real SINE_V      = 0.7;
  localparam int  BURST_CODES = 4;

  real        vinp;
  real        vinn;
  logic       clk;
  logic       rst_n;
  logic       pd;
  logic       start;
  logic       burst;
  logic [3:0] blen;
  logic [9:0] dout;
  logic       done;
  logic       cmp_out;
  logic       ready;

  sar_adc_model adc (
    .VINP      (vinp),
    .VINN      (vinn),
    .VCM       (VCM_V),
    .REFP      (REFP_V),
    .REFN      (REFN_V),
    .CLK       (clk),
    .RST_N     (rst_n),
    .PD        (pd),
    .START     (start),
    .BURST     (burst),
    .BLEN      (blen),
    .TEST_EN   (1'b0),
    .TEST_CODE (10'd0),
    .DOUT      (dout),
    .DONE      (done),
    .CMP_OUT   (cmp_out),
    .READY     (ready)
  );

  initial begin
    clk = 1'b0;
    forever #(CLOCK_NS / 2.0) clk = ~clk;
  end

  // ==========================================================================
  // Input
  // ==========================================================================

  // The input changes 20 ns after a rising edge, clear of every clock edge.
  // Its value at each falling edge is kept, because a conversion samples at
  // the falling edge 10.5 clocks before its DONE rises.
  bit  sine_on;
  real dc_v;
  real input_v;
  real at_fall [$];

  task automatic drive(input real vin);
    input_v = vin;
    vinp    = VCM_V + vin / 2.0;
    vinn    = VCM_V - vin / 2.0;
  endtask

  always @(posedge clk)
    #20 drive(sine_on ? SINE_V * $sin(6.283185307179586 * SINE_CYCLES * $realtime / (12.0 * CLOCK_NS * SINE_CODES))
                      : dc_v);

  always @(negedge clk)
    at_fall.push_back(input_v);

  // ==========================================================================
  // Conversions
  // ==========================================================================

  int out;

  // DOUT is read at the falling edge after DONE rises
  task automatic take(input string kind);
    real sampled;
    @(posedge done);
    sampled = at_fall[at_fall.size() - 11];
    @(negedge clk);
    $fdisplay(out, "%s %.6f %0d", kind, sampled, dout);
  endtask

  task automatic count_to_ready();
    int edges;
    edges = 0;
    while (ready !== 1'b1) begin
      @(posedge clk);
      #1 edges++;
      if (edges > 100)
        $fatal(1, "integrator_tb: READY never rose");
    end
    $fdisplay(out, "ready_edges %0d", edges);
  endtask

  real dc_inputs [3] = '{-0.7, 0.0, 0.3};
  string out_file;

  initial begin
    if (!$value$plusargs("out=%s", out_file))
      $fatal(1, "integrator_tb: no output file, give +out=FILE");
    out = $fopen(out_file, "w");
    if (out == 0)
      $fatal(1, "integrator_tb: cannot write %s", out_file);

    // reset with the clock running, then asleep
    sine_on = 1'b0;
    dc_v    = 0.0;
    drive(0.0);
    rst_n = 1'b0;
    pd    = 1'b0;
    start = 1'b0;
    burst = 1'b0;
    blen  = 4'd0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    $fdisplay(out, "ready_asleep %b", ready);

    // single conversions, the first of which wakes the macro
    foreach (dc_inputs[i]) begin
      dc_v = dc_inputs[i];
      @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      if (i == 0)
        count_to_ready();
      take("dc");
    end

    // a burst of four on the DC input, after which the macro sleeps
    dc_v = -0.25;
    blen = 4'(BURST_CODES - 1);
    @(negedge clk);
    burst = 1'b1;
    @(negedge clk);
    @(negedge clk);
    burst = 1'b0;
    repeat (BURST_CODES)
      take("burst");
    repeat (2) @(negedge clk);
    $fdisplay(out, "ready_after_burst %b", ready);

    // back to back on the sine while START is high
    sine_on = 1'b1;
    @(negedge clk);
    start = 1'b1;
    repeat (SINE_CODES)
      take("sine");
    start = 1'b0;

    $fclose(out);
    $display("integrator_tb: done");
    $finish;
  end

  initial begin
    #(CLOCK_NS * 2000.0);
    $fatal(1, "integrator_tb: DONE missing");
  end

endmodule
