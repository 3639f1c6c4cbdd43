// Self-checking bench of isotol_logic driven by the real-number model of the chain.
`timescale 1ns/1ps

module isotol_model_tb;

  localparam real SECOND         = 1.0e9;
  localparam real CLOCK_PERIOD   = 1.0e9 / 256.0e3;
  localparam real PATTERN_START  = 300.0e3;             // ns after the release
  localparam real STEP           = 250.0e-9;            // s, model step
  localparam int  CODE           = `ISOTOL_TRIM_CODE;
  localparam real CARRIER_40DBM  = `ISOTOL_CARRIER_M40DBM;

  // DUT
  logic       CLK = 1'b0;
  logic       PD;
  logic       TRIM = 1'b0;
  logic [3:0] threshold = 4'd3;
  real        CARRIER = 0.0;
  wire        WAKE;

  isotol_model #(.STEP(STEP), .SEED(1)) chain (
    .CLK(CLK), .PD(PD), .THR(threshold), .TRIM(TRIM), .WTRIM(CODE[4:0]), .CARRIER(CARRIER), .WAKE(WAKE));

  always #(CLOCK_PERIOD / 2.0) CLK = ~CLK;

  // MONITORS
  int      failures = 0;
  int      unknowns = 0;
  bit      woke     = 1'b0;
  realtime wake_time = 0.0;
  realtime release_time = 0.0;

  always @(WAKE or chain.SETTLE or chain.DLY_RST)
    if ((^{WAKE, chain.SETTLE, chain.DLY_RST}) === 1'bx && $realtime > 1.0e3) unknowns++;

  always @(posedge WAKE)
    if (!TRIM && !woke) begin
      woke      = 1'b1;
      wake_time = $realtime;
    end

  // WAKE's low times in TRIM mode, which a tester reads as the long delay
  realtime wake_fall = 0.0, wake_low_min = 0.0, wake_low_max = 0.0;
  int      wake_lows = 0;
  always @(negedge WAKE) wake_fall = $realtime;
  always @(posedge WAKE)
    if (TRIM && chain.SETTLE === 1'b0 && wake_fall > release_time) begin
      if (wake_lows == 0 || $realtime - wake_fall < wake_low_min) wake_low_min = $realtime - wake_fall;
      if (wake_lows == 0 || $realtime - wake_fall > wake_low_max) wake_low_max = $realtime - wake_fall;
      wake_lows++;
    end

  // CHECKS
  `include "check.svh"

  task automatic power_up(input logic [3:0] thr, input bit trim);
    CARRIER = 0.0;
    PD      = 1'b1;
    #(20.0e3);
    threshold = thr;
    TRIM      = trim;
    woke      = 1'b0;
    unknowns  = 0;
    wake_lows = 0;
    PD        = 1'b0;
    release_time = $realtime;
  endtask

  // on-off keyed carrier, 50% duty, on half first
  task automatic envelope(input real frequency, input int periods, input real amplitude);
    realtime half = 0.5e9 / frequency;
    repeat (periods) begin
      CARRIER = amplitude;
      #(half);
      CARRIER = 0.0;
      #(half);
    end
  endtask

  task automatic accept(input string name, input real frequency, input logic [3:0] thr);
    realtime start;
    real     periods;
    power_up(thr, 1'b0);
    #(PATTERN_START);
    start = $realtime;
    envelope(frequency, thr + 3, CARRIER_40DBM);
    periods = (wake_time - start) * frequency / 1.0e9;
    if (woke)
      check(periods >= thr && periods <= thr + 1, name,
            $sformatf("WAKE after %.2f periods, %0d to %0d allowed", periods, thr, thr + 1));
    else
      check(1'b0, name, "WAKE never rose");
    check(unknowns == 0, {name, ": no X or Z"}, $sformatf("%0d unknown values", unknowns));
  endtask

  task automatic reject(input string name, input real frequency, input int periods, input logic [3:0] thr);
    power_up(thr, 1'b0);
    #(PATTERN_START);
    envelope(frequency, periods, CARRIER_40DBM);
    #(200.0e3);
    if (woke) check(1'b0, name, $sformatf("woke %.1f us after the release", (wake_time - release_time) / 1.0e3));
    else      check(WAKE === 1'b0, name, "never woke");
    check(unknowns == 0, {name, ": no X or Z"}, $sformatf("%0d unknown values", unknowns));
  endtask

  // CASES
  realtime start, settle_end;
  real     periods, expected;
  initial begin
    // power-on with PD asserted
    #1 PD = 1'b1;
    #(30.0e3);

    // window, THR = 3
    accept("accept 13 kHz, THR 3", 13.0e3, 4'd3);
    accept("accept 14 kHz, THR 3", 14.0e3, 4'd3);
    accept("accept 15 kHz, THR 3", 15.0e3, 4'd3);
    reject("reject 6 kHz, THR 3", 6.0e3, 12, 4'd3);
    reject("reject 32 kHz, THR 3", 32.0e3, 40, 4'd3);

    // thresholds
    accept("accept 14 kHz, THR 1", 14.0e3, 4'd1);
    accept("accept 14 kHz, THR 15", 14.0e3, 4'd15);
    reject("reject 6 kHz, THR 1", 6.0e3, 12, 4'd1);
    reject("reject 32 kHz, THR 1", 32.0e3, 40, 4'd1);
    reject("THR 0 disables WAKE", 14.0e3, 20, 4'd0);

    // PD in mid-pattern: WAKE stays low, and the chain wakes again once it has settled
    power_up(4'd3, 1'b0);
    #(PATTERN_START);
    fork
      envelope(14.0e3, 14, CARRIER_40DBM);
      begin
        #(2.5e9 / 14.0e3);
        PD = 1'b1;
        #(1.0e3);
        check(WAKE === 1'b0 && chain.SETTLE === 1'b1 && chain.DLY_RST === 1'b1, "PD mid-pattern: reset at once",
              $sformatf("WAKE %b SETTLE %b DLY_RST %b", WAKE, chain.SETTLE, chain.DLY_RST));
        #(30.0e3);
        woke = 1'b0;
        PD = 1'b0;
        release_time = $realtime;
        @(negedge chain.SETTLE);
        settle_end = $realtime;
      end
    join
    periods = (wake_time - settle_end) * 14.0e3 / 1.0e9;
    if (woke) check(periods > 3.0 && periods <= 5.0, "PD mid-pattern: wakes again after SETTLE",
                    $sformatf("WAKE %.2f periods after SETTLE fell, 3 to 5 allowed", periods));
    else      check(1'b0, "PD mid-pattern: wakes again after SETTLE", "WAKE never rose");
    check(unknowns == 0, "PD mid-pattern: no X or Z", $sformatf("%0d unknown values", unknowns));

    // TRIM: WAKE shows FIRE_L, low for the long delay at the code and the restart clock
    power_up(4'd3, 1'b1);
    fork
      begin
        #(PATTERN_START);
        envelope(14.0e3, 12, CARRIER_40DBM);
      end
      #(1.2e6);
    join
    expected = chain.analog.LONG_DELAY * (1.0 + CODE * (chain.analog.LONG_SPAN - 1.0) / 31.0) * SECOND + CLOCK_PERIOD;
    check(wake_lows >= 8 && wake_low_min > expected - 1.0 && wake_low_max < expected + 1.0, "trim: WAKE low for the long delay",
          $sformatf("%0d lows, %.2f to %.2f us, %.2f expected", wake_lows, wake_low_min / 1.0e3, wake_low_max / 1.0e3,
                    expected / 1.0e3));
    TRIM = 1'b0;
    #(100.0e3);
    check(!woke && WAKE === 1'b0, "trim: WAKE low once TRIM falls", "");

    // a miss is a figure (failures = N below), not a crash: the bench ends normally
    $finish(0);
  end

  final $display("failures = %0d", failures);

endmodule
