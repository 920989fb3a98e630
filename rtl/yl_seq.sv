// ---------------------------------------------------------------------------------------------------------------
// yl_seq.sv   sequencer: calibration, tracking, relock
// ---------------------------------------------------------------------------------------------------------------
// Every output is registered but load_o and slip_o.
module yl_seq #(
  parameter int unsigned FW        = 7,       // fine code width
  parameter int unsigned KPW       = 12,      // Kp width
  parameter int unsigned KIW       = 16,      // Ki width
  parameter int unsigned BIAS_CYC  = 50,      // 1 us
  parameter int unsigned FLL_MAX   = 10,      // FLL passes
  parameter int unsigned LOCK_OFS  = 4,       // locked interval, TDC LSB
  parameter int unsigned TRACK_MAX = 1023,    // 20 us
  parameter int unsigned TRK_HOLD  = 64,      // cycles between steps
  parameter int unsigned NUM_KP    = 8389,    // alpha = 0.128, not 1/8: 2.0 MHz after the PI rounds Kp and Ki
  parameter int unsigned NUM_KI    = 54976    // rho = alpha^2 / 5
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  // control
  input  logic                 en_i,
  input  logic                 start_i,
  input  logic                 manual_i,
  input  logic                 auto_relock_i,
  // presets (MANUAL) and configuration
  input  logic [1:0]           range_i,
  input  logic [3:0]           band_i,
  input  logic [2:0]           trk_i,
  input  logic [KPW-1:0]       kp_i,
  input  logic [KIW-1:0]       ki_i,
  input  logic [7:0]           settle_i,
  input  logic [15:0]          trkstep_i,
  input  logic [7:0]           fllk_i,
  input  logic [5:0]           phoff_i,
  // readings
  input  logic [9:0]           d_i,
  input  logic                 sign_i,
  input  logic                 valid_i,
  input  logic [7:0]           cnt_i,
  input  logic                 lock_i,
  input  logic [FW-1:0]        fi_i,
  // codes and controls
  output logic [1:0]           r_o,
  output logic [3:0]           b_o,
  output logic [2:0]           t_o,
  output logic [FW-1:0]        fine_o,
  output logic                 loop_o,
  output logic                 load_o,
  output logic                 load_auto_o,
  output logic [FW-1:0]        fine_c_o,
  output logic signed [FW+9:0] adj_o,
  output logic                 tdc_rst_o,
  output logic                 div_req_o,
  output logic                 meas_o,
  output logic                 track_o,
  output logic                 slip_o,
  // status
  output logic [KPW-1:0]       kp_o,
  output logic [KIW-1:0]       ki_o,
  output logic [11:0]          g_o,
  output logic                 cal_done_o,
  output logic                 cal_fail_o,
  output logic                 trk_limit_o,
  output logic [3:0]           state_o
);

  typedef enum logic [3:0] {
    StIdle    = 4'd0,
    StRestart = 4'd1,
    StMTrack  = 4'd2,
    StBias    = 4'd3,
    StRange   = 4'd4,
    StBand    = 4'd5,
    StFll     = 4'd6,
    StGain    = 4'd7,
    StCalc    = 4'd8,
    StTrack   = 4'd9,
    StLocked  = 4'd10,
    StLost    = 4'd11,
    StFail    = 4'd12,
    StCheck   = 4'd13
  } state_e;

  localparam int unsigned RANGE_CYC  = 16;  // count window, cycles
  localparam int unsigned BAND_CYC   = 64;  // count window, cycles
  localparam int unsigned GAIN_STEP  = 4;   // leg step, fine LSB
  localparam int unsigned GAIN_PAIRS = 4;   // A = 512 G
  localparam int unsigned GAIN_PLACE = 8;   // placement step, fine LSB
  localparam int unsigned GAIN_FLOOR = 10;  // placement threshold, TDC LSB
  localparam int unsigned GAIN_WAIT  = 255; // placement limit, cycles
  localparam int unsigned SYNC       = 2;   // yl_divcnt's synchroniser
  localparam logic [3:0]  RANGE_BAND = 4'd8;
  localparam logic [FW-1:0] MID      = FW'(2 ** (FW - 1));
  localparam int unsigned DW         = 17;  // division width
  localparam int unsigned REACH      = 3;   // FLL start window, counts of 64

  // ---- state --------------------------------------------------------------------------------------------------
  state_e          state_q;
  logic [7:0]      cyc_q;        // cycles in the phase
  logic            ph_q;         // settling (0) or counting (1)
  logic            auto_q;       // RESTART leads to TRACK
  logic [1:0]      r_q;
  logic [3:0]      b_q;
  logic [2:0]      t_q;
  logic [FW-1:0]   fine_q;       // open-loop fine
  logic [FW-1:0]   fc_q;         // calibrated fine
  logic            loop_q, tdc_rst_q, div_req_q, meas_q, track_q;
  logic [7:0]      c0_q;         // count at window start
  logic [7:0]      cprev_q;      // RANGE: range below
  logic [3:0]      mask_q;       // BAND: bit on trial
  logic [7:0]      chi_q, clo_q; // BAND: bracketing counts
  logic            hhi_q, hlo_q; // BAND: counted
  logic [3:0]      iter_q;       // FLL passes
  logic            dmp_q;        // FLL: step halved
  logic [1:0]      lsg_q;        // FLL: last step's sign
  logic [1:0]      rail_q;       // FLL: last pass clamped
  logic            tried_q;      // FLL: neighbour band tried
  logic            lost_q;       // FLL on the LOST path
  logic            retry_q;      // TRACK timed out once
  logic            norelock_q;   // TRACK without relock
  logic [3:0]      nrd_q;        // readings in the window
  logic [1:0]      gph_q;        // GAIN: place up, place down, pair, trim
  logic [3:0]      kq_q;         // GAIN: trim counted
  logic [15:0]     tq_q;         // GAIN: (2 kq + 1) (L(up) - L(down))
  logic [2:0]      pr_q;         // GAIN: pairs done
  logic [2:0]      pc_q;         // GAIN: placement readings
  logic signed [11:0] xref_q;    // GAIN: placement's fourth reading
  logic signed [11:0] xp_q;      // previous x
  logic [2:0]      mc_q;         // GAIN: pairs measured
  logic            torn_q;       // GAIN: pair crossed zero
  logic signed [12:0] dr_q;      // GAIN: twice the drift since placing
  logic [4:0]      gi_q;         // GAIN: reading index in the pair
  logic signed [11:0] ld_q, lu_q; // GAIN: L(down), L(up)
  logic signed [13:0] acc_q;     // GAIN: A
  logic [11:0]     g_q;
  logic [KPW-1:0]  kp_q;
  logic [KIW-1:0]  ki_q;
  logic [DW-1:0]   num_q, quo_q; // CALC
  logic [11:0]     rem_q;
  logic [4:0]      dcnt_q;
  logic            dki_q;        // CALC: Kp (0) or Ki (1)
  logic [10:0]     timer_q;      // TRACK
  logic [6:0]      hold_q;       // LOCKED: step hold-off
  logic [5:0]      win_q;        // LOCKED: slip window
  logic            cal_done_q, cal_fail_q, trk_limit_q;

  // ---- readings -----------------------------------------------------------------------------------------------
  logic signed [11:0] stretch;   // PHOFF - LOCK_OFS
  logic signed [11:0] x;
  logic [3:0]         win_len;   // readings a window spans
  logic               win_end;   // this edge's reading closes the window

  // Register the reading twice, x and then x FLLK: no path from the TDC's pins runs through this arithmetic, and
  // no decision waits on the multiplier. A window closes two edges after its last reading.
  logic signed [11:0] x_in;      // interval at the ports
  logic signed [11:0] x1_q, x_q;
  logic signed [21:0] px_q;      // x FLLK
  logic signed [21:0] pxa_q;     // window's first, x FLLK
  logic               valid1_q, valid_q;

  assign stretch = $signed({6'd0, phoff_i}) - $signed(12'(LOCK_OFS));
  assign x_in    = sign_i ? ($signed({2'b00, d_i}) - stretch) : (stretch - $signed({2'b00, d_i}));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      x1_q     <= '0;
      valid1_q <= 1'b0;
      x_q      <= '0;
      px_q     <= '0;
      valid_q  <= 1'b0;
    end else begin
      x1_q     <= x_in;
      valid1_q <= valid_i;
      x_q      <= x1_q;
      px_q     <= 22'(x1_q) * $signed({14'd0, fllk_i});
      valid_q  <= valid1_q;
    end
  end

  logic rd_ok;  // valid reading of this window

  assign rd_ok   = valid_q && meas_q;
  assign x       = x_q;
  assign win_len = (iter_q == 4'd0) ? 4'd2 : 4'd4;
  assign win_end = rd_ok && (nrd_q == win_len);

  // ---- FLL step -----------------------------------------------------------------------------------------------
  logic signed [21:0] fprod;     // dx FLLK
  logic signed [14:0] fdelta0;   // dx FLLK / (16 W)
  logic signed [14:0] fdelta;    // step applied
  logic signed [15:0] fnew;
  logic [FW-1:0]      fclamp;
  logic [1:0]         rail_now;
  logic               fconv;

  assign fprod    = px_q - pxa_q;
  assign fdelta0  = (iter_q == 4'd0) ? 15'((fprod + 22'sd16) >>> 5) : 15'((fprod + 22'sd32) >>> 6);
  assign fdelta   = (iter_q == 4'd0 || !dmp_q) ? fdelta0 : 15'((fprod + 22'sd64) >>> 7);
  assign fnew     = $signed({9'd0, fine_q}) + 16'(fdelta);
  assign rail_now = (fnew < 0) ? 2'b01 : (fnew > 16'sd127) ? 2'b10 : 2'b00;
  assign fclamp   = (rail_now == 2'b01) ? '0 : (rail_now == 2'b10) ? '1 : fnew[FW-1:0];
  assign fconv    = (fdelta0 >= -15'sd1) && (fdelta0 <= 15'sd1);

  // ---- band search --------------------------------------------------------------------------------------------
  logic [7:0] cnt_win;          // window's count
  logic       keep;             // trial at or above target
  logic [3:0] b_dec;            // decided bits
  logic [7:0] chi_n, clo_n;
  logic       hhi_n, hlo_n;
  logic [3:0] b_pick;           // nearer bracketing band

  assign cnt_win = cnt_i - c0_q;
  assign keep    = (cnt_win >= 8'(BAND_CYC));
  assign b_dec   = keep ? b_q : (b_q & ~mask_q);
  assign chi_n   = keep ? cnt_win : chi_q;
  assign hhi_n   = keep | hhi_q;
  assign clo_n   = keep ? clo_q : cnt_win;
  assign hlo_n   = !keep | hlo_q;
  assign b_pick  = (hlo_n && hhi_n && b_dec != 4'd15 &&
                    ({1'b0, chi_n} - 9'(BAND_CYC) > 9'(BAND_CYC) - {1'b0, clo_n})) ? b_dec + 4'd1 : b_dec;

  // ---- division step (CALC) -----------------------------------------------------------------------------------
  logic [12:0] rem_sh;
  logic        q_bit;

  assign rem_sh = {rem_q, num_q[DW-1]};
  assign q_bit  = (rem_sh >= {1'b0, g_q});

  // ---- tracking step (LOCKED) ---------------------------------------------------------------------------------
  // Decide the step at one edge and take it at the next, the give-back from a register: the PI's sum does not
  // wait on the decision.
  logic [FW-1:0]        fi;      // integrator's fine
  logic                 trk_up, trk_dn;
  logic                 step_up_q, step_dn_q;
  logic signed [FW+9:0] adj_q;

  assign fi     = fi_i;
  assign trk_up = (state_q == StLocked) && (hold_q == '0) && (fi > FW'(95)) && (t_q != 3'd7);
  assign trk_dn = (state_q == StLocked) && (hold_q == '0) && (fi < FW'(32)) && (t_q != 3'd0);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      step_up_q <= 1'b0;
      step_dn_q <= 1'b0;
      adj_q     <= '0;
    end else begin
      step_up_q <= en_i && trk_up;
      step_dn_q <= en_i && trk_dn;
      adj_q     <= !en_i ? '0 : trk_up ? -$signed({1'b0, trkstep_i}) : trk_dn ? $signed({1'b0, trkstep_i}) : '0;
    end
  end

  assign adj_o = adj_q;

  // ---- machine ------------------------------------------------------------------------------------------------
  logic go;
  assign go = (state_q == StIdle) && en_i && start_i;

  // settling wait and window restart
  logic settled;
  assign settled = ({1'b0, cyc_q} + 9'd1 >= {1'b0, settle_i} + 9'(SYNC));
  logic restart_win;
  assign restart_win = (state_q == StFll) ? ph_q : (state_q == StGain) ? !ph_q : 1'b1;

  // GAIN: pair sums, trim, G
  logic signed [12:0] lsum, ldif;   // L(up) + L(down) = 32 r, L(up) - L(down) = 128 G
  logic signed [16:0] lsum8;        // 8 |lsum|
  logic               trim1, trim2; // |r| >= G / 2, |r| >= 3 G / 2
  logic signed [2:0]  ktrim;        // fine_c trim, codes
  logic [FW-1:0]      fc_trim;
  logic               trim_ok;      // placement stays in the code
  logic signed [12:0] g_acc;
  assign lsum    = 13'(lu_q) + 13'(ld_q);
  assign ldif    = 13'(lu_q) - 13'(ld_q);
  assign lsum8   = (lsum < 0) ? -(17'(lsum) <<< 3) : (17'(lsum) <<< 3);
  assign trim1   = (ldif > 0) && (lsum8 >= 17'(ldif));
  assign trim2   = (ldif > 0) && (lsum8 >= 17'(ldif) + (17'(ldif) <<< 1));
  assign ktrim   = !trim1 ? 3'sd0 : (lsum < 0) ? (trim2 ? -3'sd2 : -3'sd1) : (trim2 ? 3'sd2 : 3'sd1);
  assign fc_trim = fc_q + FW'(ktrim);
  assign trim_ok = ($signed({1'b0, fc_q}) + 9'(ktrim) >= 9'sd8) && ($signed({1'b0, fc_q}) + 9'(ktrim) <= 9'sd119);
  // GAIN: placement
  logic               place_hit, wrong_way, coarse_ok;
  logic [FW-1:0]      fc_coarse;
  assign place_hit = gph_q[0] ? (x < $signed(12'(GAIN_FLOOR)) && xp_q >= $signed(12'(GAIN_FLOOR)) &&
                                 x >= $signed(12'(GAIN_FLOOR)) - 12'sd64)
                              : (x >= $signed(12'(GAIN_FLOOR)) && xp_q < $signed(12'(GAIN_FLOOR)) &&
                                 x < $signed(12'(GAIN_FLOOR)) + 12'sd64);
  assign wrong_way = gph_q[0] ? (x > xref_q && x - xref_q < 12'sd128) : (x < xref_q && xref_q - x < 12'sd128);
  assign fc_coarse = gph_q[0] ? fc_q + FW'(GAIN_PLACE) : fc_q - FW'(GAIN_PLACE);
  assign coarse_ok = gph_q[0] ? (fc_q <= FW'(111)) : (fc_q >= FW'(16));
  // GAIN: trim by k codes, within 8 .. 119
  logic signed [8:0]  fc_kx;
  logic [FW-1:0]      fc_k;
  assign fc_kx = (lsum < 0) ? $signed({2'b00, fc_q}) - $signed({5'd0, kq_q})
                            : $signed({2'b00, fc_q}) + $signed({5'd0, kq_q});
  assign fc_k  = (fc_kx < 9'sd8) ? FW'(8) : (fc_kx > 9'sd119) ? FW'(119) : fc_kx[FW-1:0];
  logic below;   // last reading below floor
  assign below = (x < $signed(12'(GAIN_FLOOR)));
  logic signed [12:0] dr_next;
  logic               drift_ok;     // |drift| <= 4 G
  logic counted;   // pair counts in A
  assign counted  = !torn_q || pr_q >= 3'd3;
  assign dr_next  = dr_q + lsum;
  assign drift_ok = (ldif > 0) && (((dr_next < 0) ? -dr_next : dr_next) <= (ldif >>> 4));
  assign g_acc   = 13'((acc_q + 14'sd1) >>> 1);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= StIdle;
      cyc_q       <= '0;
      ph_q        <= 1'b0;
      auto_q      <= 1'b0;
      r_q         <= 2'd0;
      b_q         <= 4'd8;    // mid band
      t_q         <= 3'd4;    // mid code
      fine_q      <= MID;
      fc_q        <= MID;
      loop_q      <= 1'b0;
      tdc_rst_q   <= 1'b1;
      div_req_q   <= 1'b1;
      meas_q      <= 1'b0;
      track_q     <= 1'b0;
      c0_q        <= '0;
      cprev_q     <= '0;
      mask_q      <= '0;
      chi_q       <= '0;
      clo_q       <= '0;
      hhi_q       <= 1'b0;
      hlo_q       <= 1'b0;
      iter_q      <= '0;
      dmp_q       <= '0;
      lsg_q       <= '0;
      rail_q      <= '0;
      tried_q     <= 1'b0;
      lost_q      <= 1'b0;
      retry_q     <= 1'b0;
      norelock_q  <= 1'b0;
      nrd_q       <= '0;
      pxa_q       <= '0;
      gph_q       <= '0;
      pr_q        <= '0;
      kq_q        <= '0;
      tq_q        <= '0;
      pc_q        <= '0;
      xref_q      <= '0;
      xp_q        <= '0;
      mc_q        <= '0;
      torn_q      <= 1'b0;
      dr_q        <= '0;
      gi_q        <= '0;
      ld_q        <= '0;
      lu_q        <= '0;
      acc_q       <= '0;
      g_q         <= '0;
      kp_q        <= '0;
      ki_q        <= '0;
      num_q       <= '0;
      quo_q       <= '0;
      rem_q       <= '0;
      dcnt_q      <= '0;
      dki_q       <= 1'b0;
      timer_q     <= '0;
      hold_q      <= '0;
      win_q       <= '0;
      cal_done_q  <= 1'b0;
      cal_fail_q  <= 1'b0;
      trk_limit_q <= 1'b0;
    end else if (!en_i) begin
      state_q   <= StIdle;
      cyc_q     <= '0;
      loop_q    <= 1'b0;
      tdc_rst_q <= 1'b1;
      div_req_q <= 1'b1;
      meas_q    <= 1'b0;
      track_q   <= 1'b0;
    end else begin
      cyc_q <= (cyc_q == 8'hff) ? cyc_q : cyc_q + 8'd1;
      // window restart: readings count from the fifth edge; RESTART keeps the MANUAL start's seventh
      if (state_q == StFll || state_q == StGain || state_q == StRestart) begin
        if (cyc_q == 8'd1 && restart_win) div_req_q <= 1'b0;
        if (cyc_q == 8'd2 && restart_win) tdc_rst_q <= 1'b0;
        if (cyc_q == 8'd3 && restart_win && state_q != StRestart) meas_q <= 1'b1;
      end
      xp_q <= x;
      // tracking step
      if (step_up_q) t_q <= t_q + 3'd1;
      if (step_dn_q) t_q <= t_q - 3'd1;
      if (rd_ok) begin
        nrd_q <= nrd_q + 4'd1;
        if (nrd_q == 4'd0) pxa_q <= px_q;
      end

      case (state_q)
        StIdle: begin
          if (start_i) begin
            cal_done_q  <= 1'b0;
            cal_fail_q  <= 1'b0;
            trk_limit_q <= 1'b0;
            retry_q     <= 1'b0;
            lost_q      <= 1'b0;
            tried_q     <= 1'b0;
            cyc_q       <= '0;
            if (manual_i) begin
              state_q <= StRestart;
              auto_q  <= 1'b0;
              loop_q  <= 1'b1;
              r_q     <= range_i;
              b_q     <= band_i;
              t_q     <= trk_i;
              kp_q    <= kp_i;
              ki_q    <= ki_i;
            end else begin
              state_q <= StBias;
              t_q     <= 3'd4;
            end
          end
        end

        StBias: begin
          if (cyc_q == 8'(BIAS_CYC - 1)) begin
            state_q   <= StRange;
            r_q       <= 2'd0;
            b_q       <= RANGE_BAND;
            fine_q    <= MID;
            div_req_q <= 1'b0;   // TDC stays held
            ph_q      <= 1'b0;
            cyc_q     <= '0;
          end
        end

        StRange: begin
          if (!ph_q) begin
            if (settled) begin
              ph_q  <= 1'b1;
              cyc_q <= '0;
              c0_q  <= cnt_i;
            end
          end else if (cyc_q == 8'(RANGE_CYC - 1)) begin
            if (cnt_win >= 8'(RANGE_CYC) || r_q == 2'd3) begin
              // nearer of the bracketing ranges
              if (r_q != 2'd0 && cnt_win >= 8'(RANGE_CYC) &&
                  (16'(cnt_win) * 16'(cprev_q) > 16'(RANGE_CYC * RANGE_CYC))) begin
                r_q <= r_q - 2'd1;
              end
              state_q <= StBand;
              b_q     <= 4'b1000;
              mask_q  <= 4'b1000;
              hhi_q   <= 1'b0;
              hlo_q   <= 1'b0;
            end else begin
              cprev_q <= cnt_win;
              r_q     <= r_q + 2'd1;
            end
            ph_q  <= 1'b0;
            cyc_q <= '0;
          end
        end

        StBand: begin
          if (!ph_q) begin
            if (settled) begin
              ph_q  <= 1'b1;
              cyc_q <= '0;
              c0_q  <= cnt_i;
            end
          end else if (cyc_q == 8'(BAND_CYC - 1)) begin
            ph_q  <= 1'b0;
            cyc_q <= '0;
            if (mask_q == 4'd0) begin
              // band 0 counted
              if (keep && hlo_q && ({1'b0, cnt_win} - 9'(BAND_CYC) > 9'(BAND_CYC) - {1'b0, clo_q})) begin
                b_q     <= 4'd1;
                state_q <= StFll;
              end else if (cnt_win + 8'(REACH) < 8'(BAND_CYC)) begin
                // fastest band short: FAIL
                b_q        <= 4'd0;
                state_q    <= StFail;
                cal_fail_q <= 1'b1;
              end else begin
                b_q     <= 4'd0;
                state_q <= StFll;
              end
            end else begin
              chi_q <= chi_n;
              clo_q <= clo_n;
              hhi_q <= hhi_n;
              hlo_q <= hlo_n;
              if (mask_q != 4'b0001) begin
                mask_q <= mask_q >> 1;
                b_q    <= b_dec | (mask_q >> 1);
              end else if (!hhi_n) begin
                mask_q <= 4'd0;
                b_q    <= 4'd0;
              end else if (b_dec == 4'd15 && !hlo_n && chi_n > 8'(BAND_CYC + REACH)) begin
                // slowest band past: FAIL
                b_q        <= 4'd15;
                state_q    <= StFail;
                cal_fail_q <= 1'b1;
              end else begin
                b_q     <= b_pick;
                state_q <= StFll;
              end
            end
            // FLL from mid-scale
            fine_q  <= MID;
            iter_q  <= '0;
            dmp_q   <= '0;
            lsg_q   <= '0;
            rail_q  <= '0;
            tried_q <= 1'b0;
            lost_q  <= 1'b0;
          end
        end

        StFll: begin
          if (!ph_q) begin
            // settling
            tdc_rst_q <= 1'b1;
            div_req_q <= 1'b1;
            meas_q    <= 1'b0;
            if (settled) begin
              ph_q  <= 1'b1;
              cyc_q <= '0;
              nrd_q <= '0;
            end
          end else if (win_end) begin
            iter_q <= iter_q + 4'd1;
            // Halve the steps once after a step against the last: the gain is past G0, and at 2 G0 the FLL grows
            // (ff, K_DCO 1.4x). Only once, or quantisation's toggling would slow it.
            lsg_q <= (fdelta0 > 0) ? 2'b01 : (fdelta0 < 0) ? 2'b10 : 2'b00;
            if (((fdelta0 > 0) && lsg_q == 2'b10) || ((fdelta0 < 0) && lsg_q == 2'b01)) dmp_q <= 1'b1;
            fine_q <= fclamp;
            rail_q <= rail_now;
            // next window
            cyc_q     <= '0;
            nrd_q     <= '0;
            tdc_rst_q <= 1'b1;
            div_req_q <= 1'b1;
            meas_q    <= 1'b0;
            if ((rail_now != 2'b00 && rail_now == rail_q) ||
                ((fconv || iter_q == 4'(FLL_MAX - 1)) && (fclamp < FW'(16) || fclamp > FW'(111)))) begin
              // saturated: fine low means one band up
              if (lost_q) begin
                lost_q    <= 1'b0;
                state_q   <= StRange;   // whole search
                r_q       <= 2'd0;
                b_q       <= RANGE_BAND;
                t_q       <= 3'd4;
                fine_q    <= MID;
                div_req_q <= 1'b0;
                ph_q      <= 1'b0;
              end else if (!tried_q && (fclamp < FW'(16)) && b_q != 4'd15) begin
                tried_q <= 1'b1;
                b_q     <= b_q + 4'd1;
                fine_q  <= MID;
                iter_q  <= '0;
                dmp_q   <= '0;
                lsg_q   <= '0;
                rail_q  <= '0;
                ph_q    <= 1'b0;
              end else if (!tried_q && (fclamp > FW'(111)) && b_q != 4'd0) begin
                tried_q <= 1'b1;
                b_q     <= b_q - 4'd1;
                fine_q  <= MID;
                iter_q  <= '0;
                dmp_q   <= '0;
                lsg_q   <= '0;
                rail_q  <= '0;
                ph_q    <= 1'b0;
              end else begin
                state_q    <= StFail;
                cal_fail_q <= 1'b1;
              end
            end else if (fconv || iter_q == 4'(FLL_MAX - 1)) begin
              state_q <= StGain;
              fc_q    <= fclamp;
              fine_q  <= fclamp - FW'(GAIN_PLACE);  // place upward
              ph_q    <= 1'b0;
              gph_q   <= 2'd0;
              pc_q    <= '0;
              pr_q    <= '0;
              mc_q    <= '0;
              dr_q    <= '0;
              gi_q    <= '0;
              acc_q   <= '0;
            end
          end
        end

        StGain: begin
          if (gph_q[1] == 1'b0) begin
            // placing; judge the walk from the fourth reading of each eight, as the first three predate the turn
            if (rd_ok && place_hit) begin
              if (gph_q[0]) begin
                gph_q  <= 2'd0;
                fine_q <= fc_q - FW'(GAIN_PLACE);
                cyc_q  <= '0;
                pc_q   <= '0;
              end else begin
                ph_q   <= 1'b1;
                gph_q  <= 2'd2;
                fine_q <= fc_q + FW'(GAIN_STEP);
                gi_q   <= 5'd29;
                ld_q   <= '0;
                lu_q   <= '0;
                torn_q <= 1'b0;
              end
            end else if (cyc_q == 8'(GAIN_WAIT) || (rd_ok && pc_q == 3'd7 && wrong_way && !coarse_ok)) begin
              // no usable loop
              fine_q     <= fc_q;
              state_q    <= StFail;
              cal_fail_q <= 1'b1;
              tdc_rst_q  <= 1'b1;
              div_req_q  <= 1'b1;
              meas_q     <= 1'b0;
            end else if (rd_ok) begin
              pc_q <= pc_q + 3'd1;
              if (pc_q == 3'd3) xref_q <= x;
              if (pc_q == 3'd7 && wrong_way) begin
                fc_q   <= fc_coarse;
                fine_q <= gph_q[0] ? fc_coarse + FW'(GAIN_PLACE) : fc_coarse - FW'(GAIN_PLACE);
              end
            end
          end else if (gph_q == 2'd3) begin
            // trimming, one code a cycle
            if (lsum8 >= $signed({1'b0, tq_q}) && kq_q != 4'd15) begin
              kq_q <= kq_q + 4'd1;
              tq_q <= tq_q + 16'(ldif <<< 1);
            end else begin
              fc_q   <= fc_k;
              fine_q <= below ? fc_k - FW'(GAIN_PLACE) : fc_k + FW'(GAIN_PLACE);
              gph_q  <= below ? 2'd0 : 2'd1;
              pc_q   <= '0;
              cyc_q  <= '0;
              dr_q   <= '0;
            end
          end else if (gi_q == 5'd16) begin
            // pair done
            pr_q <= pr_q + 3'd1;
            if (counted) begin
              acc_q <= acc_q + 14'(ldif);
              mc_q  <= mc_q + 3'd1;
            end
            gi_q   <= 5'd29;
            if (mc_q + (counted ? 3'd1 : 3'd0) == 3'(GAIN_PAIRS)) begin
              gi_q      <= 5'd17;
              if (trim_ok) fc_q <= fc_trim;
              fine_q    <= trim_ok ? fc_trim : fc_q;
              tdc_rst_q <= 1'b1;
              div_req_q <= 1'b1;
              meas_q    <= 1'b0;
            end else if (!trim1 && drift_ok) begin
              // next pair: this edge's reading is its first
              dr_q   <= dr_next;
              gi_q   <= 5'd1;
              ld_q   <= -x;
              lu_q   <= '0;
              torn_q <= (x <= 12'sd0);
            end else if (!trim1) begin
              dr_q   <= '0;
              pc_q   <= '0;
              gph_q  <= below ? 2'd0 : 2'd1;
              fine_q <= below ? fc_q - FW'(GAIN_PLACE) : fc_q + FW'(GAIN_PLACE);
              cyc_q  <= '0;
            end else begin
              gph_q  <= 2'd3;
              kq_q   <= 4'd1;
              tq_q   <= 16'(ldif) + 16'(ldif <<< 1);
              fine_q <= fc_q + FW'(GAIN_PLACE);
            end
          end else if (gi_q == 5'd17) begin
            // G = A / 2
            if (g_acc < 13'sd16) begin  // G below 1/16
              state_q    <= StFail;
              cal_fail_q <= 1'b1;
            end else begin
              g_q     <= g_acc[11:0];
              state_q <= StCalc;
              num_q   <= DW'(NUM_KP);
              quo_q   <= '0;
              rem_q   <= '0;
              dcnt_q  <= '0;
              dki_q   <= 1'b0;
            end
          end else if (rd_ok) begin
            gi_q <= gi_q + 5'd1;
            if (!gi_q[4] && !gi_q[3]) ld_q <= gi_q[2] ? ld_q + x : ld_q - x;
            if (!gi_q[4] &&  gi_q[3]) lu_q <= gi_q[2] ? lu_q + x : lu_q - x;
            // Turn the code at the edge that sees a leg's fifth reading: x lags its reference edge by three edges,
            // so that edge is the leg's eighth.
            if (!gi_q[4] && x <= 12'sd0) torn_q <= 1'b1;
            if (gi_q == 5'd4)  fine_q <= fc_q - FW'(GAIN_STEP);
            if (gi_q == 5'd12) fine_q <= fc_q + FW'(GAIN_STEP);  // next down leg or placement
          end
        end

        StCalc: begin
          // restoring division
          num_q  <= num_q << 1;
          rem_q  <= q_bit ? 12'(rem_sh - {1'b0, g_q}) : rem_sh[11:0];
          quo_q  <= {quo_q[DW-2:0], q_bit};
          dcnt_q <= dcnt_q + 5'd1;
          if (dcnt_q == 5'(DW)) begin
            num_q  <= DW'(NUM_KI);
            quo_q  <= '0;
            rem_q  <= '0;
            dcnt_q <= '0;
            if (!dki_q) begin
              kp_q  <= (quo_q > DW'(2 ** KPW - 1)) ? '1 : quo_q[KPW-1:0];
              dki_q <= 1'b1;
            end else begin
              ki_q    <= (quo_q > DW'(2 ** KIW - 1)) ? '1 : quo_q[KIW-1:0];
              state_q    <= StRestart;
              auto_q     <= 1'b1;
              cyc_q      <= '0;
              norelock_q <= 1'b0;
            end
          end
        end

        StRestart: begin
          if (cyc_q == 8'd0 && auto_q) begin
            loop_q <= 1'b1;  // PI loaded with fine_c
          end
          if (cyc_q == 8'd5) begin
            if (auto_q) begin
              state_q <= StTrack;
            end else begin
              state_q <= StMTrack;
            end
            track_q <= 1'b1;
            meas_q  <= 1'b1;
            timer_q <= '0;
          end
        end

        StMTrack: begin
          state_q <= StMTrack;  // until disabled
        end

        StTrack: begin
          timer_q <= timer_q + 11'd1;
          if (lock_i) begin
            state_q    <= StLocked;
            cal_done_q <= 1'b1;
            retry_q    <= 1'b0;  // relock renewed
            hold_q     <= 7'(TRK_HOLD);
            win_q      <= '0;
            c0_q       <= cnt_i;
          end else if (timer_q == 11'(TRACK_MAX) && !norelock_q) begin
            if (!retry_q) begin
              retry_q <= 1'b1;
              state_q <= StLost;
            end else begin
              state_q    <= StFail;
              cal_fail_q <= 1'b1;
              track_q    <= 1'b0;
              meas_q     <= 1'b0;
            end
          end
        end

        StLocked: begin
          win_q <= win_q + 6'd1;
          if (win_q == 6'd63) c0_q <= cnt_i;
          if (hold_q != '0) hold_q <= hold_q - 7'd1;
          if (trk_up || trk_dn) hold_q <= 7'(TRK_HOLD);
          trk_limit_q <= ((fi > FW'(95)) && (t_q == 3'd7)) || ((fi < FW'(32)) && (t_q == 3'd0));
          if (!lock_i) begin
            state_q <= StLost;
          end
        end

        StLost: begin
          loop_q  <= 1'b0;
          track_q <= 1'b0;
          meas_q  <= 1'b0;
          if (auto_relock_i || retry_q) begin
            // count at the last codes
            state_q   <= StCheck;
            fine_q    <= fi;
            ph_q      <= 1'b0;
            cyc_q     <= '0;
            tdc_rst_q <= 1'b1;
            div_req_q <= 1'b0;
          end else begin
            state_q    <= StTrack;  // no relock
            loop_q     <= 1'b1;
            track_q    <= 1'b1;
            meas_q     <= 1'b1;
            timer_q    <= '0;
            norelock_q <= 1'b1;
          end
        end

        StCheck: begin
          if (!ph_q) begin
            if (cyc_q == 8'(SYNC)) begin
              ph_q  <= 1'b1;
              cyc_q <= '0;
              c0_q  <= cnt_i;
            end
          end else if (cyc_q == 8'(BAND_CYC - 1)) begin
            ph_q  <= 1'b1;  // no settling: same band
            cyc_q <= '0;
            nrd_q <= '0;
            iter_q    <= '0;
            dmp_q     <= '0;
            lsg_q     <= '0;
            rail_q    <= '0;
            tried_q   <= 1'b0;
            tdc_rst_q <= 1'b1;
            div_req_q <= 1'b1;
            if ((cnt_win + 8'(REACH) >= 8'(BAND_CYC)) && (cnt_win <= 8'(BAND_CYC + REACH))) begin
              state_q <= StFll;
              lost_q  <= 1'b1;
            end else begin
              state_q   <= StRange;   // out of reach: whole search
              lost_q    <= 1'b0;
              r_q       <= 2'd0;
              b_q       <= RANGE_BAND;
              t_q       <= 3'd4;
              fine_q    <= MID;
              div_req_q <= 1'b0;
              ph_q      <= 1'b0;
            end
          end
        end

        StFail: begin
          loop_q    <= 1'b0;
          track_q   <= 1'b0;
          meas_q    <= 1'b0;
          tdc_rst_q <= 1'b1;
          div_req_q <= 1'b1;
        end

        default: begin
          state_q <= StIdle;
        end
      endcase
    end
  end

  assign slip_o      = (state_q == StLocked) && (win_q == 6'd63) && (cnt_win != 8'd64);
  assign load_o      = go || (state_q == StRestart && auto_q && cyc_q == 8'd0);
  assign load_auto_o = !go;
  assign r_o         = r_q;
  assign b_o         = b_q;
  assign t_o         = t_q;
  assign fine_o      = fine_q;
  assign fine_c_o    = fc_q;
  assign loop_o      = loop_q;
  assign tdc_rst_o   = tdc_rst_q;
  assign div_req_o   = div_req_q;
  assign meas_o      = meas_q;
  assign track_o     = track_q;
  assign kp_o        = kp_q;
  assign ki_o        = ki_q;
  assign g_o         = g_q;
  assign cal_done_o  = cal_done_q;
  assign cal_fail_o  = cal_fail_q;
  assign trk_limit_o = trk_limit_q;
  assign state_o     = state_q;

endmodule
