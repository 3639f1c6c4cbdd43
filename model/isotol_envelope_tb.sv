// Model side of the envelope comparison: the analog chain with SETTLE and PD from the bench.
`timescale 1ns/1ps

module isotol_envelope_tb #(
  // set by the model bench; zero is refused
  parameter real    AMPLITUDE = 0.0,       // V, carrier at RFIN's source
  parameter real    PATTERN_HZ = 0.0,
  parameter real    RELEASE = 0.0,         // s, PD falls
  parameter real    SETTLE_END = 0.0,      // s, SETTLE falls
  parameter real    PATTERN_START = 0.0,   // s
  parameter integer PERIODS = 0,
  parameter real    STEP = 0.0,            // s
  parameter real    EDGE = 1.0e-6          // s, envelope edges as in the transistor run
);

  localparam real SECOND = 1.0e9;

  logic PD = 1'b1, SETTLE = 1'b1;
  logic COMP, FIRE_S, FIRE_L, BIAS_OK;
  real  CARRIER = 0.0, VDET, VAMP;

  isotol_analog #(`ISOTOL_PARAMETERS, .STEP(STEP), .NOISE(1'b0)) chain (
    .PD(PD), .SETTLE(SETTLE), .DLY_RST(1'b1), .WTRIM(5'd0), .CARRIER(CARRIER),
    .COMP(COMP), .FIRE_S(FIRE_S), .FIRE_L(FIRE_L), .BIAS_OK(BIAS_OK), .VDET(VDET), .VAMP(VAMP));

  // on-off keyed, 50% duty, trapezoid edges
  function automatic real envelope(input real time_now);
    real period = 1.0 / PATTERN_HZ, phase;
    if (time_now < PATTERN_START || time_now >= PATTERN_START + PERIODS * period) return 0.0;
    phase = time_now - PATTERN_START - $floor((time_now - PATTERN_START) / period) * period;
    if (phase < EDGE) return phase / EDGE;
    if (phase < period / 2.0) return 1.0;
    if (phase < period / 2.0 + EDGE) return 1.0 - (phase - period / 2.0) / EDGE;
    return 0.0;
  endfunction

  integer file;
  real    stop;

  initial begin
    if (AMPLITUDE <= 0.0 || PATTERN_HZ <= 0.0 || RELEASE <= 0.0 || SETTLE_END <= RELEASE
        || PATTERN_START <= SETTLE_END || PERIODS < 1 || STEP <= 0.0)
      $fatal(1, "isotol_envelope_tb: a parameter is not set");
    stop = PATTERN_START + PERIODS / PATTERN_HZ;
    file = $fopen("model_envelope.txt", "w");
    $fdisplay(file, "time v(vamp) v(comp) v(vdet)");
    #(RELEASE * SECOND) PD = 1'b0;
    #((SETTLE_END - RELEASE) * SECOND) SETTLE = 1'b0;
  end

  // half a step off the chain's own samples
  initial begin
    #(STEP * SECOND / 2.0);
    while ($realtime / SECOND < stop + STEP) begin
      CARRIER = AMPLITUDE * envelope($realtime / SECOND);
      $fdisplay(file, "%.9e %.9e %0d %.9e", $realtime / SECOND, VAMP, COMP, VDET);
      #(STEP * SECOND);
    end
    $fclose(file);
    $finish(0);
  end

endmodule
