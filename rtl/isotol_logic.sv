// Isotol wake-up logic: settle sequencer, envelope period filter and delay-cell restarts.
module isotol_logic (
  input  logic CLK,
  input  logic PD,
  input  logic BIAS_OK,
  input  logic THR0,
  input  logic THR1,
  input  logic THR2,
  input  logic THR3,
  input  logic TRIM,
  input  logic COMP,
  input  logic FIRE_S,
  input  logic FIRE_L,
  output logic WAKE,
  output logic SETTLE,
  output logic DLY_RST
);

  // STATES
  // Encoded so that SETTLE, decoded from both bits, never glitches: no transition passes
  // through SETTLING, and listening never moves between RISING and FALLING directly.
  localparam logic [1:0] SILENT   = 2'b00;
  localparam logic [1:0] RISING   = 2'b01;
  localparam logic [1:0] FALLING  = 2'b10;
  localparam logic [1:0] SETTLING = 2'b11;

  logic [3:0] threshold;
  assign threshold = {THR3, THR2, THR1, THR0};

  // CLOCK GATE
  // Kept as a kit cell: a running CLK then moves no gate inside in power-down.
  logic clock;
  (* keep *) sg13g2_nor2_1 clock_gate (.Y(clock), .A(CLK), .B(PD));

  // RESET
  // Asserted at once on PD or a brown-out, released on the second clock.
  logic reset_async_n;
  logic [1:0] reset_sync;
  logic reset_n;
  assign reset_async_n = BIAS_OK & ~PD;

  always_ff @(posedge clock or negedge reset_async_n)
    if (!reset_async_n) reset_sync <= 2'b00;
    else                reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // state and shared counter
  // After SETTLE the counter's low bits hold the periods still needed; its top bit, free
  // then, holds WAKE until a reset. It is zero when SETTLE falls, so WAKE cannot glitch.
  logic [1:0] state, state_next;
  logic [4:0] count, count_next;
  logic       restart_next;
  logic       wake_flag;
  logic       settling, woken;

  assign settling = state == SETTLING;
  assign woken    = count[4] & ~settling;
  assign SETTLE   = settling;

  // COMP EDGE CAPTURE
  // One toggle a polarity, clocked by COMP itself, so that no edge is lost between clocks.
  logic toggle_reset_n;
  logic rise_toggle, fall_toggle;
  assign toggle_reset_n = ~settling;

  always_ff @(posedge COMP or negedge toggle_reset_n)
    if (!toggle_reset_n) rise_toggle <= 1'b0;
    else                 rise_toggle <= ~rise_toggle;

  always_ff @(negedge COMP or negedge toggle_reset_n)
    if (!toggle_reset_n) fall_toggle <= 1'b0;
    else                 fall_toggle <= ~fall_toggle;

  // two synchroniser stages and the previous value
  logic [2:0] rise_sync, fall_sync;
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      rise_sync <= 3'b000;
      fall_sync <= 3'b000;
    end else begin
      rise_sync <= {rise_sync[1:0], rise_toggle};
      fall_sync <= {fall_sync[1:0], fall_toggle};
    end

  logic rise, fall, both;
  assign rise = rise_sync[2] ^ rise_sync[1];
  assign fall = fall_sync[2] ^ fall_sync[1];
  assign both = rise & fall;

  // DELAY-CELL SYNCHRONISERS
  // Cleared while DLY_RST is high, so the previous ramp is never seen after a restart.
  logic [1:0] short_sync, long_sync;
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      short_sync <= 2'b00;
      long_sync  <= 2'b00;
    end else if (DLY_RST) begin
      short_sync <= 2'b00;
      long_sync  <= 2'b00;
    end else begin
      short_sync <= {short_sync[0], FIRE_S};
      long_sync  <= {long_sync[0], FIRE_L};
    end

  // In the restart clock they still hold the previous ramp: an edge there is early.
  logic short_done, long_done, in_window, locked_edge;
  assign short_done  = short_sync[1] & ~DLY_RST;
  assign long_done   = long_sync[1] & ~DLY_RST;
  assign in_window   = short_done & ~long_done;
  assign locked_edge = (state == RISING) ? rise : fall;

  // SEQUENCER
  // The counter counts the SETTLE clocks down from zero, then the periods still needed for WAKE.
  logic load, step;
  always_comb begin
    state_next   = state;
    restart_next = 1'b0;
    load         = 1'b0;
    step         = 1'b0;
    if (settling) begin
      step = 1'b1;
      if (count == 5'd1) state_next = SILENT;
    end else if (TRIM) begin
      // ramps free-run: each synchronised FIRE_L restarts them for one clock
      state_next   = SILENT;
      restart_next = long_done;
    end else if (woken) begin
      // nothing more to do until a reset
    end else if (state == SILENT) begin
      // first edge after silence: latch its polarity and restart, no count
      if (rise ^ fall) begin
        state_next   = rise ? RISING : FALLING;
        restart_next = 1'b1;
        load         = 1'b1;
      end else begin
        // no edge: each synchronised FIRE_L restarts the ramps, so they never idle at the rail
        restart_next = long_done;
      end
    end else if (both | locked_edge) begin
      // both polarities in one clock: envelope faster than the clock, out of window
      restart_next = 1'b1;
      if (both | ~in_window) load = 1'b1;
      else                   step = count[3:0] != 4'd0;
    end else if (long_done) begin
      // period too long: the next edge latches the polarity again
      state_next = SILENT;
    end
  end

  // a zero threshold loads zero and never steps, so it never wakes
  assign wake_flag  = step & ~settling & (count[3:0] == 4'd1);
  assign count_next = load ? {1'b0, threshold} : (count - {4'd0, step}) | {wake_flag, 4'd0};

  // STATE FLOPS
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state   <= SETTLING;
      count   <= 5'd0;
      DLY_RST <= 1'b1;
    end else begin
      state   <= state_next;
      count   <= count_next;
      DLY_RST <= (settling & (count != 5'd1)) | restart_next;
    end

  // TRIM shows the long delay on WAKE, unclocked, for the tester's timer. A kit mux is
  // kept: merged into other gates, a change of TRIM with both inputs low could glitch WAKE.
  (* keep *) sg13g2_mux2_1 wake_select (.X(WAKE), .A0(woken), .A1(FIRE_L), .S(TRIM));

endmodule
