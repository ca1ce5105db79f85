// DLL logic: the CLK_L core and its host registers on PCLK.
`timescale 1ns / 1ps

module dll_logic #(
  parameter int NBANDS   = 8,
  parameter int WATCHDOG = 64
) (
  input  logic              PCLK,
  input  logic              PRESETn,
  input  logic [3:0]        ADDR,
  input  logic [15:0]       WDATA,
  input  logic              WR,
  input  logic              RD,
  output logic [15:0]       RDATA,
  input  logic              CLK_L,
  input  logic [3:0]        dec,
  input  logic              clhi,
  input  logic              cllo,
  output logic [NBANDS-2:0] band_th,
  output logic              turbo,
  output logic              force_up,
  output logic              pump_en,
  output logic              preset,
  output logic              locked,
  output logic              lol
);

  localparam int BW = $clog2(NBANDS);

  // CLK_L RESET
  // Asserted with PRESETn at once, released on the second CLK_L edge after it.
  logic [1:0] rst_l_sync;
  logic       rst_l_n;

  always_ff @(posedge CLK_L or negedge PRESETn)
    if (!PRESETn)
      rst_l_sync <= '0;
    else
      rst_l_sync <= {rst_l_sync[0], 1'b1};

  assign rst_l_n = rst_l_sync[1];

  // CORE
  logic          enable, relock;
  logic [BW-1:0] band_cfg, band;
  logic [7:0]    preset_count, bias_wait, n_h, acq_limit;
  logic          locked_core, lol_core;
  logic [2:0]    state;
  logic [1:0]    err;
  logic [7:0]    lol_count;
  logic [15:0]   lock_time, net_count;

  dll_ctrl #(.NBANDS(NBANDS)) core (
    .clk          (CLK_L),
    .rst_n        (rst_l_n),
    .dec          (dec),
    .clhi         (clhi),
    .cllo         (cllo),
    .enable       (enable),
    .relock       (relock),
    .band_cfg     (band_cfg),
    .preset_count (preset_count),
    .bias_wait    (bias_wait),
    .n_h          (n_h),
    .acq_limit    (acq_limit),
    .band_th      (band_th),
    .turbo        (turbo),
    .force_up     (force_up),
    .pump_en      (pump_en),
    .preset       (preset),
    .locked       (locked_core),
    .lol          (lol_core),
    .state        (state),
    .err          (err),
    .band         (band),
    .lol_count    (lol_count),
    .lock_time    (lock_time),
    .net_count    (net_count)
  );

  // REGISTERS
  dll_regs #(.NBANDS(NBANDS), .WATCHDOG(WATCHDOG)) regs (
    .pclk         (PCLK),
    .presetn      (PRESETn),
    .addr         (ADDR),
    .wdata        (WDATA),
    .wr           (WR),
    .rd           (RD),
    .rdata        (RDATA),
    .clhi         (clhi),
    .cllo         (cllo),
    .locked_host  (locked),
    .lol_host     (lol),
    .clk_l        (CLK_L),
    .rst_l_n      (rst_l_n),
    .enable       (enable),
    .relock       (relock),
    .band_cfg     (band_cfg),
    .preset_count (preset_count),
    .bias_wait    (bias_wait),
    .n_h          (n_h),
    .acq_limit    (acq_limit),
    .state        (state),
    .locked       (locked_core),
    .err          (err),
    .band         (band),
    .lol_count    (lol_count),
    .lock_time    (lock_time),
    .net_count    (net_count)
  );

endmodule
