// ----------------------------------------------------------------------------
// sar_logic.sv   SAR sequencer with burst mode and power states
// ----------------------------------------------------------------------------

module sar_logic (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       PD,
  input  logic       START,
  input  logic       BURST,
  input  logic [3:0] BLEN,
  input  logic       TEST_EN,
  input  logic [9:0] TEST_CODE,
  input  logic       DEC,
  output logic [9:0] DOUT,
  output logic       DONE,
  output logic       CMP_OUT,
  output logic       READY,
  output logic       PDA,
  output logic       SAMPLE,
  output logic       CONV,
  output logic [9:0] DACP,
  output logic [9:0] DACN
);

  localparam logic [9:0] MID_CODE   = 10'd512;
  localparam logic [3:0] LAST_CLOCK = 4'd11;
  localparam logic [3:0] WAKE_LAST  = 4'd10;

  logic       gclk;
  logic       clear_n;
  logic       ready;
  logic       burst_active;
  logic       burst_over;

  // ==========================================================================
  // Wake island
  // ==========================================================================

  // These five flops run on the free clock, so that PD's release, BURST and
  // START are seen while the rest of the logic is gated. BLEN is read by
  // the gated logic one clock later, which keeps the island small enough
  // for its sleep power.
  logic pd_meta;
  logic pd_off;
  logic burst_last;
  logic burst_req;
  logic awake;

  logic sleep;
  logic burst_edge;
  logic wake_request;
  logic sleep_next;
  logic going_to_sleep;
  logic gate_open;

  assign sleep          = !awake;
  assign burst_edge     = BURST && !burst_last;
  assign wake_request   = burst_edge || START;
  assign sleep_next     = !pd_meta && !pd_off && (sleep || burst_over) && !wake_request;
  assign going_to_sleep = !sleep && sleep_next;

  // The state is kept as awake, which resets to 0, so that the kit's reset
  // flop holds it without an inverter on each side.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      pd_meta    <= 1'b0;
      pd_off     <= 1'b0;
      burst_last <= 1'b0;
      burst_req  <= 1'b0;
      awake      <= 1'b0;
    end else begin
      pd_meta    <= PD;
      pd_off     <= pd_meta;
      burst_last <= BURST;
      burst_req  <= burst_edge && !pd_meta && !pd_off && !burst_active;
      awake      <= !sleep_next;
    end
  end

  // PD reaches the analog blocks without a clock
  assign PDA = PD || sleep;

  // ==========================================================================
  // Clock gate
  // ==========================================================================

  // The gate opens only from island flops, never from a pin, so its latch
  // sees no asynchronous input.
  assign gate_open = awake && !pd_meta;

  sg13g2_lgcp_1 clock_gate (
    .CLK  (CLK),
    .GATE (gate_open),
    .GCLK (gclk)
  );

  // PD clears a frame at once. Its release always falls in a clock with the
  // gate closed, because pd_meta holds the gate until the edge after it.
  assign clear_n = RST_N && !PD;

  // ==========================================================================
  // Wake counter
  // ==========================================================================

  logic [3:0] wake_count;
  logic       slept;

  always_ff @(posedge gclk or negedge clear_n) begin
    if (!clear_n) begin
      wake_count <= 4'd0;
      ready      <= 1'b0;
    end else if (going_to_sleep) begin
      wake_count <= 4'd0;
      ready      <= 1'b0;
    end else if (!ready) begin
      if (wake_count == WAKE_LAST)
        ready <= 1'b1;
      else
        wake_count <= wake_count + 4'd1;
    end
  end

  assign READY = ready;

  // The first edge after a wake from SLEEP tells whether START or BURST
  // woke the macro.
  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N)
      slept <= 1'b1;
    else
      slept <= going_to_sleep;
  end

  // ==========================================================================
  // Requests and bursts
  // ==========================================================================

  logic       running;
  logic [3:0] count;
  logic       tester;
  logic [9:0] code;
  logic       sample_held;
  logic       sample_cut;
  logic       start_req;
  logic [4:0] burst_left;

  logic       frame_end;
  logic       frame_start;
  logic       burst_go;
  logic       bit_edge;
  logic [3:0] bit_index;
  logic [9:0] decided;

  assign burst_go    = burst_active && burst_left != 5'd0;
  assign frame_end   = running && count == LAST_CLOCK;
  assign frame_start = ready && (!running || frame_end) && (START || start_req || burst_go);
  assign bit_edge    = running && count >= 4'd2;
  assign bit_index   = LAST_CLOCK - count;

  always_ff @(posedge gclk or negedge clear_n) begin
    if (!clear_n) begin
      start_req    <= 1'b0;
      burst_active <= 1'b0;
      burst_left   <= 5'd0;
      burst_over   <= 1'b0;
    end else begin
      if (frame_start)
        start_req <= 1'b0;
      else if (!pd_off && ((START && !ready) || (slept && !burst_req)))
        start_req <= 1'b1;

      if (burst_req && !burst_active) begin
        burst_active <= 1'b1;
        burst_left   <= {1'b0, BLEN} + 5'd1;
      end else begin
        if (frame_start && burst_go)
          burst_left <= burst_left - 5'd1;
        if (frame_end && burst_active && burst_left == 5'd0)
          burst_active <= 1'b0;
      end

      burst_over <= frame_end && burst_active && burst_left == 5'd0 && !frame_start;
    end
  end

  // ==========================================================================
  // Frame control
  // ==========================================================================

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

  always_ff @(posedge gclk or negedge clear_n) begin
    if (!clear_n) begin
      running     <= 1'b0;
      count       <= 4'd0;
      tester      <= 1'b0;
      code        <= MID_CODE;
      sample_held <= 1'b0;
      CONV        <= 1'b0;
    end else begin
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

      if (!running || frame_end || count == 4'd0)
        code <= MID_CODE;
      else if (tester)
        code <= TEST_CODE;
      else if (bit_edge)
        code <= decided;
    end
  end

  // PD leaves the last result standing: DONE ends at the next edge, which
  // the gate still passes, and DOUT keeps its code.
  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      DOUT    <= 10'd0;
      DONE    <= 1'b0;
      CMP_OUT <= 1'b0;
    end else begin
      DONE <= frame_end && !tester;
      if (frame_end && !tester)
        DOUT <= decided;
      if (bit_edge)
        CMP_OUT <= DEC;
    end
  end

  // ==========================================================================
  // Sampling phase
  // ==========================================================================

  // SAMPLE ends on the falling edge of clock 1, so the comparator and the
  // sampling switches have opened before clock 2 moves the DAC.
  always_ff @(negedge gclk or negedge clear_n) begin
    if (!clear_n)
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
