// Icarus reset test of nr_ctrl that counts the samples at which READY is unknown.
`timescale 1ns/1ps

module nr_ctrl_reset_tb;

  localparam real APPLY_NS   = 5.0;       // PD and RESETB driven low
  localparam real START_NS   = 1_000.0;   // clock start after the reset is applied
  localparam real RELEASE_NS = 9_500.0;   // RESETB rises
  localparam real SAMPLE_NS  = 5.0;
  localparam real END_NS     = 70_000.0;

  logic CLK;
  logic PD;
  logic RESETB;
  logic READY;

  nr_ctrl dut (.CLK, .PD, .RESETB, .READY);

  real first_high;
  real period;
  real high;
  int  unknown = 0;
  int  samples = 0;
  bit  applied = 1'b0;

  // SAMPLING
  always #(SAMPLE_NS) if (applied) begin
    samples++;
    if ($isunknown(READY)) unknown++;
  end

  always @(READY) if (applied) begin
    #0.001;
    samples++;
    if ($isunknown(READY)) unknown++;
  end

  // BEHAVIOURAL CLOCK
  always begin
    wait (applied && PD === 1'b0);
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
    CLK = 1'b0;
  end

  // RUN
  // Every input is x until the reset is applied, as on a part whose supply is rising.
  initial begin
    if (!($value$plusargs("clock0_first_high_ns=%f", first_high)
          && $value$plusargs("clock0_period_ns=%f", period)
          && $value$plusargs("clock0_high_ns=%f", high)
          && first_high > 0.0 && high > 0.0 && period > high)) begin
      $display("no valid clock0 timing in the plusargs");
      $finish;
    end

    #(APPLY_NS);
    PD = 1'b0;
    RESETB = 1'b0;
    CLK = 1'b0;
    applied = 1'b1;

    #(RELEASE_NS - APPLY_NS);
    RESETB = 1'b1;
    #25_000;
    PD = 1'b1;
    #2_000;
    PD = 1'b0;
    #20_000;
    RESETB = 1'b0;
    #300;
    RESETB = 1'b1;

    #(END_NS - $realtime);
    $display("reset_samples = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
