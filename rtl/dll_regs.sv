// Host registers of the DLL on PCLK, with the crossings to and from CLK_L.
`timescale 1ns / 1ps

module dll_regs #(
  parameter int NBANDS   = 8,
  parameter int WATCHDOG = 64     // PCLK cycles without a heartbeat step before "no reference"
) (
  // host side
  input  logic                      pclk,
  input  logic                      presetn,
  input  logic [3:0]                addr,
  input  logic [15:0]               wdata,
  input  logic                      wr,
  input  logic                      rd,
  output logic [15:0]               rdata,
  input  logic                      clhi,
  input  logic                      cllo,
  output logic                      locked_host,
  output logic                      lol_host,

  // core side
  input  logic                      clk_l,
  input  logic                      rst_l_n,
  output logic                      enable,
  output logic                      relock,
  output logic [$clog2(NBANDS)-1:0] band_cfg,
  output logic [7:0]                preset_count,
  output logic [7:0]                bias_wait,
  output logic [7:0]                n_h,
  output logic [7:0]                acq_limit,
  input  logic [2:0]                state,
  input  logic                      locked,
  input  logic [1:0]                err,
  input  logic [$clog2(NBANDS)-1:0] band,
  input  logic [7:0]                lol_count,
  input  logic [15:0]               lock_time,
  input  logic [15:0]               net_count
);

  localparam int BW = $clog2(NBANDS);

  // ADDRESSES
  localparam logic [3:0] A_CTRL         = 4'h0;
  localparam logic [3:0] A_BAND         = 4'h1;
  localparam logic [3:0] A_PRESET_COUNT = 4'h2;
  localparam logic [3:0] A_BIAS_WAIT    = 4'h3;
  localparam logic [3:0] A_N_H          = 4'h4;
  localparam logic [3:0] A_ACQ_LIMIT    = 4'h5;
  localparam logic [3:0] A_STATUS       = 4'h6;
  localparam logic [3:0] A_HEARTBEAT    = 4'h7;
  localparam logic [3:0] A_LOCK_TIME    = 4'h8;
  localparam logic [3:0] A_NET_COUNT    = 4'h9;
  localparam logic [3:0] A_LOL_COUNT    = 4'hA;

  // RESET VALUES
  localparam logic [7:0] PRESET_COUNT_DEFAULT = 8'd16;
  localparam logic [7:0] BIAS_WAIT_DEFAULT    = 8'd16;
  localparam logic [7:0] N_H_DEFAULT          = 8'd4;    // with the climb's latency of 11, h is 15 fine steps
  localparam logic [7:0] ACQ_LIMIT_DEFAULT    = 8'd192;

  localparam int CFG_BITS  = 2 + BW + 32;
  localparam int SNAP_BITS = 3 + 1 + 2 + BW + 8 + 16 + 16;

  localparam logic [CFG_BITS-1:0] CFG_DEFAULT = {1'b0, 1'b0, {BW{1'b0}}, PRESET_COUNT_DEFAULT,
                                                 BIAS_WAIT_DEFAULT, N_H_DEFAULT, ACQ_LIMIT_DEFAULT};

  // CROSSING SIGNALS
  logic [CFG_BITS-1:0]  cfg_word, cfg_core;
  logic                 cfg_req, cfg_ack, cfg_pending, cfg_busy;
  logic [1:0]           cfg_req_sync, cfg_ack_sync;
  logic [SNAP_BITS-1:0] snap, status;
  logic                 snap_req, snap_ack;
  logic [1:0]           snap_req_sync, snap_ack_sync;

  // HOST REGISTERS
  logic          enable_h, relock_h;
  logic [BW-1:0] band_h;
  logic [7:0]    preset_count_h, bias_wait_h, n_h_h, acq_limit_h;
  logic          lol_clear;
  logic          cfg_write;

  assign cfg_write = wr && (addr <= A_ACQ_LIMIT);
  assign lol_clear = wr && (addr == A_CTRL) && wdata[2];

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      enable_h       <= 1'b0;
      relock_h       <= 1'b0;
      band_h         <= '0;
      preset_count_h <= PRESET_COUNT_DEFAULT;
      bias_wait_h    <= BIAS_WAIT_DEFAULT;
      n_h_h          <= N_H_DEFAULT;
      acq_limit_h    <= ACQ_LIMIT_DEFAULT;
    end else if (wr)
      case (addr)
        A_CTRL: begin
          enable_h <= wdata[0];
          relock_h <= wdata[1];
        end
        A_BAND:         band_h         <= wdata[BW-1:0];
        A_PRESET_COUNT: preset_count_h <= wdata[7:0];
        A_BIAS_WAIT:    bias_wait_h    <= wdata[7:0];
        A_N_H:          n_h_h          <= wdata[7:0];
        A_ACQ_LIMIT:    acq_limit_h    <= wdata[7:0];
        default: ;
      endcase

  // WRITES TO CLK_L
  // The whole configuration travels as one word, loaded only while no transfer is in flight,
  // so the core never samples a word that is changing.
  assign cfg_busy = cfg_req ^ cfg_ack_sync[1];

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      cfg_word     <= CFG_DEFAULT;
      cfg_req      <= 1'b0;
      cfg_pending  <= 1'b0;
      cfg_ack_sync <= '0;
    end else begin
      cfg_ack_sync <= {cfg_ack_sync[0], cfg_ack};
      if (cfg_pending && !cfg_busy) begin
        cfg_word    <= {enable_h, relock_h, band_h, preset_count_h, bias_wait_h, n_h_h, acq_limit_h};
        cfg_req     <= ~cfg_req;
        cfg_pending <= cfg_write;
      end else if (cfg_write)
        cfg_pending <= 1'b1;
    end

  always_ff @(posedge clk_l or negedge rst_l_n)
    if (!rst_l_n) begin
      cfg_req_sync <= '0;
      cfg_ack      <= 1'b0;
      cfg_core     <= CFG_DEFAULT;
    end else begin
      cfg_req_sync <= {cfg_req_sync[0], cfg_req};
      if (cfg_req_sync[1] != cfg_ack) begin
        cfg_core <= cfg_word;
        cfg_ack  <= cfg_req_sync[1];
      end
    end

  assign {enable, relock, band_cfg, preset_count, bias_wait, n_h, acq_limit} = cfg_core;

  // HEARTBEAT
  logic [15:0] beat, beat_gray;

  always_ff @(posedge clk_l or negedge rst_l_n)
    if (!rst_l_n) begin
      beat      <= '0;
      beat_gray <= '0;
    end else begin
      beat      <= beat + 16'd1;
      beat_gray <= beat ^ (beat >> 1);
    end

  // STATUS TO PCLK
  // A snapshot of the core's status is taken while no transfer is in flight and crosses by the
  // same toggle handshake, so multi-bit fields arrive whole.
  always_ff @(posedge clk_l or negedge rst_l_n)
    if (!rst_l_n) begin
      snap          <= '0;
      snap_req      <= 1'b0;
      snap_ack_sync <= '0;
    end else begin
      snap_ack_sync <= {snap_ack_sync[0], snap_ack};
      if (snap_req == snap_ack_sync[1]) begin
        snap     <= {state, locked, err, band, lol_count, lock_time, net_count};
        snap_req <= ~snap_req;
      end
    end

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      snap_req_sync <= '0;
      snap_ack      <= 1'b0;
      status        <= '0;
    end else begin
      snap_req_sync <= {snap_req_sync[0], snap_req};
      if (snap_req_sync[1] != snap_ack) begin
        status   <= snap;
        snap_ack <= snap_req_sync[1];
      end
    end

  logic [2:0]    state_h;
  logic          locked_h;
  logic [1:0]    err_h;
  logic [BW-1:0] band_now_h;
  logic [7:0]    lol_count_h;
  logic [15:0]   lock_time_h, net_count_h;

  assign {state_h, locked_h, err_h, band_now_h, lol_count_h, lock_time_h, net_count_h} = status;

  // HOST STATUS
  logic [1:0]  clhi_sync, cllo_sync;
  logic [15:0] beat_sync0, beat_sync1, beat_seen;
  logic [7:0]  lol_count_seen;
  logic [$clog2(WATCHDOG+1)-1:0] quiet;
  logic        no_ref, clhi_h, cllo_h;

  assign no_ref = (quiet == WATCHDOG);
  assign clhi_h = clhi_sync[1];
  assign cllo_h = cllo_sync[1];

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      clhi_sync      <= '0;
      cllo_sync      <= '0;
      beat_sync0     <= '0;
      beat_sync1     <= '0;
      beat_seen      <= '0;
      quiet          <= '0;
      lol_count_seen <= '0;
      lol_host       <= 1'b0;
    end else begin
      clhi_sync  <= {clhi_sync[0], clhi};
      cllo_sync  <= {cllo_sync[0], cllo};
      beat_sync0 <= beat_gray;
      beat_sync1 <= beat_sync0;
      beat_seen  <= beat_sync1;

      if (beat_sync1 != beat_seen)
        quiet <= '0;
      else if (!no_ref)
        quiet <= quiet + 1'b1;

      lol_count_seen <= lol_count_h;
      if (lol_count_h != lol_count_seen)
        lol_host <= 1'b1;
      else if (lol_clear)
        lol_host <= 1'b0;
    end

  assign locked_host = locked_h && !no_ref;

  // READ
  logic [15:0] status_word;

  always_comb begin
    status_word        = '0;
    status_word[2:0]   = state_h;
    status_word[3]     = locked_host;
    status_word[4]     = lol_host;
    status_word[6:5]   = no_ref ? 2'd3 : err_h;
    status_word[7]     = clhi_h;
    status_word[8]     = cllo_h;
    status_word[9]     = no_ref;
    status_word[10]    = cfg_busy || cfg_pending;
    status_word[12 +: BW] = band_now_h;
  end

  always_comb begin
    rdata = '0;
    if (rd)
      case (addr)
        A_CTRL:         rdata = {14'd0, relock_h, enable_h};
        A_BAND:         rdata = 16'(band_h);
        A_PRESET_COUNT: rdata = {8'd0, preset_count_h};
        A_BIAS_WAIT:    rdata = {8'd0, bias_wait_h};
        A_N_H:          rdata = {8'd0, n_h_h};
        A_ACQ_LIMIT:    rdata = {8'd0, acq_limit_h};
        A_STATUS:       rdata = status_word;
        A_HEARTBEAT:    rdata = beat_sync1;
        A_LOCK_TIME:    rdata = lock_time_h;
        A_NET_COUNT:    rdata = net_count_h;
        A_LOL_COUNT:    rdata = {8'd0, lol_count_h};
        default:        rdata = '0;
      endcase
  end

endmodule
