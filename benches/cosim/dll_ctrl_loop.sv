`timescale 1ps / 1ps
// Logic core as the transistor loop bench runs it through d_cosim: relock mode, one band, no host.
module dll_ctrl_loop #(
    parameter int NBANDS = 8,
    parameter int BAND = 0,      // preset band from the bench
    parameter int STOP_AFTER = 10 // CLK_L cycles after LOCKED before the bench may stop
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] dec,
    input  logic       clhi,
    input  logic       cllo,
    output logic [NBANDS-2:0] band_th,
    output logic       turbo,
    output logic       force_up,
    output logic       pump_en,
    output logic       preset,
    output logic       locked,
    output logic       lol,
    output logic       finish
);

  localparam int BW = $clog2(NBANDS);

  logic [2:0] state;
  logic [1:0] err;
  logic [7:0] since_lock;

  dll_ctrl #(.NBANDS(NBANDS)) core (
      .clk, .rst_n, .dec, .clhi, .cllo,
      .enable(1'b1), .relock(1'b1), .band_cfg(BW'(BAND)),
      .preset_count(8'd16), .bias_wait(8'd16), .n_h(8'd16), .acq_limit(8'd64),
      .band_th, .turbo, .force_up, .pump_en, .preset,
      .locked, .lol, .state, .err);

  // FINISH tells the bench that enough locked updates have been seen; it changes nothing in the core
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) since_lock <= '0;
    else if ((locked || since_lock != 0) && since_lock != 8'hff) since_lock <= since_lock + 1'b1;

  assign finish = since_lock >= STOP_AFTER;

endmodule
