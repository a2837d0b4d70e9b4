// ----------------------------------------------------------------------------
// logic_tb.sv   self-checking SAR logic testbench around the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

  localparam real        CLOCK_NS      = 1000.0 / 12.0;
  localparam real        VCM_V         = 0.55;
  localparam real        REFP_V        = 0.8;
  localparam real        REFN_V        = 0.0;
  localparam real        TIE_V         = 1e-9;
  localparam logic [9:0] MID_CODE      = 10'd512;
  localparam int         REPORTED      = 40;

  // rising edges to READY after PD falls, and of the wake counter alone
  localparam int         WAKE_EDGES    = 12;
  localparam int         COUNTER_EDGES = 11;

  real        vinp;
  real        vinn;
  logic       clk;
  logic       rst_n;
  logic       pd;
  logic       start;
  logic       burst;
  logic [3:0] blen;
  logic       test_en;
  logic [9:0] test_code;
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
    .BURST     (burst),
    .BLEN      (blen),
    .TEST_EN   (test_en),
    .TEST_CODE (test_code),
    .DOUT      (dout),
    .DONE      (done),
    .CMP_OUT   (cmp_out),
    .READY     (ready)
  );

  // The clock can be stopped at either level and keeps its phase grid.
  bit clock_on = 1'b1;

  initial begin
    clk = 1'b0;
    forever begin
      #(CLOCK_NS / 2.0);
      if (clock_on)
        clk = ~clk;
    end
  end

  // ==========================================================================
  // Bookkeeping
  // ==========================================================================

  int    checks;
  int    failures;
  string section;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= REPORTED)
        $display("FAIL %0t ps, %s: %s", $time, section, what);
    end
  endtask

  // ==========================================================================
  // Reference
  // ==========================================================================

  real alpha;

  // V(TOPP) - V(TOPN) with the DAC at code and mid-code sampled
  function automatic real residue(input real vin, input logic [9:0] code);
    return vin - alpha * (REFP_V - REFN_V) * (2.0 * code / 1024.0 - 1.0);
  endfunction

  // the highest code from 1 to 1023 whose threshold lies below the input,
  // else 0, by bisection over the rising thresholds
  function automatic int quantize(input real vin);
    int low;
    int high;
    int middle;
    low  = 0;
    high = 1023;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (residue(vin, 10'(middle)) > 0.0)
        low = middle;
      else
        high = middle - 1;
    end
    return low;
  endfunction

  function automatic bit is_tie(input real vin, input logic [9:0] code);
    return residue(vin, code) < TIE_V && residue(vin, code) > -TIE_V;
  endfunction

  // ==========================================================================
  // Stimulus helpers
  // ==========================================================================

  logic [9:0] last_dout;

  task automatic set_input(input real vin);
    vinp = VCM_V + vin / 2.0;
    vinn = VCM_V - vin / 2.0;
  endtask

  task automatic after_rise();
    @(posedge clk);
    #1;
  endtask

  task automatic after_fall();
    @(negedge clk);
    #1;
  endtask

  task automatic check_idle(input string where);
    check(dut.SAMPLE === 1'b0, {where, ": SAMPLE low"});
    check(dut.CONV === 1'b0,   {where, ": CONV low"});
    check(done === 1'b0,       {where, ": DONE low"});
    check(dut.DACP === MID_CODE && dut.DACN === ~MID_CODE, {where, ": DAC at mid-code"});
    check(dout === last_dout,  $sformatf("%s: DOUT %0d kept, found %0d", where, last_dout, dout));
  endtask

  task automatic idle_clocks(input int count);
    repeat (count) begin
      after_rise();
      check_idle("idle after rise");
      after_fall();
      check_idle("idle after fall");
    end
  endtask

  task automatic check_asleep(input string where);
    check_idle(where);
    check(dut.PDA === 1'b1, {where, ": PDA high"});
    check(ready === 1'b0,   {where, ": READY low"});
  endtask

  task automatic asleep_clocks(input int count, input string where);
    repeat (count) begin
      after_rise();
      check_asleep({where, ", after rise"});
      after_fall();
      check_asleep({where, ", after fall"});
    end
  endtask

  // Counts the next rising edges. READY must stay low up to the last and
  // rise at it, with no frame meanwhile. PDA may lag PD's release by the
  // synchroniser, so it is checked from the third edge.
  task automatic wait_ready(input int edges, input string where);
    for (int n = 1; n <= edges; n++) begin
      after_rise();
      check_idle($sformatf("%s, edge %0d of the wake", where, n));
      if (n >= 3)
        check(dut.PDA === 1'b0, $sformatf("%s: PDA low at edge %0d of the wake", where, n));
      if (n < edges)
        check(ready === 1'b0, $sformatf("%s: READY low at edge %0d of the wake", where, n));
      else
        check(ready === 1'b1, $sformatf("%s: READY at edge %0d of the wake", where, n));
    end
  endtask

  // READY high, PDA low and no frame
  task automatic awake_clocks(input int count, input string where);
    repeat (count) begin
      after_rise();
      check_idle(where);
      check(ready === 1'b1,   {where, ": READY high"});
      check(dut.PDA === 1'b0, {where, ": PDA low"});
    end
  endtask

  // ==========================================================================
  // One frame
  // ==========================================================================

  // Called just after the rising edge that begins clock 0, returns just
  // after the rising edge that ends clock 11. Every trial code, decision
  // and phase is compared with the reference; an input within TIE_V of a
  // threshold takes the model's own decision, which may fall either way.
  task automatic frame(input real vin, input bit tester, input logic [9:0] trial_code,
                       input bit drop_start);
    logic [9:0] code;
    logic [9:0] expected_dac;
    logic       decision;
    logic       previous;
    int         bit_index;
    int         ideal;
    int         ideal_low;
    int         ideal_high;

    set_input(vin);
    check(dut.SAMPLE === 1'b1, "SAMPLE high in clock 0");
    check(dut.DACP === MID_CODE && dut.DACN === ~MID_CODE, "mid-code in clock 0");
    check(dut.CONV === 1'b0, "CONV low in clock 0");

    after_fall();
    if (drop_start)
      start = 1'b0;
    check(dut.SAMPLE === 1'b1, "SAMPLE high in the second half of clock 0");

    after_rise();
    check(dut.SAMPLE === 1'b1, "SAMPLE high in clock 1");
    check(dut.DACP === MID_CODE && dut.DACN === ~MID_CODE, "mid-code in clock 1");
    check(dut.CONV === 1'b0, "CONV low in clock 1");
    check(done === 1'b0, "DONE low in clock 1");

    after_fall();
    check(dut.SAMPLE === 1'b0, "SAMPLE low after the falling edge of clock 1");

    code     = 10'd0;
    previous = 1'b0;
    for (int clock = 2; clock < 12; clock++) begin
      bit_index = 11 - clock;
      after_rise();
      expected_dac = tester ? trial_code : (code | (10'd1 << bit_index));
      check(dut.SAMPLE === 1'b0, $sformatf("SAMPLE low in clock %0d", clock));
      check(dut.CONV === 1'b1, $sformatf("CONV high in clock %0d", clock));
      check(done === 1'b0, $sformatf("DONE low in clock %0d", clock));
      check(dut.DACP === expected_dac && dut.DACN === ~expected_dac,
            $sformatf("DAC at %0d in clock %0d, found %0d", expected_dac, clock, dut.DACP));
      if (clock > 2)
        check(cmp_out === previous, $sformatf("CMP_OUT %b after clock %0d", previous, clock - 1));

      after_fall();
      if (is_tie(vin, expected_dac))
        decision = dut.DEC;
      else
        decision = residue(vin, expected_dac) > 0.0;
      check(dut.DEC === decision,
            $sformatf("decision %b at code %0d in clock %0d", decision, expected_dac, clock));
      if (!tester && decision)
        code[bit_index] = 1'b1;
      previous = decision;
    end

    after_rise();
    check(dut.CONV === 1'b0, "CONV low after clock 11");
    check(cmp_out === previous, $sformatf("CMP_OUT %b after clock 11", previous));
    if (tester) begin
      check(done === 1'b0, "no DONE in tester mode");
      check(dout === last_dout, $sformatf("DOUT %0d kept in tester mode, found %0d", last_dout, dout));
    end else begin
      ideal      = quantize(vin);
      ideal_low  = quantize(vin - TIE_V);
      ideal_high = quantize(vin + TIE_V);
      check(done === 1'b1, "DONE after clock 11");
      check(dout === code, $sformatf("DOUT %0d equals the trial sequence's %0d", dout, code));
      check(dout >= ideal_low && dout <= ideal_high,
            $sformatf("DOUT %0d at %.6f V, ideal %0d", dout, vin, ideal));
      last_dout = dout;
    end
  endtask

  // A single conversion from idle: START high for one clock. SAMPLE must be
  // low up to the rising edge of clock 0 and high right after it.
  task automatic convert(input real vin);
    after_fall();
    start = 1'b1;
    check(dut.SAMPLE === 1'b0, "SAMPLE low before clock 0");
    after_rise();
    frame(vin, 1'b0, 10'd0, 1'b1);
    after_rise();
    check(done === 1'b0, "DONE one clock long");
    check(dout === last_dout, "DOUT held after DONE");
    check(dut.SAMPLE === 1'b0, "SAMPLE low after the frame");
  endtask

  // From SLEEP the edge that sees START wakes the macro, READY rises at the
  // eleventh edge after it and the remembered START gives one frame at the
  // next edge. The caller sets TEST_EN.
  task automatic wake_by_start(input real vin, input logic [9:0] trial_code);
    bit tester;
    tester = test_en;
    after_fall();
    check_asleep("before the START that wakes");
    start = 1'b1;
    after_rise();
    check(dut.PDA === 1'b0, "PDA falls at the edge that sees START in SLEEP");
    check(ready === 1'b0,   "READY low at the edge that sees START in SLEEP");
    check(dut.SAMPLE === 1'b0, "no SAMPLE at the edge that wakes");
    after_fall();
    start = 1'b0;
    wait_ready(COUNTER_EDGES, "wake by START");
    after_rise();
    frame(vin, tester, trial_code, 1'b0);
    after_rise();
    check(done === 1'b0, "DONE one clock long after a wake");
    check(dut.SAMPLE === 1'b0, "one frame from a remembered START");
    check(ready === 1'b1, "READY stays high after a single conversion");
    check(dut.PDA === 1'b0, "PDA stays low after a single conversion");
  endtask

  // ==========================================================================
  // Sections
  // ==========================================================================

  int  tie_codes [10]    = '{1, 2, 255, 256, 511, 512, 513, 768, 1022, 1023};
  real tester_inputs [4] = '{0.4, -0.4, 0.1234, -0.7};
  int  tester_steps [6]  = '{-8, -1, 0, 1, 2, 8};
  int  reset_clocks [5]  = '{0, 1, 2, 6, 11};

  // an input whose code differs from the last result
  function automatic real other_input(input real vin);
    if (quantize(vin) == last_dout)
      return vin + 0.05;
    return vin;
  endfunction

  task automatic every_code();
    real lsb;
    section = "every code";
    lsb = alpha * (REFP_V - REFN_V) * 2.0 / 1024.0;
    for (int k = 0; k < 1024; k++)
      convert(alpha * (REFP_V - REFN_V) * (2.0 * (k + 0.5) / 1024.0 - 1.0));
    section = "exact thresholds";
    foreach (tie_codes[i])
      convert(-residue(0.0, 10'(tie_codes[i])));
    section = "beyond the range and near zero";
    convert(-0.9);
    convert(0.9);
    convert(-lsb / 4.0);
    convert(lsb / 4.0);
  endtask

  task automatic scattered(input int count);
    int unsigned draw;
    real         vin;
    section = "scattered inputs";
    draw = 32'd12345;
    for (int i = 0; i < count; i++) begin
      draw = draw * 32'd1103515245 + 32'd12345;
      vin  = 0.82 * (((draw >> 8) & 32'hFFFF) / 32768.0 - 1.0);
      convert(vin);
    end
  endtask

  task automatic back_to_back(input int count);
    section = "back to back";
    after_fall();
    start = 1'b1;
    after_rise();
    for (int i = 0; i < count; i++)
      frame(other_input(-0.78 + 1.56 * ((i * 37) % count) / count), 1'b0, 10'd0, i == count - 1);
    after_rise();
    check(done === 1'b0, "DONE low after the last back-to-back frame");
    check(dut.SAMPLE === 1'b0, "no frame after START fell");
    idle_clocks(3);
  endtask

  task automatic tester_mode();
    real        vin;
    logic [9:0] threshold;
    section = "tester mode";
    foreach (tester_inputs[i]) begin
      vin       = tester_inputs[i];
      threshold = 10'(quantize(vin));
      foreach (tester_steps[j]) begin
        test_code = threshold + 10'(tester_steps[j]);
        test_en   = 1'b1;
        after_fall();
        start = 1'b1;
        after_rise();
        frame(vin, 1'b1, test_code, 1'b1);
        test_en = 1'b0;
        after_rise();
        check_idle("after a tester frame");
      end
    end

    // tester frames back to back, then a normal frame once TEST_EN falls
    section = "tester mode back to back";
    test_code = 10'd700;
    test_en   = 1'b1;
    after_fall();
    start = 1'b1;
    after_rise();
    frame(0.3, 1'b1, test_code, 1'b0);
    fork
      frame(-0.3, 1'b1, test_code, 1'b0);
      begin
        repeat (6) @(posedge clk);
        #1 test_en = 1'b0;
      end
    join
    frame(other_input(0.2), 1'b0, 10'd0, 1'b1);
    after_rise();
    check(done === 1'b0, "DONE one clock long after tester frames");
    idle_clocks(2);
  endtask

  // PD raised in the middle of clock j aborts at the next rising edge
  task automatic power_down();
    real vin;
    section = "power-down";
    for (int j = 0; j < 12; j++) begin
      vin = other_input(-0.6 + 0.1 * j);
      after_fall();
      start = 1'b1;
      after_rise();
      set_input(vin);
      for (int clock = 0; clock <= j; clock++) begin
        if (clock > 0)
          after_rise();
        after_fall();
        start = 1'b0;
      end
      pd = 1'b1;
      repeat (3) begin
        after_rise();
        check_idle($sformatf("PD from clock %0d, rise", j));
        check(dut.PDA === 1'b1 && ready === 1'b0, $sformatf("PD from clock %0d: PDA high, READY low", j));
        after_fall();
        check_idle($sformatf("PD from clock %0d, fall", j));
      end
      pd = 1'b0;
      wait_ready(WAKE_EDGES, $sformatf("after PD from clock %0d", j));
      convert(other_input(0.55 - 0.1 * j));
    end
  endtask

  task automatic short_start();
    section = "short START";

    // over a rising edge: one conversion
    after_fall();
    #(CLOCK_NS / 2.0 - 6.0) start = 1'b1;
    @(posedge clk);
    #5 start = 1'b0;
    frame(other_input(0.25), 1'b0, 10'd0, 1'b0);
    after_rise();
    check(done === 1'b0, "one conversion from a short START");
    idle_clocks(13);

    // inside the low and the high half: none
    after_fall();
    #10 start = 1'b1;
    #20 start = 1'b0;
    idle_clocks(13);
    after_rise();
    #10 start = 1'b1;
    #20 start = 1'b0;
    idle_clocks(13);

    // over an edge in the middle of a conversion: ignored
    after_fall();
    start = 1'b1;
    after_rise();
    fork
      frame(other_input(-0.25), 1'b0, 10'd0, 1'b1);
      begin
        repeat (5) @(posedge clk);
        #(CLOCK_NS - 5.0) start = 1'b1;
        #10 start = 1'b0;
      end
    join
    after_rise();
    check(done === 1'b0, "no second DONE from a START pulse inside a frame");
    idle_clocks(13);
  endtask

  // RST_N falls between edges in clock j, checked before any edge
  task automatic reset_in_frame();
    section = "reset in a conversion";
    foreach (reset_clocks[i]) begin
      after_fall();
      start = 1'b1;
      after_rise();
      set_input(other_input(0.33 - 0.2 * i));
      for (int clock = 0; clock < reset_clocks[i]; clock++) begin
        after_fall();
        start = 1'b0;
        after_rise();
      end
      #10 start = 1'b0;
      rst_n = 1'b0;
      last_dout = 10'd0;
      #1;
      check(cmp_out === 1'b0, $sformatf("CMP_OUT cleared by reset in clock %0d", reset_clocks[i]));
      check_asleep($sformatf("reset in clock %0d", reset_clocks[i]));
      repeat (2) begin
        after_rise();
        check_asleep($sformatf("reset held from clock %0d", reset_clocks[i]));
      end
      after_fall();
      rst_n = 1'b1;
      asleep_clocks(12, $sformatf("after reset in clock %0d", reset_clocks[i]));
      wake_by_start(other_input(-0.41 + 0.2 * i), 10'd0);
    end
  endtask

  // ==========================================================================
  // Power states
  // ==========================================================================

  real pd_phases [8] = '{2.0, 12.0, 25.0, 38.0, 45.0, 58.0, 71.0, 81.0};

  // A known state for the next section, AWAKE and idle, reached without
  // checks through a PD long enough for the synchroniser
  task automatic restart_awake();
    after_fall();
    start = 1'b0;
    burst = 1'b0;
    pd    = 1'b1;
    repeat (3) after_rise();
    after_fall();
    pd = 1'b0;
    repeat (WAKE_EDGES) after_rise();
  endtask

  // BURST rises before the edge E0 that sees it and falls after it. BLEN is
  // read at E1, so a late BLEN is set between E0 and E1 with another value
  // before. Returns just after the edge of the first SAMPLE.
  task automatic start_burst(input int length, input bit asleep, input bit late_blen);
    blen = late_blen ? ~4'(length - 1) : 4'(length - 1);
    after_fall();
    burst = 1'b1;
    after_rise();
    check(dut.PDA === 1'b0,    "PDA low after the edge that sees BURST");
    check(dut.SAMPLE === 1'b0, "no SAMPLE at the edge that sees BURST");
    after_fall();
    burst = 1'b0;
    if (late_blen)
      blen = 4'(length - 1);
    if (asleep)
      wait_ready(COUNTER_EDGES, "wake by BURST");
    else begin
      after_rise();
      check(dut.SAMPLE === 1'b0, "no SAMPLE at the edge after the one that sees BURST");
      check(ready === 1'b1, "READY high before a burst in AWAKE");
    end
    after_rise();
  endtask

  function automatic real burst_input(input int i, input real first_vin);
    real vin;
    vin = first_vin + 0.377 * i;
    while (vin > 0.75)
      vin -= 1.5;
    return other_input(vin);
  endfunction

  task automatic burst_frames(input int count, input real first_vin);
    for (int i = 0; i < count; i++)
      frame(burst_input(i, first_vin), 1'b0, 10'd0, 1'b0);
  endtask

  // Called just after the last DONE edge of a burst
  task automatic burst_end(input string where);
    check(done === 1'b1,    {where, ": DONE of the last conversion"});
    check(ready === 1'b1,   {where, ": READY high in the last DONE clock"});
    check(dut.PDA === 1'b0, {where, ": PDA low in the last DONE clock"});
    after_rise();
    check(done === 1'b0,       {where, ": DONE falls on the edge that enters SLEEP"});
    check(ready === 1'b0,      {where, ": READY falls on the edge that enters SLEEP"});
    check(dut.PDA === 1'b1,    {where, ": PDA rises on the edge that enters SLEEP"});
    check(dut.SAMPLE === 1'b0, {where, ": no frame after the burst"});
    check(dout === last_dout,  {where, ": DOUT holds the last code"});
    asleep_clocks(4, {where, ", asleep"});
  endtask

  task automatic bursts();
    int lengths [3] = '{1, 2, 16};

    section = "bursts from AWAKE";
    foreach (lengths[i]) begin
      restart_awake();
      start_burst(lengths[i], 1'b0, 1'b0);
      burst_frames(lengths[i], -0.7 + 0.31 * i);
      burst_end($sformatf("burst of %0d from AWAKE", lengths[i]));
    end

    section = "bursts from SLEEP";
    foreach (lengths[i]) begin
      start_burst(lengths[i], 1'b1, 1'b0);
      burst_frames(lengths[i], 0.6 - 0.27 * i);
      burst_end($sformatf("burst of %0d from SLEEP", lengths[i]));
    end

    // BLEN takes effect only at the edge after the BURST edge
    section = "BLEN read one edge after BURST";
    start_burst(3, 1'b1, 1'b1);
    burst_frames(3, -0.2);
    burst_end("burst of 3 with a late BLEN");

    section = "BLEN changed in a burst";
    restart_awake();
    fork
      begin
        start_burst(4, 1'b0, 1'b0);
        burst_frames(4, 0.1);
      end
      begin
        repeat (2) @(posedge clk);
        #10 blen = 4'd0;
        repeat (14) @(posedge clk);
        #10 blen = 4'd15;
        repeat (12) @(posedge clk);
        #10 blen = 4'd1;
      end
    join
    burst_end("burst of 4 with BLEN changed");

    // BURST edges while a burst runs
    section = "BURST in a burst";
    restart_awake();
    fork
      begin
        start_burst(3, 1'b0, 1'b0);
        burst_frames(3, -0.45);
      end
      begin
        // edges at the starts of frames 1 and 2 and inside frame 3
        repeat (2) @(posedge clk);
        #10 burst = 1'b1;
        repeat (2) @(posedge clk);
        #10 burst = 1'b0;
        repeat (10) @(posedge clk);
        #10 burst = 1'b1;
        repeat (1) @(posedge clk);
        #10 burst = 1'b0;
        repeat (12) @(posedge clk);
        #10 burst = 1'b1;
        repeat (3) @(posedge clk);
        #10 burst = 1'b0;
      end
    join
    burst_end("burst of 3 with BURST pulsed in it");

    // START high at the end of a burst keeps the conversions going
    section = "START at the end of a burst";
    start_burst(2, 1'b1, 1'b0);
    frame(burst_input(0, 0.33), 1'b0, 10'd0, 1'b0);
    start = 1'b1;
    frame(burst_input(1, 0.33), 1'b0, 10'd0, 1'b0);
    frame(burst_input(2, 0.33), 1'b0, 10'd0, 1'b0);
    frame(burst_input(3, 0.33), 1'b0, 10'd0, 1'b1);
    after_rise();
    check(done === 1'b0, "DONE one clock long after START ends the run");
    check(dut.SAMPLE === 1'b0, "no frame after START fell");
    awake_clocks(4, "awake after a burst that START extended");
    convert(other_input(-0.12));
  endtask

  // PD rises and falls at eight phases of the clock, in a frame, held over
  // one to three edges
  task automatic pd_phase_sweep();
    section = "PD at every phase";
    foreach (pd_phases[i]) begin
      after_fall();
      start = 1'b1;
      after_rise();
      set_input(other_input(-0.5 + 0.13 * i));
      after_fall();
      start = 1'b0;
      repeat (1 + i) @(posedge clk);
      #(pd_phases[i]) pd = 1'b1;
      #0.5;
      check_idle($sformatf("PD at %.0f ns after an edge", pd_phases[i]));
      check(dut.PDA === 1'b1 && ready === 1'b0,
            $sformatf("PD at %.0f ns: PDA high, READY low at once", pd_phases[i]));
      repeat (i % 3) begin
        after_rise();
        check_idle($sformatf("PD held from %.0f ns", pd_phases[i]));
        check(dut.PDA === 1'b1 && ready === 1'b0,
              $sformatf("PD held from %.0f ns: PDA high, READY low", pd_phases[i]));
      end
      @(posedge clk);
      #(pd_phases[(i + 3) % 8]) pd = 1'b0;
      #0.5;
      check(dut.PDA === 1'b0 && ready === 1'b0,
            $sformatf("PD released at %.0f ns: PDA low, READY low", pd_phases[(i + 3) % 8]));
      wait_ready(WAKE_EDGES, $sformatf("PD released at %.0f ns", pd_phases[(i + 3) % 8]));
      convert(other_input(0.45 - 0.11 * i));
    end
  endtask

  // PD pulses that no rising edge sees
  task automatic pd_short_pulse();
    section = "PD pulse shorter than a clock";

    // in a frame, aborted and the wake counted again
    after_fall();
    start = 1'b1;
    after_rise();
    set_input(other_input(0.27));
    after_fall();
    start = 1'b0;
    repeat (5) @(posedge clk);
    #20 pd = 1'b1;
    #0.5;
    check_idle("short PD in a frame");
    check(dut.PDA === 1'b1 && ready === 1'b0, "short PD in a frame: PDA high, READY low");
    #30 pd = 1'b0;
    #0.5;
    check(dut.PDA === 1'b0, "short PD in a frame: PDA low after it");
    wait_ready(COUNTER_EDGES, "after a short PD in a frame");
    convert(other_input(-0.31));

    // in WAKE, counted again
    restart_awake();
    after_fall();
    pd = 1'b1;
    repeat (2) after_rise();
    after_fall();
    pd = 1'b0;
    repeat (6) after_rise();
    #20 pd = 1'b1;
    #30 pd = 1'b0;
    #0.5;
    check(dut.PDA === 1'b0 && ready === 1'b0, "short PD in WAKE: PDA low, READY low");
    wait_ready(COUNTER_EDGES, "after a short PD in WAKE");
    convert(other_input(0.05));

    // in SLEEP, still asleep
    start_burst(1, 1'b0, 1'b0);
    burst_frames(1, 0.61);
    burst_end("burst before a short PD");
    after_rise();
    #15 pd = 1'b1;
    #0.5;
    check_asleep("short PD in SLEEP");
    #40 pd = 1'b0;
    #0.5;
    check_asleep("after a short PD in SLEEP");
    asleep_clocks(14, "after a short PD in SLEEP");
    wake_by_start(other_input(-0.66), 10'd0);
  endtask

  // PD in SLEEP seen by zero to three rising edges
  task automatic pd_from_sleep();
    section = "PD from SLEEP";
    for (int seen = 0; seen <= 3; seen++) begin
      start_burst(1, 1'b0, 1'b0);
      burst_frames(1, -0.58 + 0.2 * seen);
      burst_end($sformatf("burst before a PD seen by %0d edges", seen));
      after_rise();
      #30 pd = 1'b1;
      repeat (seen) @(posedge clk);
      #20 pd = 1'b0;
      if (seen == 0) begin
        asleep_clocks(14, "after a PD that no edge saw in SLEEP");
        wake_by_start(other_input(0.22), 10'd0);
      end else begin
        wait_ready(WAKE_EDGES, $sformatf("PD from SLEEP seen by %0d edges", seen));
        awake_clocks(3, $sformatf("no frame after a PD from SLEEP seen by %0d edges", seen));
        convert(other_input(0.71 - 0.3 * seen));
      end
    end
  endtask

  // Requests while PD is high or the synchroniser holds, and in WAKE.
  // PD falls at a falling edge, so edge n of the wake comes n - 0.5 clocks
  // later.
  task automatic release_pd();
    after_fall();
    pd = 1'b1;
    repeat (3) after_rise();
    after_fall();
    pd = 1'b0;
  endtask

  task automatic requests();
    section = "START in WAKE";
    restart_awake();
    release_pd();
    fork
      wait_ready(WAKE_EDGES, "START in WAKE");
      begin
        repeat (4) @(posedge clk);
        #10 start = 1'b1;
        @(posedge clk);
        #10 start = 1'b0;
      end
    join
    after_rise();
    frame(other_input(0.38), 1'b0, 10'd0, 1'b0);
    after_rise();
    check(done === 1'b0, "DONE one clock long after a START from WAKE");
    check(dut.SAMPLE === 1'b0, "one frame from a START in WAKE");
    awake_clocks(3, "awake after a START from WAKE");

    section = "BURST in WAKE";
    release_pd();
    blen = 4'd2;
    fork
      wait_ready(WAKE_EDGES, "BURST in WAKE");
      begin
        repeat (3) @(posedge clk);
        #10 burst = 1'b1;
        @(posedge clk);
        #10 burst = 1'b0;
      end
    join
    after_rise();
    burst_frames(3, -0.29);
    burst_end("burst of 3 from WAKE");

    // START and BURST seen by an edge with PD high, or by the first or the
    // second edge after its release, are not taken
    section = "requests before the synchroniser";
    for (int seen = 0; seen <= 2; seen++) begin
      restart_awake();
      after_fall();
      pd = 1'b1;
      repeat (3) after_rise();
      if (seen == 0)
        #10 start = 1'b1;
      after_fall();
      pd = 1'b0;
      if (seen > 0) begin
        repeat (seen - 1) @(posedge clk);
        #10 start = 1'b1;
      end
      @(posedge clk);
      #10 start = 1'b0;
      repeat (WAKE_EDGES - (seen > 0 ? seen : 1)) after_rise();
      check(ready === 1'b1, $sformatf("READY after a START seen at edge %0d of the release", seen));
      awake_clocks(3, $sformatf("no frame from a START seen at edge %0d of the release", seen));

      restart_awake();
      blen = 4'd0;
      after_fall();
      pd = 1'b1;
      repeat (3) after_rise();
      if (seen == 0)
        #10 burst = 1'b1;
      after_fall();
      pd = 1'b0;
      if (seen > 0) begin
        repeat (seen - 1) @(posedge clk);
        #10 burst = 1'b1;
      end
      @(posedge clk);
      #10 burst = 1'b0;
      repeat (WAKE_EDGES - (seen > 0 ? seen : 1)) after_rise();
      check(ready === 1'b1, $sformatf("READY after a BURST edge seen at edge %0d of the release", seen));
      awake_clocks(3, $sformatf("no frame from a BURST edge seen at edge %0d of the release", seen));
    end

    // a BURST that rose with PD high and stays high makes no edge
    restart_awake();
    after_fall();
    pd = 1'b1;
    after_rise();
    #10 burst = 1'b1;
    repeat (2) after_rise();
    after_fall();
    pd = 1'b0;
    wait_ready(WAKE_EDGES, "BURST held over PD's release");
    awake_clocks(3, "no frame from a BURST held over PD's release");
    burst = 1'b0;
    awake_clocks(2, "no frame from the fall of BURST");
  endtask

  // RST_N falls between edges and puts the logic to sleep at once
  task automatic reset_asleep(input string where);
    #10 rst_n = 1'b0;
    last_dout = 10'd0;
    #1;
    check(cmp_out === 1'b0, {where, ": CMP_OUT cleared"});
    check_asleep(where);
    repeat (2) begin
      after_rise();
      check_asleep({where, ", held"});
    end
    after_fall();
    rst_n = 1'b1;
    asleep_clocks(12, {where, ", released"});
    wake_by_start(other_input(0.48), 10'd0);
  endtask

  task automatic reset_in_power_states();
    section = "reset in WAKE";
    release_pd();
    repeat (5) @(posedge clk);
    reset_asleep("reset in WAKE");

    section = "reset in a burst";
    start_burst(4, 1'b0, 1'b0);
    frame(burst_input(0, -0.1), 1'b0, 10'd0, 1'b0);
    repeat (6) @(posedge clk);
    reset_asleep("reset in a burst");

    section = "reset in the last DONE clock of a burst";
    start_burst(2, 1'b0, 1'b0);
    burst_frames(2, 0.52);
    check(done === 1'b1, "DONE before the reset");
    reset_asleep("reset in the last DONE clock");
  endtask

  // The clock stops in SLEEP at its low level and in OFF at its high level
  task automatic clock_stops();
    section = "clock stopped in SLEEP";
    start_burst(1, 1'b0, 1'b0);
    burst_frames(1, 0.17);
    burst_end("burst before the clock stops");
    after_fall();
    clock_on = 1'b0;
    repeat (30) begin
      #(2.0 * CLOCK_NS);
      check_asleep("clock stopped in SLEEP");
    end
    start = 1'b1;
    #(5.0 * CLOCK_NS);
    check_asleep("START with the clock stopped in SLEEP");
    clock_on = 1'b1;
    after_rise();
    check(dut.PDA === 1'b0, "PDA falls at the first edge after the clock restarts");
    after_fall();
    start = 1'b0;
    wait_ready(COUNTER_EDGES, "clock restarted in SLEEP");
    after_rise();
    frame(other_input(-0.53), 1'b0, 10'd0, 1'b0);
    after_rise();
    check(done === 1'b0 && dut.SAMPLE === 1'b0, "one frame after the clock restarts");

    section = "clock stopped in OFF";
    after_fall();
    pd = 1'b1;
    repeat (2) after_rise();
    clock_on = 1'b0;
    #(20.0 * CLOCK_NS);
    check_idle("clock stopped in OFF");
    check(dut.PDA === 1'b1 && ready === 1'b0, "clock stopped in OFF: PDA high, READY low");
    pd = 1'b0;
    #(20.0 * CLOCK_NS);
    check_idle("PD released with the clock stopped");
    check(dut.PDA === 1'b0 && ready === 1'b0, "PD released with the clock stopped: PDA low, READY low");
    clock_on = 1'b1;
    wait_ready(WAKE_EDGES, "clock restarted after OFF");
    convert(other_input(0.36));

    // PD in SLEEP with the clock stopped, seen by no edge
    section = "PD with the clock stopped in SLEEP";
    start_burst(1, 1'b0, 1'b0);
    burst_frames(1, -0.08);
    burst_end("burst before PD with the clock stopped");
    after_fall();
    clock_on = 1'b0;
    #(3.0 * CLOCK_NS) pd = 1'b1;
    #(3.0 * CLOCK_NS);
    check_asleep("PD with the clock stopped in SLEEP");
    pd = 1'b0;
    #(3.0 * CLOCK_NS);
    check_asleep("PD released with the clock stopped in SLEEP");
    clock_on = 1'b1;
    asleep_clocks(14, "clock restarted in SLEEP after PD");
    wake_by_start(other_input(0.74), 10'd0);
  endtask

  // PD in a DONE clock aborts the next frame, but DONE keeps its clock and
  // DOUT its code
  task automatic pd_in_done_clock();
    section = "PD in a DONE clock";
    after_fall();
    start = 1'b1;
    after_rise();
    frame(other_input(-0.37), 1'b0, 10'd0, 1'b1);
    #5 pd = 1'b1;
    #0.5;
    check(done === 1'b1, "DONE stays high after PD in its clock");
    check(dout === last_dout, "DOUT stays after PD in the DONE clock");
    check(dut.PDA === 1'b1 && ready === 1'b0, "PD in the DONE clock: PDA high, READY low");
    after_rise();
    check_idle("the edge after PD in the DONE clock");
    repeat (3) begin
      after_rise();
      check_idle("OFF after PD in the DONE clock");
    end
    after_fall();
    pd = 1'b0;
    wait_ready(WAKE_EDGES, "after PD in the DONE clock");
    convert(other_input(0.13));

    // back to back, the frame that starts with DONE aborted
    section = "PD in a DONE clock back to back";
    after_fall();
    start = 1'b1;
    after_rise();
    frame(other_input(0.58), 1'b0, 10'd0, 1'b0);
    #5 pd = 1'b1;
    #0.5;
    check(done === 1'b1, "DONE stays high after PD back to back");
    check(dut.SAMPLE === 1'b0, "PD aborts the frame that starts with DONE");
    check(dout === last_dout, "DOUT stays after PD back to back");
    start = 1'b0;
    repeat (3) begin
      after_rise();
      check_idle("OFF after PD back to back");
    end
    after_fall();
    pd = 1'b0;
    wait_ready(WAKE_EDGES, "after PD back to back");
    convert(other_input(-0.22));

    // the last DONE of a burst, then OFF and WAKE, not SLEEP
    section = "PD in the last DONE clock of a burst";
    start_burst(2, 1'b0, 1'b0);
    burst_frames(2, 0.41);
    #5 pd = 1'b1;
    #0.5;
    check(done === 1'b1, "DONE stays high after PD in the last DONE clock");
    after_rise();
    check_idle("the edge after PD in the last DONE clock");
    repeat (3) after_rise();
    after_fall();
    pd = 1'b0;
    #0.5;
    check(dut.PDA === 1'b0, "OFF releases into WAKE after a burst's last DONE");
    wait_ready(WAKE_EDGES, "after PD in the last DONE clock");
    awake_clocks(2, "awake after PD in the last DONE clock");
  endtask

  // In the converter bench's sequence PD is high for six clocks and falls at
  // a falling edge, and a START 1.0 us later is taken at the next edge.
  task automatic ready_timing(input bit asleep);
    realtime released;
    section = asleep ? "READY timing from SLEEP" : "READY timing from AWAKE";
    after_fall();
    pd = 1'b1;
    repeat (6) after_rise();
    after_fall();
    pd = 1'b0;
    released = $realtime;
    wait_ready(WAKE_EDGES, section);
    #(released + 1000.0 - $realtime) start = 1'b1;
    check(dut.SAMPLE === 1'b0, "SAMPLE low before the START 1.0 us after release is seen");
    after_rise();
    frame(other_input(asleep ? 0.29 : -0.64), 1'b0, 10'd0, 1'b1);
    after_rise();
    check(done === 1'b0, "DONE one clock long in the converter's sequence");
  endtask

  task automatic tester_after_wake();
    logic [9:0] code;
    section = "tester mode after a wake";

    // from SLEEP
    start_burst(1, 1'b0, 1'b0);
    burst_frames(1, -0.44);
    burst_end("burst before a tester wake");
    code      = 10'(quantize(0.2)) + 10'd1;
    test_code = code;
    test_en   = 1'b1;
    wake_by_start(0.2, code);
    test_en = 1'b0;
    convert(other_input(0.2));

    // after PD
    release_pd();
    wait_ready(WAKE_EDGES, "tester frame after PD");
    code      = 10'(quantize(-0.55));
    test_code = code;
    test_en   = 1'b1;
    after_fall();
    start = 1'b1;
    after_rise();
    frame(-0.55, 1'b1, code, 1'b1);
    test_en = 1'b0;
    after_rise();
    check_idle("after a tester frame after PD");
    convert(other_input(-0.55));
  endtask

  // The model warns of an input pin outside its range and of a tester frame
  // outside the tester range.
  task automatic model_warnings();
    int pins;
    int testers;
    section = "model warnings";
    pins    = dut.pin_warnings;
    testers = dut.tester_warnings;
    convert(other_input(0.79));
    check(dut.pin_warnings == pins, "no pin warning at 0.79 V");
    convert(-0.82);
    check(dut.pin_warnings == pins + 1, "pin warning at -0.82 V");

    test_code = 10'd0;
    test_en   = 1'b1;
    after_fall();
    start = 1'b1;
    after_rise();
    frame(-0.3, 1'b1, test_code, 1'b1);
    after_rise();
    check(dut.tester_warnings == testers, "no tester warning 0.50 V from the tester level");
    after_fall();
    start = 1'b1;
    after_rise();
    frame(0.05, 1'b1, test_code, 1'b1);
    after_rise();
    check(dut.tester_warnings == testers + 1, "tester warning 0.85 V from the tester level");
    test_en = 1'b0;
    idle_clocks(1);
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================

  initial begin
    checks    = 0;
    failures  = 0;
    section   = "set-up";
    rst_n     = 1'b0;
    pd        = 1'b0;
    start     = 1'b0;
    burst     = 1'b0;
    blen      = 4'd0;
    test_en   = 1'b0;
    test_code = 10'd0;
    last_dout = 10'd0;
    set_input(0.0);

    // the reference holds only for ideal parameters
    #1;
    alpha = dut.alpha_p;
    if (dut.alpha_n != alpha || dut.offset_v != 0.0 || dut.noise_v != 0.0 || dut.temp_k != 0.0)
      $fatal(1, "logic_tb: needs equal gains, no offset and no noise in the parameter file");
    for (int i = 0; i < 10; i++)
      if (dut.weight_p[i] != (2.0 ** i) / 1024.0 || dut.weight_n[i] != (2.0 ** i) / 1024.0)
        $fatal(1, "logic_tb: needs ideal weights in the parameter file");

    #(2.0 * CLOCK_NS) rst_n = 1'b1;
    section = "asleep after reset";
    asleep_clocks(4, "asleep after reset");
    section = "wake after reset";
    wake_by_start(other_input(0.15), 10'd0);

    every_code();
    scattered(200);
    back_to_back(64);
    tester_mode();
    power_down();
    short_start();
    reset_in_frame();

    bursts();
    pd_phase_sweep();
    pd_short_pulse();
    pd_from_sleep();
    requests();
    reset_in_power_states();
    clock_stops();
    pd_in_done_clock();
    ready_timing(1'b0);
    start_burst(1, 1'b0, 1'b0);
    burst_frames(1, 0.02);
    burst_end("burst before the converter's sequence");
    ready_timing(1'b1);
    tester_after_wake();
    model_warnings();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(CLOCK_NS * 60000.0);
    $fatal(1, "logic_tb: did not finish, %0d checks, %0d failures", checks, failures);
  end

endmodule
