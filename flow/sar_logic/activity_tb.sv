// ----------------------------------------------------------------------------
// activity_tb.sv   switching activity of the SAR logic at 1 MS/s
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module activity_tb;

  localparam real CLOCK_NS      = 1000.0 / 12.0;
  localparam real INPUT_FREQ_HZ = 1.0e6 * 37.0 / 256.0;
  localparam int  CONVERSIONS   = 64;
  localparam real PI            = 3.14159265358979;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       DEC = 1'b0;
  logic [9:0] DOUT;
  logic       DONE;
  logic       CMP_OUT;
  logic       READY;
  logic       PDA;
  logic       SAMPLE;
  logic       CONV;
  logic [9:0] DACP;
  logic [9:0] DACN;

  sar_logic dut (
    .CLK       (CLK),
    .RST_N     (RST_N),
    .PD        (1'b0),
    .START     (1'b1),
    .BURST     (1'b0),
    .BLEN      (4'd0),
    .TEST_EN   (1'b0),
    .TEST_CODE (10'd0),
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

  always #(CLOCK_NS / 2) CLK = ~CLK;

  // ==========================================================================
  // Comparator
  // ==========================================================================

  // The input is a near-full-scale sine in codes, held from the end of
  // SAMPLE. DEC resolves 10 ns into the low phase, as the output latch does.
  real held_code = 512.0;
  real expected_code = 512.0;

  always @(negedge SAMPLE)
    held_code = 511.5 + 500.0 * $sin(2.0 * PI * INPUT_FREQ_HZ * $realtime * 1.0e-9);

  always @(negedge CLK) begin
    #10 DEC = held_code >= real'(DACP);
  end

  // ==========================================================================
  // Run
  // ==========================================================================

  int done_count = 0;
  int wrong_count = 0;

  always @(posedge SAMPLE)
    expected_code = held_code;

  always @(posedge CLK) begin
    if (DONE) begin
      done_count++;
      if (DOUT != $rtoi(expected_code))
        wrong_count++;
    end
  end

  initial begin
    string dump_file;

    if (!$value$plusargs("vcd=%s", dump_file))
      dump_file = "activity.vcd";

    #(3.3 * CLOCK_NS) RST_N = 1'b1;

    // START wakes the logic from reset, so the dump begins at the end of
    // the first frame after READY
    @(posedge READY);
    do
      @(posedge CLK);
    while (!DONE);
    $dumpfile(dump_file);
    $dumpvars(0, dut);

    repeat (12 * CONVERSIONS) @(posedge CLK);
    $dumpoff;

    if (done_count < CONVERSIONS || wrong_count != 0)
      $fatal(1, "activity_tb: %0d conversions, %0d with a wrong code", done_count, wrong_count);
    $display("activity_tb: %0d conversions, every code as expected", done_count);
    $finish;
  end

endmodule
