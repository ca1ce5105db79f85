// Stand-in for dll_logic with four unknown output bits after reset: lol from an unreset flop, band_th undriven.
`timescale 1ns / 1ps

module dll_logic (
  input  logic        PCLK,
  input  logic        PRESETn,
  input  logic [3:0]  ADDR,
  input  logic [15:0] WDATA,
  input  logic        WR,
  input  logic        RD,
  output logic [15:0] RDATA,
  input  logic        CLK_L,
  input  logic [3:0]  dec,
  input  logic        clhi,
  input  logic        cllo,
  output wire  [2:0]  band_th,
  output logic        turbo,
  output logic        force_up,
  output logic        pump_en,
  output logic        preset,
  output logic        locked,
  output logic        lol
);

  logic seen;

  always_ff @(posedge CLK_L)
    seen <= seen | dec[0];

  assign RDATA    = '0;
  assign turbo    = 1'b1;
  assign force_up = 1'b0;
  assign pump_en  = 1'b0;
  assign preset   = 1'b1;
  assign locked   = 1'b0;
  assign lol      = seen;

endmodule
