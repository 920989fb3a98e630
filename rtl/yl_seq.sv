// ---------------------------------------------------------------------------------------------------------------
// yl_seq.sv   the sequencer: calibration, tracking, relock
// ---------------------------------------------------------------------------------------------------------------
//   IDLE -> BIAS (1 us) -> RANGE -> BAND -> FLL -> GAIN -> CALC -> RESTART -> TRACK -> LOCKED
//   LOCKED -> LOST (lol) -> CHECK -> FLL -> GAIN -> CALC -> RESTART -> TRACK   (auto_relock; else LOST -> TRACK)
//                                 CHECK -> RANGE -> ... (the count out of the fine code's reach)
//   FAIL only after the neighbour band failed too; MANUAL: IDLE -> RESTART -> MTRACK, codes and gains from presets.
//
// RANGE  each coarse range r = 0, 1, 2, 3 at band 8, fine 64: divider edges counted over 16 reference cycles
//        (16 at the target). The first range that reaches 16 (count a) and the one below it (count b) bracket the
//        target; the one nearer it in ratio is kept: r if a / 16 <= 16 / b, i.e. a b <= 256.
// BAND   binary search over the 4 band bits at fine 64 (more capacitance = lower frequency): a trial band is kept
//        when its 64-cycle count is at least 64. The band kept last (count c_hi >= 64) and the trial that failed
//        last (its band + 1, count c_lo < 64) bracket the target and were both counted; the nearer is kept:
//        band + 1 when c_hi - 64 > 64 - c_lo. Band 0 is counted only when no trial was kept. An end band
//        beyond the target by more than REACH counts (band 0 short of it, band 15 past it; its neighbour failed as
//        a trial) is FAIL at once: an FLL window there would cross the PFD's range.
// FLL    loop open, fine centred from the TDC's phase drift: x = signed interval t_div - t_ref in TDC LSB, from D
//        and the PFD's sign with the stretch PHOFF - LOCK_OFS taken out; over a window of W cycles (2 in the first
//        pass, 4 after) dx = x[end] - x[start], and fine += dx FLLK / (16 W) (FLLK = 16 / G0, G0 the nominal loop
//        gain). Done when |step| <= 1 or after FLL_MAX passes. Saturated: the same rail twice, or a final fine
//        below 16 or above 111; then the band moves one step (band + 1 when fine sat low) and FLL runs once more;
//        a second saturation is FAIL; a saturation on the LOST path falls back to RANGE.
// CHECK  (LOST) the dividers run on at the loop's last codes for one 64-cycle count: within REACH of 64 the FLL
//        starts there, in the same band; else RANGE (a large step, such as a temperature swing or a 10 % jump,
//        would make the FLL's first window cross the PFD's range before it saturates).
// GAIN   loop open, one window in which the phase walks down and up near the locked interval, so that G is
//        measured on pulses near the locked one (R20: the TDC's step varies with the pulse's length), and with the
//        reference first, so that x does not change sign (x keeps the PFD's stretch less PHOFF - LOCK_OFS, a
//        fraction of an LSB, as a step through zero: 1.9 LSB from side to side at tt; legs across zero read G 9 %
//        high at tt and ff).
//        Placing: up (fine_c - 8) until x crosses GAIN_FLOOR upward, or down (fine_c + 8) until it crosses it
//        downward and then up. The code turns 3.5 cycles after the crossing reading, so an up placement
//        overshoots the floor by 28 G to 36 G. A walk the wrong way (fine_c 8 codes or more off: an FLL that ran
//        out of passes) moves fine_c by 8.
//        A pair: a down leg (fine_c + 4) and an up leg (fine_c - 4) of 8 cycles each. A leg moves the phase by 32 G,
//        so the down leg ends within 4 G of the floor whatever G is. In each leg the readings that follow its
//        code's first half cycle, x1 .. x8, give L = (x5 + .. + x8) - (x1 + .. + x4) = 16 times its drift a cycle
//        (each sum's quantisation telescopes to one LSB): L(up) - L(down) = 128 G (r cancels), and L(up) + L(down)
//        = 32 r, r the drift a cycle at fine_c.
//        After a pair: when |r| >= G / 2 (8 |L(up) + L(down)| >= L(up) - L(down)), fine_c moves by k = round(4 r
//        / G) codes (counted one a cycle) and the phase is placed again; else the next pair follows at once while
//        the drift since the last placement stays within 4 G, and is placed again otherwise. A pair counts when
//        none of its readings lies at x <= 0 (from the fourth pair on, every pair); four give A = 512 G, and G
//        (TDC LSB of drift a cycle a fine LSB, 8 fraction bits) = A / 2, rounded; fine_c takes the last pair's
//        trim (one or two codes at |r| >= G / 2, 3 G / 2). The legs span about 0.2 to 1.2 ns at tt, ss and ff
//        (GAIN_FLOOR - 4 G to GAIN_FLOOR + 36 G, and 12 |r|); GAIN takes 105 to 135 cycles (0.6 us before).
// CALC   Kp = alpha / G and Ki = rho / G by shift-and-subtract division (NUM_KP = alpha 2^16 and NUM_KI = rho 2^24
//        over G's 8 fraction bits give Kp in 1/256 and Ki in 1/65536).
// TRACK  the PI from fine_c, after the restart; LOCKED when the lock detector locks; no lock within TRACK_MAX
//        cycles: relock through FLL once, then FAIL. Each lock renews the one relock.
// LOCKED lol armed. Tracking step: when the integrator's fine passes a quarter of its span (below 32 or above 95)
//        the step is decided, and at the next edge the tracking code t moves one step (up when fine is high) while
//        the integrator gives back -+TRKSTEP (adj_o, applied by yl_pi to u and I); then TRK_HOLD cycles without a
//        step.
//        Divider edges counted over each 64 reference cycles: any count but 64 is a slip (slip_o -> lol).
//
// Windows: every FLL and GAIN window starts with the PFD and the gated ring held in reset and the dividers
// held, then released as in the MANUAL start: the dividers at the reference edge after the window's second clk
// edge, the TDC half a cycle later; the fourth edge's reading (the first strobe after the release) sets P[k-1] and
// readings count from the fifth edge (the MANUAL start keeps its seventh); registered here, they close the window
// one edge later, so that an FLL window spans about 6 cycles of drift from the dividers' release (first pass) to 8
// (after); GAIN's window runs until its pairs are read. Settling: after every range or band
// change the count window (RANGE, BAND) or the FLL's first window waits settle_i + 2 cycles (the 2 cover the count's
// synchroniser), 200 ns + 40 ns by default.
// Every output is a register but load_o and slip_o.
module yl_seq #(
  parameter int unsigned FW        = 7,       // fine code width
  parameter int unsigned KPW       = 12,      // Kp width
  parameter int unsigned KIW       = 16,      // Ki width
  parameter int unsigned BIAS_CYC  = 50,      // 1 us
  parameter int unsigned FLL_MAX   = 10,      // FLL passes
  parameter int unsigned LOCK_OFS  = 4,       // the locked interval, TDC LSB (PHOFF = stretch + LOCK_OFS)
  parameter int unsigned TRACK_MAX = 1023,    // cycles in TRACK before a relock (20 us)
  parameter int unsigned TRK_HOLD  = 64,      // cycles between tracking steps
  parameter int unsigned NUM_KP    = 8389,    // alpha 2^16, alpha = 0.128: 2.0 MHz at the median G after the PI's
                                              // rounding of Kp and Ki (1.96 MHz at alpha = 1/8)
  parameter int unsigned NUM_KI    = 54976    // rho 2^24, rho = alpha^2 / 5 = 0.0032768
) (
  input  logic                 clk_i,          // logic clock (reference inverted)
  input  logic                 rst_ni,         // asynchronous reset, active low
  // control
  input  logic                 en_i,           // enabled; 0 returns to IDLE at once
  input  logic                 start_i,        // start (taken in IDLE)
  input  logic                 manual_i,       // 1: MANUAL
  input  logic                 auto_relock_i,  // 1: LOST relocks through FLL
  // presets (MANUAL) and configuration
  input  logic [1:0]           range_i,        // coarse range
  input  logic [3:0]           band_i,         // band
  input  logic [2:0]           trk_i,          // tracking code
  input  logic [KPW-1:0]       kp_i,           // Kp
  input  logic [KIW-1:0]       ki_i,           // Ki
  input  logic [7:0]           settle_i,       // DAC settling after a range or band step, reference cycles
  input  logic [15:0]          trkstep_i,      // fine LSB (8 fraction bits) that one tracking step adds
  input  logic [7:0]           fllk_i,         // 16 / G0: FLL's fine LSB per TDC LSB a cycle, 4 fraction bits
  input  logic [5:0]           phoff_i,        // PHOFF in force
  // readings
  input  logic [9:0]           d_i,            // D[k] in full (yl_tdc_decode)
  input  logic                 sign_i,         // the PFD's sign of that reading
  input  logic                 valid_i,        // the reading is valid (only while meas_o); all three registered here
  input  logic [7:0]           cnt_i,          // divider edges (yl_divcnt), clk domain
  input  logic                 lock_i,         // lock detector
  input  logic [FW-1:0]        fi_i,           // the PI's integrator I[k-1], its fine (integer) part
  // codes and controls
  output logic [1:0]           r_o,            // coarse range
  output logic [3:0]           b_o,            // band
  output logic [2:0]           t_o,            // tracking code
  output logic [FW-1:0]        fine_o,         // open-loop fine code (loop_o = 0)
  output logic                 loop_o,         // 1: fine from the PI and sigma-delta
  output logic                 load_o,         // 1: PI and sigma-delta load their start values at this edge
  output logic                 load_auto_o,    // with load_o: 1 the start value is fine_c (auto), 0 the presets
  output logic [FW-1:0]        fine_c_o,       // the calibrated fine code
  output logic signed [FW+9:0] adj_o,          // tracking give-back to the PI
  output logic                 tdc_rst_o,      // PFD, ring, counter held
  output logic                 div_req_o,      // dividers held (yl_core retimes it to clk falling)
  output logic                 meas_o,         // readings valid from the next edge (windows and tracking)
  output logic                 track_o,        // the PI and the lock detector use the readings
  output logic                 slip_o,         // divider count slip in LOCKED
  output logic [KPW-1:0]       kp_o,           // Kp in force
  output logic [KIW-1:0]       ki_o,           // Ki in force
  output logic [11:0]          g_o,            // G measured, 8 fraction bits
  output logic                 cal_done_o,     // the calibration reached TRACK
  output logic                 cal_fail_o,     // FAIL
  output logic                 trk_limit_o,    // fine past a quarter with the tracking code at its end
  output logic [3:0]           state_o         // state (below)
);

  typedef enum logic [3:0] {
    StIdle    = 4'd0,   // powered or not, TDC and dividers held
    StRestart = 4'd1,   // start values loaded; TDC, then dividers released; readings not valid
    StMTrack  = 4'd2,   // MANUAL: PI tracking
    StBias    = 4'd3,   // bias settling, 1 us
    StRange   = 4'd4,   // coarse range count
    StBand    = 4'd5,   // band search
    StFll     = 4'd6,   // frequency-locked centring of fine
    StGain    = 4'd7,   // loop gain G
    StCalc    = 4'd8,   // Kp, Ki from G
    StTrack   = 4'd9,   // PI tracking, not yet locked
    StLocked  = 4'd10,  // locked: lol armed, tracking steps
    StLost    = 4'd11,  // lol seen
    StFail    = 4'd12,  // no band reaches the target
    StCheck   = 4'd13   // LOST: one 64-cycle count at the loop's last codes decides FLL or RANGE
  } state_e;

  localparam int unsigned RANGE_CYC  = 16;  // RANGE count window, cycles
  localparam int unsigned BAND_CYC   = 64;  // BAND count window, cycles
  localparam int unsigned GAIN_STEP  = 4;   // fine step of GAIN's legs (8 cycles each): a pair's L(up) - L(down)
                                            // = 32 GAIN_STEP G = 128 G; a leg moves the phase by 32 G (0.37 ns at
                                            // tt, 0.55 at ss, 0.85 at ff)
  localparam int unsigned GAIN_PAIRS = 4;   // pairs counted (A = 512 G)
  localparam int unsigned GAIN_PLACE = 8;   // fine step of GAIN's placement: 2 GAIN_STEP, so that its overshoot (3.5
                                            // cycles of it) is about one leg and the first leg ends at the floor
  localparam int unsigned GAIN_FLOOR = 10;  // TDC LSB: the placements' threshold; the walk's floor (less 4 G, the
                                            // residual's 12 |r| and one LSB of quantisation) stays above x's step
                                            // at zero (ff: 10 - 3 - 4.4 - 1 > 1.3 at |r| = G / 2)
  localparam int unsigned GAIN_WAIT  = 255; // cycles that the placement may take (slowest: about 60 at ss, G 0.6x,
                                            // N = 12)
  localparam int unsigned SYNC       = 2;   // yl_divcnt's synchroniser
  localparam logic [3:0]  RANGE_BAND = 4'd8;
  localparam logic [FW-1:0] MID      = FW'(2 ** (FW - 1));
  localparam int unsigned DW         = 17;  // division width
  localparam int unsigned REACH      = 3;   // counts of 64 (1.6 % each) that an FLL may start from: with the
                                            // window's drift (about 5 cycles from the dividers' release) the
                                            // interval stays inside -9.5 .. +6.5 ns

  // ---- state ------------------------------------------------------------------------------------------------
  state_e          state_q;
  logic [7:0]      cyc_q;        // cycles in the current phase
  logic            ph_q;         // RANGE, BAND, FLL: 0 settling, 1 counting or windows; GAIN: window 0 or 1
  logic            auto_q;       // RESTART leads to TRACK (1) or MTRACK (0)
  logic [1:0]      r_q;
  logic [3:0]      b_q;
  logic [2:0]      t_q;
  logic [FW-1:0]   fine_q;       // open-loop fine
  logic [FW-1:0]   fc_q;         // calibrated fine
  logic            loop_q, tdc_rst_q, div_req_q, meas_q, track_q;
  logic [7:0]      c0_q;         // count at the window's start
  logic [7:0]      cprev_q;      // RANGE: the range below's count
  logic [3:0]      mask_q;       // BAND: the bit on trial; 0 while band 0 is counted
  logic [7:0]      chi_q, clo_q; // BAND: counts of the bracketing bands
  logic            hhi_q, hlo_q; // BAND: counted
  logic [3:0]      iter_q;       // FLL passes
  logic            dmp_q;        // FLL: the step halved (a step against the last one seen)
  logic [1:0]      lsg_q;        // FLL: the last step's sign (01 up, 10 down)
  logic [1:0]      rail_q;       // FLL: last pass clamped low (01) or high (10)
  logic            tried_q;      // FLL: the neighbour band is being tried
  logic            lost_q;       // FLL on the LOST path
  logic            retry_q;      // TRACK timed out once
  logic            norelock_q;   // TRACK entered from LOST without relock: no timeout
  logic [3:0]      nrd_q;        // readings in the window
  logic [1:0]      gph_q;        // GAIN: placing up (0), placing down (1), a pair's legs (2), trimming (3)
  logic [3:0]      kq_q;         // GAIN: the trim counted so far, codes
  logic [15:0]     tq_q;         // GAIN: (2 kq + 1) (L(up) - L(down))
  logic [2:0]      pr_q;         // GAIN: pairs done
  logic [2:0]      pc_q;         // GAIN: readings of the placement, modulo 8
  logic signed [11:0] xref_q;    // GAIN: the placement's fourth reading (of eight)
  logic signed [11:0] xp_q;      // the reading before x
  logic [2:0]      mc_q;         // GAIN: pairs measured
  logic            torn_q;       // GAIN: a reading of the pair at x <= 0 (the walk crossed zero)
  logic signed [12:0] dr_q;      // GAIN: 2 the drift since the last placement, TDC LSB (the pairs' L(up) + L(down))
  logic [4:0]      gi_q;         // GAIN: the pair's reading index (29 .. 31: the readings of before its first leg)
  logic signed [11:0] ld_q, lu_q; // GAIN: L(down), L(up) of the pair
  logic signed [13:0] acc_q;     // GAIN: A, the measured pairs' L(up) - L(down)
  logic [11:0]     g_q;
  logic [KPW-1:0]  kp_q;
  logic [KIW-1:0]  ki_q;
  logic [DW-1:0]   num_q, quo_q; // CALC
  logic [11:0]     rem_q;
  logic [4:0]      dcnt_q;
  logic            dki_q;        // CALC: 0 Kp, 1 Ki
  logic [10:0]     timer_q;      // TRACK
  logic [6:0]      hold_q;       // LOCKED: cycles to the next allowed tracking step
  logic [5:0]      win_q;        // LOCKED: slip window
  logic            cal_done_q, cal_fail_q, trk_limit_q;

  // ---- readings: the signed interval x in TDC LSB -------------------------------------------------------------
  logic signed [11:0] stretch;   // PHOFF - LOCK_OFS
  logic signed [11:0] x;
  logic [3:0]         win_len;   // readings a window spans
  logic               win_end;   // this edge's reading closes the window

  // The reading is registered here twice: the signed interval x first, then x with its product by FLLK, so that
  // no path from the TDC's pins runs through the sequencer's arithmetic and no decision of the machine waits on a
  // multiplier. The windows need no speed: each closes two edges after its last reading.
  logic signed [11:0] x_in;      // the interval of the reading at the ports
  logic signed [11:0] x1_q, x_q;
  logic signed [21:0] px_q;      // x FLLK
  logic signed [21:0] pxa_q;     // first reading of the window, times FLLK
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

  logic rd_ok;  // a valid reading of the current window (meas_q was set when it was taken and still is)

  assign rd_ok   = valid_q && meas_q;
  assign x       = x_q;
  assign win_len = (iter_q == 4'd0) ? 4'd2 : 4'd4;
  assign win_end = rd_ok && (nrd_q == win_len);

  // ---- FLL step -----------------------------------------------------------------------------------------------
  logic signed [21:0] fprod;     // dx FLLK
  logic signed [14:0] fdelta0;   // fine step: dx FLLK / (16 W), rounded
  logic signed [14:0] fdelta;    // the step applied: fdelta0, or half of it once damped (after the first pass)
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

  // ---- band search: the count just closed and the decision ----------------------------------------------------
  logic [7:0] cnt_win;          // divider edges in the window just closed
  logic       keep;             // BAND trial at or above the target
  logic [3:0] b_dec;            // decided bits after this trial
  logic [7:0] chi_n, clo_n;
  logic       hhi_n, hlo_n;
  logic [3:0] b_pick;           // the nearer of the bracketing bands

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
  // The step is decided at one edge and taken at the next: the tracking code moves there and the give-back comes
  // from a register at that same edge, so that the PI's sum does not wait on the decision.
  logic [FW-1:0]        fi;      // the integrator's fine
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

  // ---- the machine --------------------------------------------------------------------------------------------
  logic go;
  assign go = (state_q == StIdle) && en_i && start_i;

  // state tasks: a settling wait before a count or the FLL's first window, and a window's restart
  logic settled;
  assign settled = ({1'b0, cyc_q} + 9'd1 >= {1'b0, settle_i} + 9'(SYNC));
  logic restart_win;   // the window's restart runs (FLL's windows, GAIN's placement, RESTART)
  assign restart_win = (state_q == StFll) ? ph_q : (state_q == StGain) ? !ph_q : 1'b1;

  // GAIN: a pair's sums (registered; decided one edge after its last reading), the trim of fine_c and G = A / 2
  logic signed [12:0] lsum, ldif;   // L(up) + L(down) = 32 r, L(up) - L(down) = 128 G
  logic signed [16:0] lsum8;        // 8 |L(up) + L(down)|
  logic               trim1, trim2; // |r| >= G / 2, |r| >= 3 G / 2
  logic signed [2:0]  ktrim;        // fine_c's trim, codes (+ when the phase drifts up: the DCO is slow)
  logic [FW-1:0]      fc_trim;
  logic               trim_ok;      // the trimmed fine_c keeps GAIN's placement within the code (C5)
  logic signed [12:0] g_acc;
  assign lsum    = 13'(lu_q) + 13'(ld_q);
  assign ldif    = 13'(lu_q) - 13'(ld_q);
  assign lsum8   = (lsum < 0) ? -(17'(lsum) <<< 3) : (17'(lsum) <<< 3);
  assign trim1   = (ldif > 0) && (lsum8 >= 17'(ldif));
  assign trim2   = (ldif > 0) && (lsum8 >= 17'(ldif) + (17'(ldif) <<< 1));
  assign ktrim   = !trim1 ? 3'sd0 : (lsum < 0) ? (trim2 ? -3'sd2 : -3'sd1) : (trim2 ? 3'sd2 : 3'sd1);
  assign fc_trim = fc_q + FW'(ktrim);
  assign trim_ok = ($signed({1'b0, fc_q}) + 9'(ktrim) >= 9'sd8) && ($signed({1'b0, fc_q}) + 9'(ktrim) <= 9'sd119);
  // GAIN's placement: a crossing of the floor, a walk the wrong way, and fine_c moved by 8 toward the walk
  logic               place_hit, wrong_way, coarse_ok;
  logic [FW-1:0]      fc_coarse;
  assign place_hit = gph_q[0] ? (x < $signed(12'(GAIN_FLOOR)) && xp_q >= $signed(12'(GAIN_FLOOR)) &&
                                 x >= $signed(12'(GAIN_FLOOR)) - 12'sd64)
                              : (x >= $signed(12'(GAIN_FLOOR)) && xp_q < $signed(12'(GAIN_FLOOR)) &&
                                 x < $signed(12'(GAIN_FLOOR)) + 12'sd64);
  assign wrong_way = gph_q[0] ? (x > xref_q && x - xref_q < 12'sd128) : (x < xref_q && xref_q - x < 12'sd128);
  assign fc_coarse = gph_q[0] ? fc_q + FW'(GAIN_PLACE) : fc_q - FW'(GAIN_PLACE);
  assign coarse_ok = gph_q[0] ? (fc_q <= FW'(111)) : (fc_q >= FW'(16));
  // GAIN's trim by k codes: fine_c + k when the phase drifted up (the DCO slow), kept within 8 .. 119 (C5)
  logic signed [8:0]  fc_kx;
  logic [FW-1:0]      fc_k;
  assign fc_kx = (lsum < 0) ? $signed({2'b00, fc_q}) - $signed({5'd0, kq_q})
                            : $signed({2'b00, fc_q}) + $signed({5'd0, kq_q});
  assign fc_k  = (fc_kx < 9'sd8) ? FW'(8) : (fc_kx > 9'sd119) ? FW'(119) : fc_kx[FW-1:0];
  logic below;   // the last reading lies below the floor: the next placement walks up
  assign below = (x < $signed(12'(GAIN_FLOOR)));
  logic signed [12:0] dr_next;
  logic               drift_ok;     // |drift| <= 4 G = L(up) - L(down) / 32 since the last placement
  logic counted;   // the pair counts in A: its walk stayed on the reference-first side, or three pairs are done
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
      b_q         <= 4'd8;    // mid band, where the band search starts
      t_q         <= 3'd4;    // mid tracking code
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
      // a window's restart: dividers released at the second edge (retimed to the reference edge after it), the
      // TDC at the third; in FLL and GAIN windows the fourth edge's reading (the first strobe after the release)
      // sets P[k-1] and readings count from the fifth; RESTART keeps the MANUAL start's seventh
      if (state_q == StFll || state_q == StGain || state_q == StRestart) begin
        if (cyc_q == 8'd1 && restart_win) div_req_q <= 1'b0;
        if (cyc_q == 8'd2 && restart_win) tdc_rst_q <= 1'b0;
        if (cyc_q == 8'd3 && restart_win && state_q != StRestart) meas_q <= 1'b1;
      end
      xp_q <= x;
      // the tracking step decided at the last edge (LOCKED): the code moves with the give-back (adj_o)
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
            div_req_q <= 1'b0;   // the dividers run through RANGE and BAND; the TDC stays held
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
              // the first range at or above the target, or the last: the nearer of it and the one below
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
              // band 0 counted (no trial was kept)
              if (keep && hlo_q && ({1'b0, cnt_win} - 9'(BAND_CYC) > 9'(BAND_CYC) - {1'b0, clo_q})) begin
                b_q     <= 4'd1;
                state_q <= StFll;
              end else if (cnt_win + 8'(REACH) < 8'(BAND_CYC)) begin
                // the fastest band of the range is short of the target, and band 1 too: FAIL without an FLL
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
                // the slowest band of the range is past the target: FAIL without an FLL
                b_q        <= 4'd15;
                state_q    <= StFail;
                cal_fail_q <= 1'b1;
              end else begin
                b_q     <= b_pick;
                state_q <= StFll;
              end
            end
            // the FLL that may follow starts afresh from mid-scale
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
            // settling after a band or range change; PFD, ring and dividers held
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
            // a step against the last one: the loop gain is past G0 (an FLL at 2 G0 oscillates and grows, as at ff
            // with K_DCO 1.4x), so the next steps take half as much (once: more would slow the FLL where the sign
            // only toggles on quantisation)
            lsg_q <= (fdelta0 > 0) ? 2'b01 : (fdelta0 < 0) ? 2'b10 : 2'b00;
            if (((fdelta0 > 0) && lsg_q == 2'b10) || ((fdelta0 < 0) && lsg_q == 2'b01)) dmp_q <= 1'b1;
            fine_q <= fclamp;
            rail_q <= rail_now;
            // the next window restarts
            cyc_q     <= '0;
            nrd_q     <= '0;
            tdc_rst_q <= 1'b1;
            div_req_q <= 1'b1;
            meas_q    <= 1'b0;
            if ((rail_now != 2'b00 && rail_now == rail_q) ||
                ((fconv || iter_q == 4'(FLL_MAX - 1)) && (fclamp < FW'(16) || fclamp > FW'(111)))) begin
              // saturated: fine low -> the DCO is fast -> one band up (more capacitance)
              if (lost_q) begin
                lost_q    <= 1'b0;
                state_q   <= StRange;   // the whole search, from the tracking code's middle as at a start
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
              fine_q  <= fclamp - FW'(GAIN_PLACE);  // the placement walks the phase up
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
            // placing: up (fine_c - 8) until x crosses the floor upward, then the pair's down leg; down (fine_c
            // + 8) until it crosses the floor downward, then up. A crossing is a reading on the floor's far side
            // after one on its near side, within 64 LSB of the floor (not the ring's wrap). When the walk goes the
            // wrong way, fine_c is 8 codes or more off (an FLL that ran out of passes): it moves by 8 toward the
            // walk's direction. The walk is judged from the fourth reading to the eighth of each eight: the first
            // three were taken before the code turned.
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
              // the phase does not walk, or fine_c would leave the codes: no usable loop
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
            // trimming: k = round(4 r / G) codes, counted one a cycle (8 |L(up) + L(down)| >= (2k - 1) (L(up) -
            // L(down))); meanwhile the phase walks down at the placement's code; then placed again, from below
            // the floor when the walk ended there (a residual of several codes: both legs went down)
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
            // the pair read and counted (unless its walk crossed zero, in the first three pairs); then G, or the
            // next pair straight on (fine_c within half a code, the drift since the last placement within 4 G),
            // or fine_c trimmed and the phase placed again (each edge of a pair has a valid reading: the TDC is
            // not restarted within the window)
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
              // straight on: the down leg runs from the last edge, and this edge's reading is its first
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
            // the last pair counted: G = A / 2, rounded
            if (g_acc < 13'sd16) begin  // G below 1/16: no usable loop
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
            // a reading reaches x three edges after its reference edge (the pins registered in yl_core, then x1
            // and x here), so the edge that sees a leg's fifth reading is the leg's eighth: the up leg's code,
            // and at the up leg's eighth the placement's (fine_c + 8), which act from there, half a cycle before
            // the leg's last reading
            if (!gi_q[4] && x <= 12'sd0) torn_q <= 1'b1;
            if (gi_q == 5'd4)  fine_q <= fc_q - FW'(GAIN_STEP);
            if (gi_q == 5'd12) fine_q <= fc_q + FW'(GAIN_STEP);  // the next pair's down leg or placement
          end
        end

        StCalc: begin
          // restoring division, one quotient bit a cycle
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
            loop_q <= 1'b1;  // with load_o at this edge: fine from the PI, loaded with fine_c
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
          state_q <= StMTrack;  // MANUAL tracks until disabled
        end

        StTrack: begin
          timer_q <= timer_q + 11'd1;
          if (lock_i) begin
            state_q    <= StLocked;
            cal_done_q <= 1'b1;
            retry_q    <= 1'b0;  // a later loss of lock gets its own relock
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
            // the dividers run on at the loop's last codes: one count decides
            state_q   <= StCheck;
            fine_q    <= fi;
            ph_q      <= 1'b0;
            cyc_q     <= '0;
            tdc_rst_q <= 1'b1;
            div_req_q <= 1'b0;
          end else begin
            state_q    <= StTrack;  // no relock: the PI keeps tracking, the detector may lock again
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
            ph_q  <= 1'b1;  // the FLL needs no settling wait: same range and band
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
              state_q   <= StRange;   // out of the fine code's reach: the whole search, from t = 4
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
