// ----------------------------------------------------------------------------
// logic_tb.sv   self-checking SAR logic testbench around the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

  localparam real        CLOCK_NS = 1000.0 / 12.0;
  localparam real        VCM_V    = 0.55;
  localparam real        REFP_V   = 0.8;
  localparam real        REFN_V   = 0.0;
  localparam real        TIE_V    = 1e-9;
  localparam logic [9:0] MID_CODE = 10'd512;
  localparam int         REPORTED = 40;

  real        vinp;
  real        vinn;
  logic       clk;
  logic       rst_n;
  logic       pd;
  logic       start;
  logic       test_en;
  logic [9:0] test_code;
  logic [9:0] dout;
  logic       done;
  logic       cmp_out;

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
    .TEST_EN   (test_en),
    .TEST_CODE (test_code),
    .DOUT      (dout),
    .DONE      (done),
    .CMP_OUT   (cmp_out)
  );

  initial begin
    clk = 1'b0;
    forever #(CLOCK_NS / 2.0) clk = ~clk;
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
        after_fall();
        check_idle($sformatf("PD from clock %0d, fall", j));
      end
      pd = 1'b0;
      repeat (12) begin
        after_rise();
        check_idle($sformatf("after PD from clock %0d", j));
      end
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
      check_idle($sformatf("reset in clock %0d", reset_clocks[i]));
      repeat (2) begin
        after_rise();
        check_idle($sformatf("reset held from clock %0d", reset_clocks[i]));
      end
      after_fall();
      rst_n = 1'b1;
      repeat (12) begin
        after_rise();
        check_idle($sformatf("after reset in clock %0d", reset_clocks[i]));
      end
      convert(other_input(-0.41 + 0.2 * i));
    end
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
    section = "idle after reset";
    idle_clocks(4);

    every_code();
    scattered(200);
    back_to_back(64);
    tester_mode();
    power_down();
    short_start();
    reset_in_frame();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(CLOCK_NS * 40000.0);
    $fatal(1, "logic_tb: did not finish, %0d checks, %0d failures", checks, failures);
  end

endmodule
