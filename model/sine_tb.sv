// ----------------------------------------------------------------------------
// sine_tb.sv   model testbench, coherent sine for the spectrum
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sine_tb;

  localparam real CLOCK_NS = 1000.0 / 12.0;
  localparam int  SAMPLES  = 4096;
  localparam int  CYCLES   = 409;
  localparam real VCM_V    = 0.55;
  localparam real REFP_V   = 0.8;
  localparam real REFN_V   = 0.0;

  real        vinp;
  real        vinn;
  logic       clk;
  logic       rst_n;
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
    .PD        (1'b0),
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

  initial begin
    clk = 1'b0;
    forever #(CLOCK_NS / 2.0) clk = ~clk;
  end

  // ==========================================================================
  // Input
  // ==========================================================================

  // The input is stepped to the next point of the sine as each sampling
  // phase begins, so that the record is coherent to the last bit although
  // the clock period is rounded to the time precision.
  real amplitude;
  int  sample_index;

  initial begin
    amplitude    = REFP_V * $pow(10.0, -0.5 / 20.0);
    sample_index = 0;
    vinp         = VCM_V;
    vinn         = VCM_V;
  end

  always @(posedge dut.SAMPLE) begin
    vinp = VCM_V + 0.5 * amplitude * $sin(2.0 * 3.141592653589793 * CYCLES * sample_index / SAMPLES);
    vinn = 2.0 * VCM_V - vinp;
    sample_index++;
  end

  // ==========================================================================
  // Record
  // ==========================================================================

  string out_file;
  int    out;
  int    codes;

  initial begin
    if (!$value$plusargs("out=%s", out_file))
      $fatal(1, "sine_tb: no output file, give +out=FILE");
    out = $fopen(out_file, "w");
    if (out == 0)
      $fatal(1, "sine_tb: cannot write %s", out_file);
    codes = 0;

    rst_n = 1'b0;
    start = 1'b0;
    #(CLOCK_NS) rst_n = 1'b1;
    @(negedge clk) start = 1'b1;

    repeat (SAMPLES) begin
      @(posedge done);
      @(negedge clk);
      $fdisplay(out, "%0d", dout);
      codes++;
    end
    $fclose(out);
    $display("sine_tb: %0d codes, %0d cycles in %0d samples, written to %s",
             codes, CYCLES, SAMPLES, out_file);
    $finish;
  end

  // watchdog, two clocks of slack a conversion
  initial begin
    #(CLOCK_NS * (14.0 * SAMPLES + 10.0));
    $fatal(1, "sine_tb: %0d of %0d conversions done", codes, SAMPLES);
  end

endmodule
