// Long model record of random envelopes: counts the wake-ups that they cause.
`timescale 1ns/1ps

module isotol_record_tb #(
  // set by the bench; the defaults are refused
  parameter real    AMPLITUDE = -1.0,      // V, carrier at RFIN's source, zero for silence
  parameter real    LENGTH = 0.0,          // s, record
  parameter integer THRESHOLD = 0,
  parameter integer CODE = -1,             // WTRIM
  parameter real    STEP = 0.0,            // s, model step
  parameter integer SEED = 1,
  parameter real    LOWEST_HZ = 5.0e3,
  parameter real    HIGHEST_HZ = 50.0e3
);

  localparam real SECOND       = 1.0e9;
  localparam real CLOCK_PERIOD = 1.0 / 256.0e3;
  localparam real RELEASE      = 10.0e-6;  // s, PD falls
  localparam real QUIET        = 300.0e-6; // s, from a release to the first envelope
  localparam real RESET        = 20.0e-6;  // s, PD pulse after a wake-up

  logic CLK = 1'b0, PD, WAKE;
  real  CARRIER = 0.0;

  isotol_model #(.STEP(STEP), .SEED(SEED)) chain (
    .CLK(CLK), .PD(PD), .THR(THRESHOLD[3:0]), .TRIM(1'b0), .WTRIM(CODE[4:0]), .CARRIER(CARRIER), .WAKE(WAKE));

  always #(CLOCK_PERIOD * SECOND / 2.0) CLK = ~CLK;

  // ENVELOPES
  // Every period draws its own frequency, uniform over the band, at 50% duty.
  integer envelope_seed = SEED + 7919;
  integer periods = 0;

  function automatic real period();
    real share = ($unsigned($random(envelope_seed)) + 0.5) / 4294967296.0;
    return 1.0 / (LOWEST_HZ + share * (HIGHEST_HZ - LOWEST_HZ));
  endfunction

  initial begin
    real length;
    #((RELEASE + QUIET) * SECOND);
    forever begin
      length = period();
      CARRIER = AMPLITUDE;
      #(length * SECOND / 2.0);
      CARRIER = 0.0;
      #(length * SECOND / 2.0);
      periods++;
    end
  end

  // WAKE-UPS
  // Each one is counted, then PD clears it and the chain settles again under the envelopes.
  integer false_wakes = 0;
  integer comp_edges = 0;

  always @(posedge chain.COMP) comp_edges++;

  // power-on with PD asserted, then its release
  initial begin
    #1 PD = 1'b1;
    #(RELEASE * SECOND - 1.0) PD = 1'b0;
    forever begin
      @(posedge WAKE);
      false_wakes++;
      $display("wake at %.6f s", $realtime / SECOND);
      PD = 1'b1;
      #(RESET * SECOND) PD = 1'b0;
    end
  end

  initial begin
    if (AMPLITUDE < 0.0 || LENGTH <= 0.0 || THRESHOLD < 1 || THRESHOLD > 15 || CODE < 0 || CODE > 31 || STEP <= 0.0)
      $fatal(1, "isotol_record_tb: a parameter is not set");
    #(LENGTH * SECOND);
    if ((^{WAKE, chain.SETTLE, chain.DLY_RST}) === 1'bx) $display("ERROR: unknown logic output at the end");
    $display("record_s = %.6f", $realtime / SECOND);
    $display("envelope_periods = %0d", periods);
    $display("comp_rises = %0d", comp_edges);
    $display("false_wakes = %0d", false_wakes);
    $finish(0);
  end

endmodule
