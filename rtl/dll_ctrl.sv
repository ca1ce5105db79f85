// Start-up, band search and lock control of the DLL, clocked by CLK_L.
`timescale 1ns / 1ps

module dll_ctrl #(
  parameter int NBANDS = 8
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic [3:0]                dec,          // dec[3] oldest, 1 = late
  input  logic                      clhi,
  input  logic                      cllo,
  input  logic                      enable,
  input  logic                      relock,
  input  logic [$clog2(NBANDS)-1:0] band_cfg,
  input  logic [7:0]                preset_count,
  input  logic [7:0]                bias_wait,
  input  logic [7:0]                n_h,
  input  logic [7:0]                acq_limit,
  output logic [NBANDS-2:0]         band_th,
  output logic                      turbo,
  output logic                      force_up,
  output logic                      pump_en,
  output logic                      preset,
  output logic                      locked,
  output logic                      lol,
  output logic [2:0]                state,
  output logic [1:0]                err,
  output logic [$clog2(NBANDS)-1:0] band,
  output logic [7:0]                lol_count,    // wraps
  output logic [15:0]               lock_time,    // updates from enable to the first lock
  output logic [15:0]               net_count     // up minus down pulses since ACQUIRE or relock began
);

  localparam int BW = $clog2(NBANDS);
  localparam logic [BW-1:0] TOP_BAND = NBANDS - 1;

  // STATES
  localparam logic [2:0] IDLE      = 3'd0;
  localparam logic [2:0] BIAS_WAIT = 3'd1;
  localparam logic [2:0] SEARCH    = 3'd2;
  localparam logic [2:0] ACQUIRE   = 3'd3;
  localparam logic [2:0] TRACK     = 3'd4;
  localparam logic [2:0] LOCKED    = 3'd5;
  localparam logic [2:0] ERROR     = 3'd6;

  localparam logic [2:0] PRESET_STEP = 3'd0;
  localparam logic [2:0] CLIMB_STEP  = 3'd1;
  localparam logic [2:0] FORCE_STEP  = 3'd2;
  localparam logic [2:0] SETTLE_STEP = 3'd3;
  localparam logic [2:0] READ_STEP   = 3'd4;

  // Code 3 (no reference) is raised by the register block's watchdog.
  localparam logic [1:0] ERR_NONE    = 2'd0;
  localparam logic [1:0] ERR_RANGE   = 2'd1;
  localparam logic [1:0] ERR_ACQUIRE = 2'd2;

  localparam int LOCK_REVERSALS = 6;
  localparam int LOL_RUN        = 8;
  localparam int CLAMP_RUN      = 64;
  localparam int MAJORITY_LATE  = 4;    // of 8; a tie reads late
  // A climb that runs out of cycles means a stuck lower comparator or a dead pump. The search then
  // stops in ERR_ACQUIRE instead of climbing on.
  localparam logic [7:0] CLIMB_LIMIT = 8'd255;

  function automatic logic [2:0] ones4(input logic [3:0] bits);
    ones4 = {2'd0, bits[0]} + {2'd0, bits[1]} + {2'd0, bits[2]} + {2'd0, bits[3]};
  endfunction

  function automatic logic [15:0] add_sat(input logic [15:0] a, input logic [2:0] b);
    add_sat = (a > 16'hffff - {13'd0, b}) ? 16'hffff : a + {13'd0, b};
  endfunction

  // CLAMP STATUS
  logic [1:0] clhi_sync, cllo_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clhi_sync <= '0;
      cllo_sync <= '0;
    end else begin
      clhi_sync <= {clhi_sync[0], clhi};
      cllo_sync <= {cllo_sync[0], cllo};
    end

  logic clhi_s, cllo_s;

  assign clhi_s = clhi_sync[1];
  assign cllo_s = cllo_sync[1];

  // STATE
  logic [2:0]    st, st_n;
  // Kept out of Yosys FSM extraction, which spent minutes on it for no gain.
  (* fsm_encoding = "none" *)
  logic [2:0]    step;
  logic [2:0]    step_n;
  logic [7:0]    timer, timer_n;
  logic [BW-1:0] band_r, band_n;
  logic [BW-1:0] best, best_n;
  logic          have_early, have_early_n;
  logic          final_pass, final_pass_n;   // acquire at the end of this pass
  logic          retried, retried_n;
  logic [3:0]    late_sum, late_sum_n;
  logic [8:0]    acq_count, acq_count_n;
  logic          last_dec, last_dec_n;
  logic          has_last, has_last_n;
  logic [14:0]   reversals, reversals_n;     // between the last 16 decisions
  logic [3:0]    rev_count, rev_count_n;     // ones in reversals
  logic [6:0]    run, run_n;                 // updates of one sign, saturates
  logic          locked_n, lol_n;
  logic [7:0]    lol_count_n;
  logic [1:0]    err_n;
  logic [15:0]   net_n;
  logic [15:0]   elapsed, elapsed_n;
  logic [15:0]   lock_time_n;
  logic          lock_seen, lock_seen_n;

  logic [7:0]    force_cycles;
  logic [7:0]    preset_cycles;
  logic [3:0]    late_total;
  logic [BW-1:0] band_start;
  logic          d;
  logic          flip;
  logic          new_search;                 // from BIAS_WAIT or a clamp
  logic [2:0]    ups, downs;
  logic [2:0]    lock_at;                    // updates this cycle up to the lock, 0 for none

  // N_H forced updates, rounded up to whole cycles of four
  always_comb begin
    force_cycles = 8'((9'(n_h) + 9'd3) >> 2);
    if (force_cycles == 8'd0)
      force_cycles = 8'd1;
  end

  // PRESET lasts at least three cycles, so the CLLO read at its end was sampled under PRESET
  assign preset_cycles = (preset_count < 8'd3) ? 8'd3 : preset_count;

  assign late_total = late_sum + {1'b0, ones4(dec)};
  assign band_start = (band_cfg > TOP_BAND) ? TOP_BAND : band_cfg;

  // NEXT STATE
  always_comb begin
    st_n         = st;
    step_n       = step;
    timer_n      = timer;
    band_n       = band_r;
    best_n       = best;
    have_early_n = have_early;
    final_pass_n = final_pass;
    retried_n    = retried;
    late_sum_n   = late_sum;
    acq_count_n  = acq_count;
    last_dec_n   = last_dec;
    has_last_n   = has_last;
    reversals_n  = reversals;
    rev_count_n  = rev_count;
    run_n        = run;
    locked_n     = locked;
    lol_n        = lol;
    lol_count_n  = lol_count;
    err_n        = err;
    net_n        = net_count;
    elapsed_n    = (st == IDLE) ? 16'd0 : add_sat(elapsed, 3'd4);
    lock_time_n  = lock_time;
    lock_seen_n  = lock_seen;
    d            = 1'b0;
    flip         = 1'b0;
    new_search   = 1'b0;
    ups          = '0;
    downs        = '0;
    lock_at      = '0;

    if (!enable) begin
      st_n     = IDLE;
      locked_n = 1'b0;
      lol_n    = 1'b0;
      err_n    = ERR_NONE;
    end else begin
      // cycle steps
      case (st)
        IDLE: begin
          lock_seen_n = 1'b0;
          lock_time_n = '0;
          net_n       = '0;
          has_last_n  = 1'b0;
          reversals_n = '0;
          rev_count_n = '0;
          run_n       = '0;
          if (relock) begin
            st_n   = TRACK;
            band_n = band_start;
          end else begin
            st_n    = BIAS_WAIT;
            timer_n = bias_wait;
            band_n  = '0;
          end
        end

        BIAS_WAIT:
          if (timer > 8'd1)
            timer_n = timer - 8'd1;
          else begin
            st_n       = SEARCH;
            new_search = 1'b1;
          end

        SEARCH:
          case (step)
            PRESET_STEP:
              if (timer > 8'd1)
                timer_n = timer - 8'd1;
              else if (cllo_s) begin
                step_n  = CLIMB_STEP;
                timer_n = CLIMB_LIMIT;
              end else begin
                step_n  = FORCE_STEP;
                timer_n = force_cycles;
              end

            // The N_H steps are counted from the release as the logic sees it, two cycles after VBP
            // passes the lower trip.
            CLIMB_STEP:
              if (!cllo_s) begin
                step_n  = FORCE_STEP;
                timer_n = force_cycles;
              end else if (timer > 8'd1)
                timer_n = timer - 8'd1;
              else begin
                st_n  = ERROR;
                err_n = ERR_ACQUIRE;
              end

            FORCE_STEP:
              if (timer > 8'd1)
                timer_n = timer - 8'd1;
              else if (final_pass) begin
                st_n        = ACQUIRE;
                acq_count_n = '0;
                net_n       = '0;
              end else
                step_n = SETTLE_STEP;

            // The first pump-off cycle in a band is not read: its first decision may still see the
            // last forced pulse settling, or an edge that passed the line in the band before.
            SETTLE_STEP:
              if (final_pass) begin
                st_n        = ACQUIRE;
                acq_count_n = '0;
                net_n       = '0;
              end else begin
                step_n     = READ_STEP;
                timer_n    = 8'd2;
                late_sum_n = '0;
              end

            READ_STEP:
              if (timer > 8'd1) begin
                timer_n    = timer - 8'd1;
                late_sum_n = late_total;
              end else if (late_total < MAJORITY_LATE) begin
                best_n       = band_r;
                have_early_n = 1'b1;
                if (band_r == TOP_BAND) begin
                  st_n        = ACQUIRE;
                  acq_count_n = '0;
                  net_n       = '0;
                end else begin
                  band_n = band_r + 1'b1;
                  step_n = SETTLE_STEP;
                end
              end else if (have_early) begin
                band_n       = best;
                final_pass_n = 1'b1;
                step_n       = SETTLE_STEP;
              end else if (band_r == TOP_BAND) begin
                st_n  = ERROR;
                err_n = ERR_RANGE;
              end else begin
                band_n = band_r + 1'b1;
                step_n = SETTLE_STEP;
              end
          endcase

        default: ;
      endcase

      // four updates a cycle, oldest first
      if (st == ACQUIRE || st == TRACK || st == LOCKED)
      for (int i = 3; i >= 0; i--) begin
        d = dec[i];
        case (st_n)
          ACQUIRE: begin
            acq_count_n = acq_count_n + 9'd1;
            ups         = ups + 3'd1;
            if (d) begin
              st_n        = TRACK;
              has_last_n  = 1'b1;
              last_dec_n  = 1'b1;
              reversals_n = '0;
              rev_count_n = '0;
              run_n       = 7'd1;
            end else if (acq_count_n >= {1'b0, acq_limit}) begin
              if (!retried && band_r != TOP_BAND) begin
                st_n         = SEARCH;
                step_n       = PRESET_STEP;
                timer_n      = preset_cycles;
                band_n       = band_r + 1'b1;
                final_pass_n = 1'b1;
                retried_n    = 1'b1;
              end else begin
                st_n  = ERROR;
                err_n = ERR_ACQUIRE;
              end
            end
          end

          TRACK, LOCKED: begin
            if (d)
              downs = downs + 3'd1;
            else
              ups = ups + 3'd1;

            flip        = has_last_n && (d != last_dec_n);
            rev_count_n = rev_count_n + {3'd0, flip} - {3'd0, |(reversals_n & 15'h4000)};
            reversals_n = (reversals_n << 1) | {14'd0, flip};
            if (has_last_n && d == last_dec_n)
              run_n = (run_n == 7'h7f) ? run_n : run_n + 7'd1;
            else
              run_n = 7'd1;
            has_last_n = 1'b1;
            last_dec_n = d;

            if (st_n == TRACK) begin
              if (rev_count_n >= LOCK_REVERSALS) begin
                st_n     = LOCKED;
                locked_n = 1'b1;
                run_n    = '0;
                if (!lock_seen_n)
                  lock_at = 3'(4 - i);
              end else if (run_n >= CLAMP_RUN && (d ? cllo_s : clhi_s)) begin
                st_n       = SEARCH;
                new_search = 1'b1;
              end
            end else if (run_n >= LOL_RUN) begin
              st_n        = TRACK;
              locked_n    = 1'b0;
              lol_n       = 1'b1;
              lol_count_n = lol_count_n + 8'd1;
              reversals_n = '0;
              rev_count_n = '0;
            end
          end

          default: ;
        endcase
      end

      // fresh search from band 0
      if (new_search) begin
        step_n       = PRESET_STEP;
        timer_n      = preset_cycles;
        band_n       = '0;
        have_early_n = 1'b0;
        final_pass_n = 1'b0;
        retried_n    = 1'b0;
      end

      net_n = net_n + {13'd0, ups} - {13'd0, downs};
      if (lock_at != 3'd0) begin
        lock_seen_n = 1'b1;
        lock_time_n = add_sat(elapsed, lock_at);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st         <= IDLE;
      step       <= PRESET_STEP;
      timer      <= '0;
      band_r     <= '0;
      best       <= '0;
      have_early <= 1'b0;
      final_pass <= 1'b0;
      retried    <= 1'b0;
      late_sum   <= '0;
      acq_count  <= '0;
      last_dec   <= 1'b0;
      has_last   <= 1'b0;
      reversals  <= '0;
      rev_count  <= '0;
      run        <= '0;
      locked     <= 1'b0;
      lol        <= 1'b0;
      lol_count  <= '0;
      err        <= ERR_NONE;
      net_count  <= '0;
      elapsed    <= '0;
      lock_time  <= '0;
      lock_seen  <= 1'b0;
    end else begin
      st         <= st_n;
      step       <= step_n;
      timer      <= timer_n;
      band_r     <= band_n;
      best       <= best_n;
      have_early <= have_early_n;
      final_pass <= final_pass_n;
      retried    <= retried_n;
      late_sum   <= late_sum_n;
      acq_count  <= acq_count_n;
      last_dec   <= last_dec_n;
      has_last   <= has_last_n;
      reversals  <= reversals_n;
      rev_count  <= rev_count_n;
      run        <= run_n;
      locked     <= locked_n;
      lol        <= lol_n;
      lol_count  <= lol_count_n;
      err        <= err_n;
      net_count  <= net_n;
      elapsed    <= elapsed_n;
      lock_time  <= lock_time_n;
      lock_seen  <= lock_seen_n;
    end

  // OUTPUTS
  // Registered from the next state, so the pump and line controls never glitch.
  logic preset_n, pump_en_n, force_up_n, turbo_n;

  always_comb begin
    preset_n   = 1'b0;
    pump_en_n  = 1'b0;
    force_up_n = 1'b0;
    turbo_n    = 1'b0;
    case (st_n)
      SEARCH:
        case (step_n)
          PRESET_STEP: preset_n = 1'b1;
          CLIMB_STEP, FORCE_STEP: begin
            pump_en_n  = 1'b1;
            force_up_n = 1'b1;
          end
          default: ;
        endcase
      ACQUIRE: begin
        pump_en_n  = 1'b1;
        force_up_n = 1'b1;
        turbo_n    = 1'b1;
      end
      TRACK: begin
        pump_en_n = 1'b1;
        turbo_n   = 1'b1;
      end
      LOCKED:
        pump_en_n = 1'b1;

      // IDLE keeps PRESET and the band as they were, so a disable holds VCTRL for a relock.
      IDLE: begin
        preset_n = preset;
        turbo_n  = 1'b1;
      end

      default: begin
        preset_n = 1'b1;
        turbo_n  = 1'b1;
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      preset   <= 1'b1;
      pump_en  <= 1'b0;
      force_up <= 1'b0;
      turbo    <= 1'b1;
      band_th  <= '0;
    end else begin
      preset   <= preset_n;
      pump_en  <= pump_en_n;
      force_up <= force_up_n;
      turbo    <= turbo_n;
      for (int k = 0; k < NBANDS - 1; k++)
        band_th[k] <= (band_n > k);
    end

  assign state = st;
  assign band  = band_r;

endmodule
