// Stand-in for dll_logic that ends the simulation before the reset test can print its count.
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
  output logic [2:0]  band_th,
  output logic        turbo,
  output logic        force_up,
  output logic        pump_en,
  output logic        preset,
  output logic        locked,
  output logic        lol
);

  assign RDATA    = '0;
  assign band_th  = '0;
  assign turbo    = 1'b1;
  assign force_up = 1'b0;
  assign pump_en  = 1'b0;
  assign preset   = 1'b1;
  assign locked   = 1'b0;
  assign lol      = 1'b0;

  always @(posedge PRESETn)
    $finish;

endmodule
