// ----------------------------------------------------------------------------
// sleep_tb.sv   switching activity of the SAR logic in SLEEP
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sleep_tb;

  localparam real        CLOCK_NS     = 1000.0 / 12.0;
  localparam logic [3:0] BURST_LENGTH = 4'd3;
  localparam logic [9:0] INPUT_CODE   = 10'd301;
  localparam int         SLEEP_CLOCKS = 240;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       BURST = 1'b0;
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
    .START     (1'b0),
    .BURST     (BURST),
    .BLEN      (BURST_LENGTH),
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

  // comparator on a fixed input code
  always @(negedge CLK) begin
    #10 DEC = INPUT_CODE >= DACP;
  end

  // ==========================================================================
  // Burst
  // ==========================================================================

  int done_count = 0;
  int wrong_count = 0;

  always @(posedge CLK) begin
    if (DONE) begin
      done_count++;
      if (DOUT != INPUT_CODE)
        wrong_count++;
    end
  end

  // ==========================================================================
  // Sleep
  // ==========================================================================

  bit sleeping = 1'b0;
  int toggle_count = 0;

  always @(DOUT or DONE or CMP_OUT or READY or PDA or SAMPLE or CONV or DACP) begin
    if (sleeping)
      toggle_count++;
  end

  // ==========================================================================
  // Run
  // ==========================================================================

  initial begin
    string dump_file;

    if (!$value$plusargs("vcd=%s", dump_file))
      dump_file = "sleep.vcd";

    #(3.3 * CLOCK_NS) RST_N = 1'b1;
    repeat (4) @(posedge CLK);
    if (!PDA || READY)
      $fatal(1, "sleep_tb: the logic is not asleep after reset");

    @(negedge CLK) BURST = 1'b1;
    repeat (2) @(negedge CLK);
    BURST = 1'b0;

    // The logic goes back to SLEEP at the edge after the burst's last DONE.
    // The dump starts a few clocks later and holds the sleep alone.
    @(posedge PDA);
    repeat (4) @(posedge CLK);
    if (done_count != BURST_LENGTH + 1 || wrong_count != 0)
      $fatal(1, "sleep_tb: %0d conversions in the burst, %0d with a wrong code",
             done_count, wrong_count);

    sleeping = 1'b1;
    $dumpfile(dump_file);
    $dumpvars(0, dut);

    repeat (SLEEP_CLOCKS) @(posedge CLK);
    $dumpoff;

    if (toggle_count != 0 || !PDA || READY)
      $fatal(1, "sleep_tb: %0d output changes in SLEEP", toggle_count);
    $display("sleep_tb: burst of %0d conversions, then %0d clocks asleep",
             done_count, SLEEP_CLOCKS);
    $finish;
  end

endmodule
