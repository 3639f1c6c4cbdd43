// Gate netlist of isotol_logic with scalar ports in a fixed order, for ngspice's d_cosim.
`timescale 1ns/1ps

// d_cosim maps the nodes of a vector port to its bits from the most significant down, so every
// port is a scalar here: the bracketed node lists in the SPICE instance follow this port order.
module isotol_logic_cosim (
  input  wire CLK,
  input  wire PD,
  input  wire BIAS_OK,
  input  wire THR0,
  input  wire THR1,
  input  wire THR2,
  input  wire THR3,
  input  wire TRIM,
  input  wire COMP,
  input  wire FIRE_S,
  input  wire FIRE_L,
  output wire WAKE,
  output wire SETTLE,
  output wire DLY_RST,
  output wire COUNT0,
  output wire COUNT1,
  output wire COUNT2,
  output wire COUNT3,
  output wire COUNT4
);

  isotol_logic logic_gates (
    .CLK(CLK), .PD(PD), .BIAS_OK(BIAS_OK),
    .THR0(THR0), .THR1(THR1), .THR2(THR2), .THR3(THR3),
    .TRIM(TRIM), .COMP(COMP), .FIRE_S(FIRE_S), .FIRE_L(FIRE_L),
    .WAKE(WAKE), .SETTLE(SETTLE), .DLY_RST(DLY_RST)
  );

  // PROBES
  // The window bench reads the counter, which the gate netlist keeps under its RTL names.
  assign COUNT0 = logic_gates.\count[0] ;
  assign COUNT1 = logic_gates.\count[1] ;
  assign COUNT2 = logic_gates.\count[2] ;
  assign COUNT3 = logic_gates.\count[3] ;
  assign COUNT4 = logic_gates.\count[4] ;

endmodule
