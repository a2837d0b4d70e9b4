// ----------------------------------------------------------------------------
// sar_logic.sv   SAR sequencer, twelve clocks a conversion
// ----------------------------------------------------------------------------

module sar_logic (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       PD,
  input  logic       START,
  input  logic       TEST_EN,
  input  logic [9:0] TEST_CODE,
  input  logic       DEC,
  output logic [9:0] DOUT,
  output logic       DONE,
  output logic       CMP_OUT,
  output logic       SAMPLE,
  output logic       CONV,
  output logic [9:0] DACP,
  output logic [9:0] DACN
);

  localparam logic [9:0] MID_CODE   = 10'd512;
  localparam logic [3:0] LAST_CLOCK = 4'd11;

  logic       running;
  logic [3:0] count;
  logic       tester;
  logic [9:0] code;
  logic       sample_held;
  logic       sample_cut;

  // ==========================================================================
  // Frame control
  // ==========================================================================

  logic       frame_end;
  logic       frame_start;
  logic       bit_edge;
  logic [3:0] bit_index;
  logic [9:0] decided;

  assign frame_end   = running && count == LAST_CLOCK;
  assign frame_start = START && (!running || frame_end);
  assign bit_edge    = running && count >= 4'd2;
  assign bit_index   = LAST_CLOCK - count;

  // keep or clear the trial bit, then set the next one
  always_comb begin
    decided = code;
    for (int i = 0; i < 10; i++) begin
      if (bit_index == 4'(i)) begin
        decided[i] = DEC;
        if (i > 0)
          decided[i-1] = 1'b1;
      end
    end
  end

  // PD is sampled on the clock like START, so an abort takes effect at the
  // next rising edge and drops no partial result into DOUT.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      running     <= 1'b0;
      count       <= 4'd0;
      tester      <= 1'b0;
      code        <= MID_CODE;
      sample_held <= 1'b0;
      CONV        <= 1'b0;
      DOUT        <= 10'd0;
      DONE        <= 1'b0;
      CMP_OUT     <= 1'b0;
    end else if (PD) begin
      running     <= 1'b0;
      count       <= 4'd0;
      code        <= MID_CODE;
      sample_held <= 1'b0;
      CONV        <= 1'b0;
      DONE        <= 1'b0;
    end else begin
      DONE <= 1'b0;

      // decision of the bit cycle that ends here
      if (bit_edge)
        CMP_OUT <= DEC;

      if (frame_end && !tester) begin
        DOUT <= decided;
        DONE <= 1'b1;
      end

      // sequence
      if (frame_start) begin
        running <= 1'b1;
        count   <= 4'd0;
        tester  <= TEST_EN;
      end else if (frame_end) begin
        running <= 1'b0;
        count   <= 4'd0;
      end else if (running) begin
        count <= count + 4'd1;
      end

      sample_held <= frame_start || (running && count == 4'd0);
      CONV        <= running && count >= 4'd1 && count < LAST_CLOCK;

      // DAC code
      if (!running || frame_end || count == 4'd0)
        code <= MID_CODE;
      else if (tester)
        code <= TEST_CODE;
      else if (bit_edge)
        code <= decided;
    end
  end

  // ==========================================================================
  // Sampling phase
  // ==========================================================================

  // SAMPLE ends on the falling edge of clock 1, so the comparator and the
  // sampling switches have opened before clock 2 moves the DAC.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N)
      sample_cut <= 1'b0;
    else
      sample_cut <= sample_held && running && count == 4'd1;
  end

  assign SAMPLE = sample_held && !sample_cut;

  // ==========================================================================
  // DAC outputs
  // ==========================================================================

  assign DACP = code;
  assign DACN = ~code;

endmodule
