// Self-checking bench of isotol_logic, for the RTL and for the synthesised gate netlist.
`timescale 1ns/1ps

module isotol_logic_tb;

  // TIMING
  localparam realtime CLOCK_PERIOD   = 1.0e9 / 256.0e3;
  localparam realtime SHORT_DELAY    = 35.0e3;
  localparam realtime LONG_DELAY     = 101.0e3;
  localparam realtime PATTERN_PERIOD = 1.0e9 / 14.0e3;
  localparam realtime PATTERN_START  = 300.0e3;
  localparam int      SETTLE_CLOCKS  = 34;

  // DUT
  logic       CLK     = 1'b0;
  logic       PD      = 1'b0;
  logic       BIAS_OK = 1'b0;
  logic       TRIM    = 1'b0;
  logic       COMP    = 1'b0;
  logic       FIRE_S  = 1'b0;
  logic       FIRE_L  = 1'b0;
  logic [3:0] threshold = 4'd3;
  wire        WAKE, SETTLE, DLY_RST;

  isotol_logic dut (
    .CLK(CLK), .PD(PD), .BIAS_OK(BIAS_OK),
    .THR0(threshold[0]), .THR1(threshold[1]), .THR2(threshold[2]), .THR3(threshold[3]),
    .TRIM(TRIM), .COMP(COMP), .FIRE_S(FIRE_S), .FIRE_L(FIRE_L),
    .WAKE(WAKE), .SETTLE(SETTLE), .DLY_RST(DLY_RST)
  );

  always #(CLOCK_PERIOD / 2.0) CLK = ~CLK;

  // DELAY CELLS
  // FIRE low while DLY_RST is high, high SHORT_DELAY and LONG_DELAY after DLY_RST falls
  always begin : delay_cells
    FIRE_S = 1'b0;
    FIRE_L = 1'b0;
    wait (DLY_RST === 1'b0);
    fork : ramp
      begin
        #(SHORT_DELAY) FIRE_S = 1'b1;
        #(LONG_DELAY - SHORT_DELAY) FIRE_L = 1'b1;
        @(DLY_RST);
      end
      @(DLY_RST);
    join_any
    disable ramp;
  end

  // MONITORS
  int      failures  = 0;
  int      unknowns  = 0;
  int      unknowns_total = 0;
  bit      watching  = 1'b0;
  bit      woke      = 1'b0;
  realtime wake_time = 0.0;
  realtime release_time = 0.0;

  // an X or Z on any output makes the reduction X
  function automatic bit outputs_unknown();
    return (^{WAKE, SETTLE, DLY_RST}) === 1'bx;
  endfunction

  // watched from 1 ps: the reset that PD or BIAS_OK holds must define every output at once
  always @(WAKE or SETTLE or DLY_RST)
    if (watching && outputs_unknown()) begin
      unknowns++;
      unknowns_total++;
    end

  always @(posedge WAKE)
    if (!TRIM && !woke) begin
      woke      = 1'b1;
      wake_time = $realtime;
    end

  // restart pulses after the release
  int      pulses = 0;
  realtime pulses_from = 0.0;
  bit      silence = 1'b0;
  realtime pulse_rise = 0.0, pulse_min = 0.0, pulse_max = 0.0;
  realtime fire_long_rise = 0.0;
  realtime restart_lag_min = 0.0, restart_lag_max = 0.0;
  always @(posedge DLY_RST) begin
    pulse_rise = $realtime;
    if ((TRIM || silence) && pulse_rise > pulses_from) begin
      if (pulses == 0 || $realtime - fire_long_rise < restart_lag_min) restart_lag_min = $realtime - fire_long_rise;
      if (pulses == 0 || $realtime - fire_long_rise > restart_lag_max) restart_lag_max = $realtime - fire_long_rise;
    end
  end
  always @(negedge DLY_RST)
    if (pulse_rise > pulses_from) begin
      if (pulses == 0 || $realtime - pulse_rise < pulse_min) pulse_min = $realtime - pulse_rise;
      if (pulses == 0 || $realtime - pulse_rise > pulse_max) pulse_max = $realtime - pulse_rise;
      pulses++;
    end
  always @(posedge FIRE_L) fire_long_rise = $realtime;

  // WAKE follows FIRE_L in TRIM, and its low time is the one a tester measures
  int      trim_mismatches = 0;
  realtime wake_fall = 0.0, wake_low_min = 0.0, wake_low_max = 0.0;
  int      wake_lows = 0;
  always @(FIRE_L or WAKE or TRIM)
    if (TRIM && watching) #1 if (WAKE !== FIRE_L) trim_mismatches++;
  always @(negedge WAKE) wake_fall = $realtime;
  always @(posedge WAKE)
    if (TRIM && SETTLE === 1'b0 && wake_fall > release_time) begin
      if (wake_lows == 0 || $realtime - wake_fall < wake_low_min) wake_low_min = $realtime - wake_fall;
      if (wake_lows == 0 || $realtime - wake_fall > wake_low_max) wake_low_max = $realtime - wake_fall;
      wake_lows++;
    end

  // CHECKS
  `include "check.svh"

  task automatic clear_monitors();
    unknowns        = 0;
    woke            = 1'b0;
    pulses          = 0;
    trim_mismatches = 0;
    wake_lows       = 0;
  endtask

  // SETTLE length in clocks from the release, with DLY_RST held high throughout
  task automatic expect_settle(input string name);
    int  clocks = 0;
    bit  held   = 1'b1;
    while (SETTLE === 1'b1 && clocks < 4 * SETTLE_CLOCKS) begin
      @(negedge CLK);
      #10;
      clocks++;
      if (SETTLE === 1'b1 && DLY_RST !== 1'b1) held = 1'b0;
    end
    check(clocks == SETTLE_CLOCKS && SETTLE === 1'b0,
          {name, ": SETTLE length"},
          $sformatf("%0d clocks from the release, %0d expected (2 synchroniser + 32)", clocks, SETTLE_CLOCKS));
    check(held && DLY_RST === 1'b0, {name, ": DLY_RST held through SETTLE, released with it"}, "");
  endtask

  // power-down, then release with CLK high so that the first gated clock comes half a period later
  task automatic leave_power_down(input logic [3:0] thr, input bit trim, input string name);
    PD = 1'b1;
    #(20.0e3);
    check(WAKE === (TRIM ? FIRE_L : 1'b0) && SETTLE === 1'b1 && DLY_RST === 1'b1,
          {name, ": outputs in power-down"},
          $sformatf("WAKE %b SETTLE %b DLY_RST %b", WAKE, SETTLE, DLY_RST));
    threshold = thr;
    TRIM      = trim;
    COMP      = 1'b0;
    clear_monitors();
    @(posedge CLK);
    #100;
    PD = 1'b0;
    release_time = $realtime;
    pulses_from  = release_time;
  endtask

  task automatic power_up(input logic [3:0] thr, input bit trim, input string name);
    leave_power_down(thr, trim, name);
    expect_settle(name);
  endtask

  task automatic wait_until(input realtime t);
    if (t > $realtime) #(t - $realtime);
  endtask

  // COMP follows an on-off-keyed envelope of 50% duty, starting with its on half
  task automatic envelope(input real frequency, input int periods);
    realtime half = 0.5e9 / frequency;
    repeat (periods) begin
      COMP = 1'b1;
      #(half);
      COMP = 1'b0;
      #(half);
    end
  endtask

  // COMP toggling at a rate near the clock
  task automatic toggling(input real frequency, input realtime duration);
    realtime half = 0.5e9 / frequency;
    realtime stop = $realtime + duration;
    while ($realtime < stop) begin
      COMP = ~COMP;
      #(half);
    end
    COMP = 1'b0;
  endtask

  task automatic expect_no_unknowns(input string name);
    check(unknowns == 0, {name, ": no X or Z on WAKE, SETTLE, DLY_RST"},
          $sformatf("%0d unknown values", unknowns));
  endtask

  // WAKE within THR and THR + 1 pattern periods of the pattern's start
  task automatic expect_wake(input string name, input realtime start, input int thr);
    real periods = (wake_time - start) / PATTERN_PERIOD;
    if (woke)
      check(periods >= thr && periods <= thr + 1, {name, ": WAKE"},
            $sformatf("after %.2f periods (%.1f us), %0d to %0d allowed",
                      periods, (wake_time - start) / 1.0e3, thr, thr + 1));
    else
      check(1'b0, {name, ": WAKE"}, "never rose");
  endtask

  task automatic expect_quiet(input string name);
    #(200.0e3);
    check(!woke && WAKE === 1'b0, {name, ": never wakes"},
          woke ? $sformatf("woke at %.1f us", (wake_time - release_time) / 1.0e3) : "");
  endtask

  task automatic reject_envelope(input string name, input real frequency, input int periods,
                                 input logic [3:0] thr);
    power_up(thr, 1'b0, name);
    wait_until(release_time + PATTERN_START);
    envelope(frequency, periods);
    expect_quiet(name);
    expect_no_unknowns(name);
  endtask

  task automatic reject_toggling(input string name, input real frequency, input logic [3:0] thr);
    power_up(thr, 1'b0, name);
    wait_until(release_time + PATTERN_START);
    toggling(frequency, 2.0e6);
    expect_quiet(name);
    expect_no_unknowns(name);
  endtask

  // BIAS_OK rises just after a clock edge; SETTLE then runs its full length
  task automatic release_bias(input string name);
    @(posedge CLK);
    #100;
    BIAS_OK = 1'b1;
    release_time = $realtime;
    pulses_from  = release_time;
    expect_settle(name);
    expect_no_unknowns(name);
  endtask

  // DR1: COMP rests high after a false edge; the pattern's first edge is then its falling one
  task automatic pattern_after_resting_high(input string name);
    realtime start;
    COMP = 1'b1;
    #(200.0e3);
    start = $realtime;
    #(PATTERN_PERIOD / 2.0);
    COMP = 1'b0;
    #(PATTERN_PERIOD / 2.0);
    envelope(14.0e3, 5);
    expect_wake(name, start, 3);
    expect_no_unknowns(name);
  endtask

  // CASES
  realtime start;
  initial begin
    // power-on with PD low: the bias holds the reset until BIAS_OK
    #0.001;
    watching = 1'b1;
    check(!outputs_unknown() && WAKE === 1'b0 && SETTLE === 1'b1 && DLY_RST === 1'b1,
          "power-on: outputs defined in reset at 1 ps",
          $sformatf("WAKE %b SETTLE %b DLY_RST %b", WAKE, SETTLE, DLY_RST));
    release_bias("power-on");

    // COMP edges during SETTLE are ignored
    leave_power_down(4'd3, 1'b0, "settle");
    fork
      expect_settle("settle");
      begin
        #(20.0e3);
        envelope(14.0e3, 1);
      end
    join
    pulses = 0;
    #(60.0e3);
    check(pulses == 0 && DLY_RST === 1'b0, "settle: COMP ignored during SETTLE",
          $sformatf("%0d restarts after SETTLE", pulses));

    // the 14 kHz pattern
    power_up(4'd3, 1'b0, "pattern 14 kHz");
    wait_until(release_time + PATTERN_START);
    start = $realtime;
    pulses_from = start;
    pulses = 0;
    envelope(14.0e3, 6);
    expect_wake("pattern 14 kHz", start, 3);
    check(pulses == 4 && pulse_min > CLOCK_PERIOD - 1.0 && pulse_max < CLOCK_PERIOD + 1.0,
          "pattern 14 kHz: DLY_RST pulses one clock wide, at the latch and each counted edge",
          $sformatf("%0d pulses (4 expected), %.1f to %.1f ns", pulses, pulse_min, pulse_max));
    #(1.0e6);
    check(WAKE === 1'b1, "pattern 14 kHz: WAKE held in silence", "1 ms after the pattern");
    PD = 1'b1;
    #10;
    check(WAKE === 1'b0 && SETTLE === 1'b1 && DLY_RST === 1'b1, "pattern 14 kHz: PD clears WAKE at once", "");
    expect_no_unknowns("pattern 14 kHz");

    // brown-out after a wake reruns SETTLE
    power_up(4'd3, 1'b0, "brown-out");
    wait_until(release_time + PATTERN_START);
    envelope(14.0e3, 5);
    #(10.0e3);
    BIAS_OK = 1'b0;
    #10;
    check(woke && WAKE === 1'b0 && SETTLE === 1'b1 && DLY_RST === 1'b1,
          "brown-out: reset at once", $sformatf("woke %b, then WAKE %b SETTLE %b DLY_RST %b",
                                                woke, WAKE, SETTLE, DLY_RST));
    #(2.0e3);
    release_bias("brown-out");

    // envelopes outside the window and toggling near the clock
    reject_envelope("reject 6 kHz, THR 3", 6.0e3, 12, 4'd3);
    reject_envelope("reject 32 kHz, THR 3", 32.0e3, 40, 4'd3);
    reject_toggling("reject 242 kHz, THR 3", 242.0e3, 4'd3);
    reject_toggling("reject 270 kHz, THR 3", 270.0e3, 4'd3);
    reject_envelope("reject 6 kHz, THR 1", 6.0e3, 12, 4'd1);
    reject_envelope("reject 32 kHz, THR 1", 32.0e3, 40, 4'd1);
    reject_toggling("reject 242 kHz, THR 1", 242.0e3, 4'd1);
    reject_toggling("reject 270 kHz, THR 1", 270.0e3, 4'd1);

    // window: well inside its long side, and just outside its short side
    power_up(4'd3, 1'b0, "window 10 kHz");
    wait_until(release_time + PATTERN_START);
    start = $realtime;
    envelope(10.0e3, 5);
    if (woke) check(1'b1, "window 10 kHz: WAKE", $sformatf("after %.1f us", (wake_time - start) / 1.0e3));
    else      check(1'b0, "window 10 kHz: WAKE", "never rose");
    expect_no_unknowns("window 10 kHz");
    reject_envelope("window 25 kHz", 25.0e3, 20, 4'd3);

    // DR1: a false edge leaves COMP resting high
    power_up(4'd3, 1'b0, "COMP resting high");
    wait_until(release_time + PATTERN_START);
    pattern_after_resting_high("COMP resting high");

    // DR1: the pattern right after an interferer burst
    power_up(4'd3, 1'b0, "pattern after burst");
    wait_until(release_time + PATTERN_START);
    envelope(32.0e3, 5);
    start = $realtime;
    envelope(14.0e3, 6);
    expect_wake("pattern after burst", start, 3);
    expect_no_unknowns("pattern after burst");

    // DR1: the burst's false edge 280 us later leaves COMP high, then silence and the pattern
    power_up(4'd3, 1'b0, "pattern after burst and false edge");
    wait_until(release_time + PATTERN_START);
    envelope(32.0e3, 5);
    #(280.0e3);
    pattern_after_resting_high("pattern after burst and false edge");

    // R3-6: in silence each synchronised FIRE_L restarts the ramps; the pattern after it still wakes
    power_up(4'd3, 1'b0, "silence");
    silence = 1'b1;
    pulses_from = $realtime;
    pulses = 0;
    #(1.2e6);
    silence = 1'b0;
    check(pulses >= 9 && pulse_min > CLOCK_PERIOD - 1.0 && pulse_max < CLOCK_PERIOD + 1.0,
          "silence: DLY_RST restarts the ramps, one clock wide",
          $sformatf("%0d pulses in 1.2 ms (9 or more expected), %.1f to %.1f ns", pulses, pulse_min, pulse_max));
    check(restart_lag_min >= 2.0 * CLOCK_PERIOD && restart_lag_max <= 3.0 * CLOCK_PERIOD,
          "silence: DLY_RST 2 to 3 clocks after FIRE_L",
          $sformatf("%.2f to %.2f clocks", restart_lag_min / CLOCK_PERIOD, restart_lag_max / CLOCK_PERIOD));
    check(!woke && WAKE === 1'b0, "silence: never wakes", "");
    start = $realtime;
    envelope(14.0e3, 6);
    expect_wake("silence, then pattern", start, 3);
    expect_no_unknowns("silence");

    // THR = 0 disables WAKE
    reject_envelope("THR 0", 14.0e3, 20, 4'd0);

    // TRIM: the ramps free-run and WAKE shows FIRE_L; the pattern must not matter
    power_up(4'd3, 1'b1, "trim");
    start = $realtime;
    fork
      envelope(14.0e3, 17);
      #(1.2e6);
    join
    check(trim_mismatches == 0, "trim: WAKE shows FIRE_L", $sformatf("%0d mismatches", trim_mismatches));
    check(pulses >= 9 && pulse_min > CLOCK_PERIOD - 1.0 && pulse_max < CLOCK_PERIOD + 1.0,
          "trim: DLY_RST free-runs, one clock wide",
          $sformatf("%0d pulses in 1.2 ms, %.1f to %.1f ns", pulses, pulse_min, pulse_max));
    check(restart_lag_min >= 2.0 * CLOCK_PERIOD && restart_lag_max <= 3.0 * CLOCK_PERIOD,
          "trim: DLY_RST 2 to 3 clocks after FIRE_L",
          $sformatf("%.2f to %.2f clocks", restart_lag_min / CLOCK_PERIOD, restart_lag_max / CLOCK_PERIOD));
    check(wake_lows >= 8 && wake_low_min > LONG_DELAY + CLOCK_PERIOD - 1.0
                         && wake_low_max < LONG_DELAY + CLOCK_PERIOD + 1.0,
          "trim: WAKE low for the long delay plus one clock",
          $sformatf("%0d lows, %.1f to %.1f us", wake_lows, wake_low_min / 1.0e3, wake_low_max / 1.0e3));
    TRIM = 1'b0;
    #(100.0e3);
    check(!woke && WAKE === 1'b0, "trim: WAKE low once TRIM falls", "");
    expect_no_unknowns("trim");

    check(unknowns_total == 0, "reset test: no X or Z on any output from 1 ps to the end",
          $sformatf("%0d unknown values", unknowns_total));

    // a miss is a figure (failures = N below), not a crash: the bench ends normally
    $finish(0);
  end

  final $display("failures = %0d", failures);

endmodule
