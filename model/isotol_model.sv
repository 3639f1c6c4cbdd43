// Real-number model of the Isotol chain, around the logic's own RTL.
`timescale 1ns/1ps

module isotol_analog #(
  // DETECTOR
  parameter real DETECTOR_SQUARE,          // A/V^2, rectified current over carrier amplitude squared
  parameter real DETECTOR_KNEE,            // V, carrier amplitude where the square law bends
  parameter real DETECTOR_SLOPE,           // log-log slope of the current far above the knee
  parameter real LOAD_CONDUCTANCE,         // S, G_L: R_L with the transistors' output conductance
  parameter real CLAMP_VOLTAGE,            // V, V_C: the step where the clamp takes over
  parameter real CLAMP_WIDTH,              // V, W: the knee's width
  parameter real CLAMP_CONDUCTANCE,        // S, G_C: the clamp's conductance above V_C
  parameter real CLAMP_SQUARE,             // A/V^2, K_C: the clamp device's square law
  parameter real DRAIN_CAPACITANCE,        // F, C_D and what the drain sees
  parameter real OUTPUT_TAU,               // s, R2 with C_V and the amplifier's input
  parameter real DETECTOR_NOISE,           // A/rtHz, white, into the drain
  // AMPLIFIER
  parameter real AMPLIFIER_GAIN,           // Cin/Cf
  parameter real HIGHPASS_TAU,             // s, Rf*Cf at rest
  parameter real FEEDBACK_VOLTAGE,         // V, where the feedback element's pull saturates
  parameter real LOWPASS_TAU,              // s
  parameter real AMPLIFIER_NOISE,          // V/rtHz, white, at its input
  parameter real AMPLIFIER_REST,           // V, VAMP listening
  parameter real AMPLIFIER_HIGH,           // V, output limits
  parameter real AMPLIFIER_LOW,
  // COMPARATOR
  parameter real COMPARATOR_HYSTERESIS,    // V
  parameter real COMPARATOR_OFFSET,        // V, midpoint of the trip points
  parameter real REFERENCE_TAU,            // s, VAMP low-passed
  // DELAY CELLS
  parameter real SHORT_DELAY,              // s, DLY_RST release to FIRE_S at code 0
  parameter real LONG_DELAY,               // s, to FIRE_L at code 0
  parameter real SHORT_SPAN,               // delay at code 31 over code 0
  parameter real LONG_SPAN,
  // BIAS
  parameter real BIAS_READY,               // s, PD release to BIAS_OK
  // SIMULATION
  parameter real    STEP = 100.0e-9,       // s
  parameter integer SEED = 1,
  parameter bit     NOISE = 1'b1
) (
  input  logic       PD,
  input  logic       SETTLE,
  input  logic       DLY_RST,
  input  logic [4:0] WTRIM,
  input  real        CARRIER,              // V, 2 MHz carrier amplitude at RFIN's source
  output logic       COMP,
  output logic       FIRE_S,
  output logic       FIRE_L,
  output logic       BIAS_OK,
  output real        VDET,                 // V, VDET - VREP
  output real        VAMP
);

  localparam real SECOND = 1.0e9;          // time unit per second

  // NOISE
  // Box-Muller gives two gaussian deviates from each pair of draws.
  integer seed = SEED;
  real    spare;
  bit     spare_ready = 1'b0;

  function automatic real uniform();
    return ($unsigned($random(seed)) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    radius      = $sqrt(-2.0 * $ln(uniform()));
    angle       = 6.283185307179586 * uniform();
    spare       = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  // white noise of a given one-sided density, held for one step
  localparam real WHITE = 1.0 / $sqrt(2.0 * STEP);

  // DETECTOR
  // Rectified current: square law below the knee, slope DETECTOR_SLOPE far above it.
  function automatic real rectified(input real amplitude);
    if (amplitude <= 0.0) return 0.0;
    return DETECTOR_SQUARE * amplitude ** 2
           * (1.0 + (amplitude / DETECTOR_KNEE) ** 2) ** ((DETECTOR_SLOPE - 2.0) / 2.0);
  endfunction

  // Drain load: i = G_L v + G_C u + K_C u^2, with u = W ln(1 + exp((v - V_C)/W)) the step's
  // overdrive over the clamp voltage, so R_L below V_C and the clamp above it.
  function automatic real clamp_overdrive(input real step);
    real x;
    x = (step - CLAMP_VOLTAGE) / CLAMP_WIDTH;
    return CLAMP_WIDTH * (x > 0.0 ? x + $ln(1.0 + $exp(-x)) : $ln(1.0 + $exp(x)));
  endfunction

  function automatic real load_current(input real step);
    real u;
    u = clamp_overdrive(step);
    return LOAD_CONDUCTANCE * step + CLAMP_CONDUCTANCE * u + CLAMP_SQUARE * u * u;
  endfunction

  // di/dv, with du/dv = 1 / (1 + exp(-(v - V_C)/W))
  function automatic real load_slope(input real step);
    real x, share;
    x     = (step - CLAMP_VOLTAGE) / CLAMP_WIDTH;
    share = x > 0.0 ? 1.0 / (1.0 + $exp(-x)) : $exp(x) / (1.0 + $exp(x));
    return LOAD_CONDUCTANCE + (CLAMP_CONDUCTANCE + 2.0 * CLAMP_SQUARE * clamp_overdrive(step)) * share;
  endfunction

  real amplitude = -1.0, current = 0.0;
  real drain = 0.0;                        // V, step of the drain below the replica's
  real output_step = 0.0;                  // V, the same after R2 and C_V
  localparam real OUTPUT_DECAY = $exp(-STEP / OUTPUT_TAU);

  // AMPLIFIER
  // Cf dw/dt = -Cin du/dt - i(w) while the OTA holds INN on VREF, with w across Cf and the
  // feedback element's current i(w) = (V_F Cf / tau) (1 - exp(-w/V_F)): a leakage, saturating
  // above VREF, growing below. Beyond an output limit INN moves with the input, Cin shares the
  // charge with Cf, and w moves 1/(G+1) as far as the limitless voltage q would.
  localparam real LOWPASS_DECAY = $exp(-STEP / LOWPASS_TAU);
  localparam real HIGH_SWING    = AMPLIFIER_HIGH - AMPLIFIER_REST;
  localparam real LOW_SWING     = AMPLIFIER_LOW - AMPLIFIER_REST;
  real input_filtered = 0.0, input_previous = 0.0;
  real limitless = 0.0;                    // V, q
  real feedback = 0.0;                     // V, w, VAMP side positive

  function automatic real across(input real q);
    if (q > HIGH_SWING) return HIGH_SWING + (q - HIGH_SWING) / (AMPLIFIER_GAIN + 1.0);
    if (q < LOW_SWING)  return LOW_SWING + (q - LOW_SWING) / (AMPLIFIER_GAIN + 1.0);
    return q;
  endfunction

  // COMPARATOR
  localparam real REFERENCE_DECAY = $exp(-STEP / REFERENCE_TAU);
  real  reference = AMPLIFIER_REST;
  real  overdrive = 0.0, overdrive_previous = 0.0;
  logic decided = 1'b0;

  initial begin
    COMP = 1'b0;
    VAMP = 0.0;
    VDET = 0.0;
  end

  // SAMPLED CHAIN
  always #(STEP * SECOND) begin
    real drive, start, conductance, target, fraction, threshold;
    real growth, relaxed, rate;

    // detector: C_D dv/dt = i - i_L(v), stepped by its exponential with the load linearised where
    // the step ends, found in three passes. The clamp's conductance is up to a thousand times G_L,
    // so a step linearised where it starts would overshoot the knee (from rest at 26 uA to 142 mV at
    // a 100 ns step, 1.21 V at 1 us, where it settles at 102 mV): the first pass from below stops at V_C.
    if (CARRIER != amplitude) begin
      amplitude = CARRIER;
      current   = rectified(amplitude);
    end
    drive = PD ? 0.0 : current;
    if (NOISE && !PD) drive += DETECTOR_NOISE * WHITE * gaussian();
    start = drain;
    for (int pass = 0; pass < 3; pass++) begin
      conductance = load_slope(drain);
      target      = drain + (drive - load_current(drain)) / conductance;
      drain       = target + (start - target) * $exp(-STEP * conductance / DRAIN_CAPACITANCE);
      if (pass == 0 && start < CLAMP_VOLTAGE && drain > CLAMP_VOLTAGE) drain = CLAMP_VOLTAGE;
    end
    output_step = drain + (output_step - drain) * OUTPUT_DECAY;
    VDET        = -output_step;

    // amplifier, inverting
    input_filtered = VDET + (input_filtered - VDET) * LOWPASS_DECAY;
    if (NOISE) input_filtered += AMPLIFIER_NOISE * WHITE * gaussian() * (1.0 - LOWPASS_DECAY);
    if (PD || SETTLE)
      limitless = 0.0;
    else begin
      // the pull relaxes w towards zero at rate i'(w)/Cf, stepped linearised at w
      growth  = $exp(feedback / FEEDBACK_VOLTAGE);
      relaxed = FEEDBACK_VOLTAGE * (growth - 1.0);
      rate    = STEP / (HIGHPASS_TAU * growth);
      if (feedback > LOW_SWING && feedback < HIGH_SWING) relaxed *= 1.0 - $exp(-rate);
      else relaxed *= (AMPLIFIER_GAIN + 1.0) * (1.0 - $exp(-rate / (AMPLIFIER_GAIN + 1.0)));
      limitless -= AMPLIFIER_GAIN * (input_filtered - input_previous) + relaxed;
    end
    input_previous = input_filtered;
    feedback = across(limitless);
    if (PD) VAMP = 0.0;
    else VAMP = AMPLIFIER_REST + (feedback > HIGH_SWING ? HIGH_SWING : feedback < LOW_SWING ? LOW_SWING : feedback);

    // comparator against VAMP low-passed; SETTLE precharges the reference and parks COMP low
    if (PD || SETTLE) reference = VAMP;
    else reference = VAMP + (reference - VAMP) * REFERENCE_DECAY;
    overdrive = VAMP - reference - COMPARATOR_OFFSET;
    threshold = decided ? -COMPARATOR_HYSTERESIS / 2.0 : COMPARATOR_HYSTERESIS / 2.0;
    if (PD || SETTLE) begin
      decided = 1'b0;
      COMP   <= 1'b0;
    end else if (decided ? overdrive < threshold : overdrive > threshold) begin
      // the edge lands where the overdrive crossed, one step late
      fraction = (threshold - overdrive_previous) / (overdrive - overdrive_previous);
      fraction = fraction < 0.0 ? 0.0 : fraction > 1.0 ? 1.0 : fraction;
      decided  = ~decided;
      COMP    <= #(fraction * STEP * SECOND) decided;
    end
    overdrive_previous = overdrive;
  end

  // BIAS
  // BIAS_OK is unknown until PD is first driven, as after a power-on, so the logic's reset
  // sees a real edge.
  always @(posedge PD) begin
    disable ready;
    BIAS_OK = 1'b0;
  end

  always @(negedge PD) begin : ready
    #(BIAS_READY * SECOND);
    BIAS_OK = 1'b1;
  end

  // DELAY CELLS
  // t = k*R*C, with the threshold resistor linear in the trim code
  isotol_delay_model #(.DELAY(SHORT_DELAY), .SPAN(SHORT_SPAN)) delay_short (
    .PD(PD), .DLY_RST(DLY_RST), .WTRIM(WTRIM), .FIRE(FIRE_S));
  isotol_delay_model #(.DELAY(LONG_DELAY), .SPAN(LONG_SPAN)) delay_long (
    .PD(PD), .DLY_RST(DLY_RST), .WTRIM(WTRIM), .FIRE(FIRE_L));

endmodule


module isotol_delay_model #(
  parameter real DELAY,                    // s, at code 0
  parameter real SPAN                      // delay at code 31 over code 0
) (
  input  logic       PD,
  input  logic       DLY_RST,
  input  logic [4:0] WTRIM,
  output logic       FIRE
);

  localparam real SECOND = 1.0e9;

  function automatic real delay(input logic [4:0] code);
    return DELAY * (1.0 + code * (SPAN - 1.0) / 31.0);
  endfunction

  initial FIRE = 1'b0;

  always @(posedge PD or posedge DLY_RST) begin
    disable ramp;
    FIRE = 1'b0;
  end

  always @(negedge PD or negedge DLY_RST)
    if (!PD && !DLY_RST) begin : ramp
      #(delay(WTRIM) * SECOND);
      FIRE = 1'b1;
    end

endmodule


module isotol_model #(
  parameter real    STEP  = 100.0e-9,
  parameter integer SEED  = 1,
  parameter bit     NOISE = 1'b1
) (
  input  logic       CLK,
  input  logic       PD,
  input  logic [3:0] THR,
  input  logic       TRIM,
  input  logic [4:0] WTRIM,
  input  real        CARRIER,
  output logic       WAKE
);

  logic SETTLE, DLY_RST, COMP, FIRE_S, FIRE_L, BIAS_OK;
  real  VDET, VAMP;

  isotol_analog #(`ISOTOL_PARAMETERS, .STEP(STEP), .SEED(SEED), .NOISE(NOISE)) analog (
    .PD(PD), .SETTLE(SETTLE), .DLY_RST(DLY_RST), .WTRIM(WTRIM), .CARRIER(CARRIER),
    .COMP(COMP), .FIRE_S(FIRE_S), .FIRE_L(FIRE_L), .BIAS_OK(BIAS_OK), .VDET(VDET), .VAMP(VAMP));

  isotol_logic logic_block (
    .CLK(CLK), .PD(PD), .BIAS_OK(BIAS_OK),
    .THR0(THR[0]), .THR1(THR[1]), .THR2(THR[2]), .THR3(THR[3]),
    .TRIM(TRIM), .COMP(COMP), .FIRE_S(FIRE_S), .FIRE_L(FIRE_L),
    .WAKE(WAKE), .SETTLE(SETTLE), .DLY_RST(DLY_RST));

endmodule
