// Self-checking testbench of nr_ctrl on a behavioural clock with the oscillator model's wake-up timing.
`timescale 1ns/1ps

module nr_ctrl_tb;

  localparam int  CLOCKS    = 3;
  localparam real WAKE_NS   = 10_000.0;  // earliest READY after the release
  localparam int  MAX_RISES = 4;         // latest READY, in CLK rises after the release
  localparam real START_NS  = 1.0;       // CLK rise after PD falls
  localparam real NEAR_NS   = 0.005;     // RESETB edge beside a CLK rise, above the clock's rounding
  localparam real LIMIT_NS  = 5.0e6;

  logic CLK = 1'b0;
  logic PD;
  logic RESETB;
  logic READY;

  nr_ctrl dut (.CLK, .PD, .RESETB, .READY);

  real first_high_ns [CLOCKS];
  real period_ns [CLOCKS];
  real high_ns [CLOCKS];
  real first_high;
  real period;
  real high;

  real phases [4] = '{0.05, 0.3, 0.55, 0.8};  // PD pulse start after a CLK rise, in periods
  real widths [2] = '{0.25, 0.005};           // PD pulse width, in periods

  int    failures = 0;
  int    checks = 0;
  string scenario = "start";

  // FAILURES
  function automatic void fail(string message);
    failures++;
    $display("FAIL at %0.4f us, %s: %s", $realtime / 1000.0, scenario, message);
  endfunction

  function automatic real plusarg(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      fail({"no plusarg +", name});
      return 0.0;
    end
    return value;
  endfunction

  // BEHAVIOURAL CLOCK
  // Low in power-down. The latch starts in its charge state, so CLK rises as PD falls, and
  // the first high phase is the model's long one because the ramp starts from VSS.
  always begin
    CLK = 1'b0;
    wait (PD === 1'b0);
    fork
      begin : oscillation
        #(START_NS) CLK = 1'b1;
        #(first_high) CLK = 1'b0;
        forever begin
          #(period - high) CLK = 1'b1;
          #(high) CLK = 1'b0;
        end
      end
      begin
        wait (PD !== 1'b0);
        disable oscillation;
      end
    join
  end

  // RELEASE AND EDGE RECORD
  wire     cleared = PD | ~RESETB;
  realtime release_at = 0.0;
  realtime clk_rise_at = -1.0;
  realtime ready_rise_at = -1.0;
  realtime ready_fall_at = -1.0;
  int      rises = 0;

  always @(negedge cleared) begin
    release_at = $realtime;
    rises = 0;
  end

  always @(posedge CLK) begin
    clk_rise_at = $realtime;
    rises++;
  end

  // READY RULES
  always @(posedge READY) begin
    ready_rise_at = $realtime;
    checks++;
    if (READY !== 1'b1)
      fail("READY went unknown");
    else if (cleared !== 1'b0)
      fail("READY rose with PD high or RESETB low");
    else begin
      if ($realtime != clk_rise_at)
        fail("READY rose between CLK rises");
      if ($realtime - release_at < WAKE_NS)
        fail($sformatf("READY rose %0.4f us after the release, before 10 us",
                       ($realtime - release_at) / 1000.0));
      if (rises > MAX_RISES)
        fail($sformatf("READY rose on CLK rise %0d after the release, later than rise %0d",
                       rises, MAX_RISES));
    end
  end

  always @(negedge READY) begin
    ready_fall_at = $realtime;
    if (READY !== 1'b0)
      fail("READY went unknown");
    else if (cleared === 1'b0)
      fail("READY fell with PD low and RESETB high");
  end

  // READY must be low in the same time step as PD rises or RESETB falls.
  always @(posedge cleared) begin : clear_check
    realtime at;
    at = $realtime;
    #0.001;
    checks++;
    if (READY !== 1'b0 || ready_fall_at > at)
      fail("READY did not fall as PD rose or RESETB fell");
  end

  // STEPS
  // Called as PD falls or RESETB rises
  task automatic expect_ready();
    realtime limit;
    limit = $realtime + START_NS + first_high + MAX_RISES * period + 100.0;
    while (READY !== 1'b1 && $realtime < limit) #10;
    checks++;
    if (READY !== 1'b1)
      fail("READY did not rise");
  endtask

  task automatic after_rise(real fraction);
    @(posedge CLK);
    #(fraction * period);
  endtask

  task automatic after_count(int count, real fraction);
    wait (rises >= count);
    #(fraction * period);
  endtask

  task automatic use_clock(int k);
    PD = 1'b1;
    #1_000;
    first_high = first_high_ns[k];
    period = period_ns[k];
    high = high_ns[k];
  endtask

  // SCENARIOS
  task automatic check_clock(int k);
    real     freq_khz;
    realtime fell;
    freq_khz = 1.0e6 / period_ns[k];

    use_clock(k);

    scenario = $sformatf("wake from PD at %0.1f kHz", freq_khz);
    #20_000;
    PD = 1'b0;
    fell = $realtime;
    expect_ready();
    if (ready_rise_at > fell)
      $display("wake at %0.1f kHz: READY %0.4f us after PD falls, on CLK rise %0d",
               freq_khz, (ready_rise_at - fell) / 1000.0, rises);

    foreach (phases[i]) begin
      foreach (widths[j]) begin
        scenario = $sformatf("PD pulse of %0.0f ns at phase %0.2f, %0.1f kHz",
                             widths[j] * period, phases[i], freq_khz);
        after_rise(phases[i]);
        PD = 1'b1;
        #(widths[j] * period);
        PD = 1'b0;
        expect_ready();
      end
    end

    for (int count = 1; count < MAX_RISES; count++) begin
      scenario = $sformatf("PD during the count, after rise %0d, %0.1f kHz", count, freq_khz);
      PD = 1'b1;
      #1_000;
      PD = 1'b0;
      after_count(count, 0.5);
      PD = 1'b1;
      #(0.3 * period);
      PD = 1'b0;
      expect_ready();
    end

    scenario = $sformatf("long PD while READY is high, %0.1f kHz", freq_khz);
    after_rise(0.7);
    PD = 1'b1;
    #(2.5 * period);
    PD = 1'b0;
    expect_ready();

    scenario = $sformatf("RESETB pulse while READY is high, %0.1f kHz", freq_khz);
    after_rise(0.4);
    RESETB = 1'b0;
    #200;
    RESETB = 1'b1;
    expect_ready();

    scenario = $sformatf("RESETB pulse during the count, %0.1f kHz", freq_khz);
    PD = 1'b1;
    #1_000;
    PD = 1'b0;
    after_count(2, 0.5);
    RESETB = 1'b0;
    #200;
    RESETB = 1'b1;
    expect_ready();

    scenario = $sformatf("RESETB rises just before a CLK rise, %0.1f kHz", freq_khz);
    after_rise(0.2);
    RESETB = 1'b0;
    after_rise(1.0 - NEAR_NS / period);
    RESETB = 1'b1;
    expect_ready();

    scenario = $sformatf("RESETB rises just after a CLK rise, %0.1f kHz", freq_khz);
    after_rise(0.2);
    RESETB = 1'b0;
    after_rise(NEAR_NS / period);
    RESETB = 1'b1;
    expect_ready();

    scenario = $sformatf("RESETB rises after PD falls, %0.1f kHz", freq_khz);
    PD = 1'b1;
    RESETB = 1'b0;
    #5_000;
    PD = 1'b0;
    #(1.3 * period);
    RESETB = 1'b1;
    expect_ready();

    scenario = $sformatf("PD falls after RESETB rises, %0.1f kHz", freq_khz);
    PD = 1'b1;
    RESETB = 1'b0;
    #2_000;
    RESETB = 1'b1;
    #2_000;
    PD = 1'b0;
    expect_ready();
  endtask

  // RUN
  // PD and RESETB are driven from x after time zero, because a clear that is already high
  // when the flip-flops start waiting gives them no edge.
  initial begin
    for (int k = 0; k < CLOCKS; k++) begin
      first_high_ns[k] = plusarg($sformatf("clock%0d_first_high_ns", k));
      period_ns[k] = plusarg($sformatf("clock%0d_period_ns", k));
      high_ns[k] = plusarg($sformatf("clock%0d_high_ns", k));
      if (!(first_high_ns[k] > 0.0 && high_ns[k] > 0.0 && period_ns[k] > high_ns[k]))
        fail($sformatf("clock %0d has no valid timing", k));
    end
    if (failures == 0) begin
      scenario = "power-up with PD low";
      first_high = first_high_ns[0];
      period = period_ns[0];
      high = high_ns[0];
      #5;
      PD = 1'b0;
      RESETB = 1'b0;
      #(2.3 * period);
      RESETB = 1'b1;
      expect_ready();
      for (int k = 0; k < CLOCKS; k++)
        check_clock(k);
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(LIMIT_NS);
    fail("bench did not end within its simulated time");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
