// ----------------------------------------------------------------------------
// reset_tb.sv   unknown outputs of the SAR logic under reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  localparam real CLOCK_NS = 1000.0 / 12.0;

  logic       clk;
  logic       rst_n;
  logic       pd;
  logic       start;
  logic       burst;
  logic [3:0] blen;
  logic       test_en;
  logic [9:0] test_code;
  logic       dec;

  // bare logic
  logic [9:0] dout;
  logic       done;
  logic       cmp_out;
  logic       ready;
  logic       pda;
  logic       sample;
  logic       conv;
  logic [9:0] dac_p;
  logic [9:0] dac_n;

  sar_logic logic_core (
    .CLK       (clk),
    .RST_N     (rst_n),
    .PD        (pd),
    .START     (start),
    .BURST     (burst),
    .BLEN      (blen),
    .TEST_EN   (test_en),
    .TEST_CODE (test_code),
    .DEC       (dec),
    .DOUT      (dout),
    .DONE      (done),
    .CMP_OUT   (cmp_out),
    .READY     (ready),
    .PDA       (pda),
    .SAMPLE    (sample),
    .CONV      (conv),
    .DACP      (dac_p),
    .DACN      (dac_n)
  );

  // the model around it, whose real inputs cannot be unknown and are
  // given as NaN instead
  real        unknown_v;
  logic [9:0] model_dout;
  logic       model_done;
  logic       model_cmp_out;
  logic       model_ready;

  sar_adc_model model (
    .VINP      (unknown_v),
    .VINN      (unknown_v),
    .VCM       (unknown_v),
    .REFP      (unknown_v),
    .REFN      (unknown_v),
    .CLK       (clk),
    .RST_N     (rst_n),
    .PD        (pd),
    .START     (start),
    .BURST     (burst),
    .BLEN      (blen),
    .TEST_EN   (test_en),
    .TEST_CODE (test_code),
    .DOUT      (model_dout),
    .DONE      (model_done),
    .CMP_OUT   (model_cmp_out),
    .READY     (model_ready)
  );

  // ==========================================================================
  // Count
  // ==========================================================================

  int unknowns;
  int checked;

  task automatic count(input string name, input logic [9:0] value, input int width);
    for (int i = 0; i < width; i++) begin
      checked++;
      if ($isunknown(value[i])) begin
        unknowns++;
        $display("UNKNOWN %0t ps: %s[%0d] = %b", $time, name, i, value[i]);
      end
    end
  endtask

  task automatic count_outputs();
    count("DOUT",          dout,                 10);
    count("DONE",          {9'd0, done},          1);
    count("CMP_OUT",       {9'd0, cmp_out},       1);
    count("READY",         {9'd0, ready},         1);
    count("PDA",           {9'd0, pda},           1);
    count("SAMPLE",        {9'd0, sample},        1);
    count("CONV",          {9'd0, conv},          1);
    count("DACP",          dac_p,                10);
    count("DACN",          dac_n,                10);
    count("model DOUT",    model_dout,           10);
    count("model DONE",    {9'd0, model_done},    1);
    count("model CMP_OUT", {9'd0, model_cmp_out}, 1);
    count("model READY",   {9'd0, model_ready},   1);
    count("model PDA",     {9'd0, model.PDA},     1);
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================

  // Every input but RST_N stays unknown. The clock steps through 0, 1 and
  // X so that the registers also see clock edges to and from X.
  initial begin
    unknowns  = 0;
    checked   = 0;
    unknown_v = $bitstoreal(64'h7FF8000000000000);
    rst_n     = 1'b0;
    pd        = 1'bx;
    start     = 1'bx;
    burst     = 1'bx;
    blen      = 4'bx;
    test_en   = 1'bx;
    test_code = 10'bx;
    dec       = 1'bx;
    clk       = 1'bx;

    repeat (12) begin
      #(CLOCK_NS / 3.0) clk = 1'b1;
      #(CLOCK_NS / 3.0) clk = 1'bx;
      #(CLOCK_NS / 3.0) clk = 1'b0;
      #1 count_outputs();
    end

    $display("reset_checks = %0d", checked);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
